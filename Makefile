# Jiahold build and checks

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= $(shell nproc)

.PHONY: all test unit signoff sim clean layout layout-check flow netlist sequencer

all: unit netlist
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

unit:
	tclsh tests/test_spectrum.tcl
	tclsh tests/test_loop_copy.tcl
	tclsh tests/test_model_fit.tcl
	tclsh tests/test_config_tables.tcl

# Whole sign-off of every configuration, as CI runs it.
test: all layout-check signoff

signoff:
	@for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

# One bench at one corner while designing, e.g. make sim BENCH=step CORNER=typ
BENCH ?= step
CORNER ?= typ
sim: layout netlist
	signoff sim -j $(JOBS) signoff/jiahold.toml $(BENCH) --corner $(CORNER)

# Drawn sampling core: GDS, its extraction for the benches, and the own LVS match
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	$(MAGIC) layout/jh_core.tcl </dev/null
	$(MAGIC) scripts/core_extract.tcl </dev/null

layout-check: layout
	tclsh scripts/core_lvs.tcl

clean:
	rm -rf build

# Versions of the tools and of the kit on this machine
.PHONY: versions
versions:
	@tclsh scripts/versions.tcl

# Test sequencer: its Icarus benches, the kit's OpenROAD flow, and the gate-level netlist
# that the jiahold top simulates
sequencer:
	tclsh scripts/sequencer_bench.tcl build/sequencer

flow:
	tclsh scripts/flow.tcl build/flow

netlist: flow
	tclsh scripts/sequencer_spice.tcl build/flow

# Crossed corners and the slow_hot mismatch run, outside CI, e.g. make crossed JOBS=3
CROSSINGS := slow_cold fast_hot_1v08 typ_wcs typ_bcs slow_hot_bcs fast_cold_wcs
CROSSED_BENCHES := feedthrough step loop startup
CROSSED_LOGS := $(foreach bench,$(CROSSED_BENCHES),$(CROSSINGS:%=build/crossed/%/$(bench).log))

.PHONY: crossed mismatch-slow-hot

crossed:
	rm -rf build/crossed
	$(MAKE) --no-print-directory -j $(JOBS) $(CROSSED_LOGS)
	tclsh scripts/crossed.tcl benches/crossed.toml build/crossed "$(CROSSED_BENCHES)" $(CROSSINGS)

# A failed run still leaves its log, and the table shows it as failed
build/crossed/%.log:
	@mkdir -p $(@D)
	-signoff sim -j 1 --out build/crossed/$* benches/crossed.toml $(*F) --corner $(*D) > $@ 2>&1

mismatch-slow-hot:
	rm -rf build/mismatch_slow_hot build/mismatch_slow_hot.log
	-signoff sim -j $(JOBS) --out build/mismatch_slow_hot signoff/jiahold.toml offset --corner slow_hot > build/mismatch_slow_hot.log 2>&1
	tclsh scripts/mismatch.tcl build/mismatch_slow_hot.log build/mismatch_slow_hot/spec/values.csv

# Hold-path distortion at typ and slow_hot, outside CI: the spectra of the output, of the
# amplifier input X and of the first-stage output, with the amplifier's saturation margins,
# and the margins once more with a full-scale tone at slow_hot
.PHONY: distortion
distortion:
	rm -rf build/distortion
	for corner in typ slow_hot; do \
	    signoff sim --schematic -j 1 --out build/distortion/$$corner benches/distortion.toml distortion --corner $$corner || exit 1; \
	    for record in held x o1; do \
	        echo "$$corner $$record"; \
	        tclsh scripts/spectrum.tcl sfdr build/distortion/$$corner/spec/distortion/$$corner/$$record.txt -bin 31 || exit 1; \
	    done; \
	done
	signoff sim --schematic -j 1 --out build/distortion/slow_hot_full_scale benches/distortion.toml distortion --corner slow_hot --at peak=0.25

# Datasheet plots from the last run of signoff/jiahold.toml (make signoff), e.g.
# make plots RUN="CI run of commit 1234abc". The SFDR spectrum is drawn at its worst corner.
RUN ?= the last signoff run of the working tree
SPEC_RUNS := build/signoff/jiahold/spec
SFDR_CORNER ?= typ
MODEL_CORNER ?= fast_cold
STEP_CORNER ?= typ
PLOT_DIR ?= doc
BINS := build/plots

# The step window is the hold of sample 25 (+0.5 V) in benches/model/held_input.tcl, 24.5 ns
# from its clk fall at 30.1 ns + 50 ns k, and the mark is the 22 ns read of the next stage
.PHONY: plots area model-fault
plots:
	mkdir -p $(BINS) $(PLOT_DIR)
	tclsh scripts/spectrum.tcl bins $(SPEC_RUNS)/sfdr/$(SFDR_CORNER)/held.txt -bin 31 > $(BINS)/sfdr.txt
	gnuplot -c scripts/plots/spectrum.gp $(BINS)/sfdr.txt $(PLOT_DIR)/sfdr_spectrum.png \
	    "sfdr bench, $(SFDR_CORNER), extracted core, $(RUN)"
	gnuplot -e "start = 1280.1e-9; stop = 1304.6e-9; mark = 1302.1e-9" -c scripts/plots/step.gp \
	    $(SPEC_RUNS)/sfdr/$(STEP_CORNER)/settle.txt $(PLOT_DIR)/step_response.png \
	    "sfdr bench fit deck, $(STEP_CORNER), +0.5 V sample, extracted core, $(RUN)"
	tclsh scripts/spectrum.tcl bins $(SPEC_RUNS)/sfdr/$(MODEL_CORNER)/held.txt -bin 31 > $(BINS)/transistor.txt
	tclsh scripts/spectrum.tcl bins $(SPEC_RUNS)/sfdr/$(MODEL_CORNER)/model_64.txt -bin 31 > $(BINS)/model.txt
	gnuplot -c scripts/plots/compare.gp $(BINS)/transistor.txt $(BINS)/model.txt \
	    $(PLOT_DIR)/model_against_transistors.png \
	    "sfdr bench, $(MODEL_CORNER), transistors with the extracted core against the model, $(RUN)"

# Device areas of the whole top from its flat netlist, and the drawn core
area: layout netlist
	tclsh scripts/area_estimate.tcl build/area

# The sfdr bench, with the model, on a copy with the planted Miller capacitor fault, outside CI,
# e.g. make model-fault CORNER=typ
model-fault: layout netlist
	rm -rf build/model_fault
	mkdir -p build/model_fault/build
	git ls-files | tar cf - -T - | tar xf - -C build/model_fault
	cp -r build/layout build/flow build/model_fault/build/
	cd build/model_fault && patch -p1 < tests/faults/miller_quarter.patch
	cd build/model_fault && signoff sim -j 1 signoff/jiahold.toml sfdr --corner $(CORNER)
