# Jiahold build and checks

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= $(shell nproc)

.PHONY: all test unit signoff sim clean

all: unit
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

unit:
	tclsh tests/test_spectrum.tcl

# Whole sign-off of every configuration, as CI runs it.
test: all signoff

signoff:
	@for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

# One bench at one corner while designing, e.g. make sim BENCH=step CORNER=typ
BENCH ?= step
CORNER ?= typ
sim:
	signoff sim -j $(JOBS) signoff/jiahold.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
