# Jiahold build and checks

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= $(shell nproc)

.PHONY: all test unit signoff sim clean layout layout-check

all: unit
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

unit:
	tclsh tests/test_spectrum.tcl
	tclsh tests/test_loop_copy.tcl

# Whole sign-off of every configuration, as CI runs it.
test: all layout-check signoff

signoff:
	@for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

# One bench at one corner while designing, e.g. make sim BENCH=step CORNER=typ
BENCH ?= step
CORNER ?= typ
sim: layout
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
# amplifier input X and of the first-stage output, with the amplifier's saturation margins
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
