# ucharge-tiles: `make` generates and signs off every cell and writes the reports; `make test` runs CI.
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
B := build
# The sign-off cell set is the union of signoff/cellsets/*.tsv (name family params), one file per family.
CELLSETS := $(sort $(wildcard signoff/cellsets/*.tsv))
CELLSET := $(B)/cellset.tsv
CELLS := $(shell awk -F'\t' 'FNR>1 && $$1 !~ /^\#/ && NF>=3 {print $$1}' $(CELLSETS))
# What a cell's sign-off depends on: generators and the sign-off pipeline itself (not reports/checks).
LIBSRC := $(wildcard lib/*.tcl blocks/*.tcl) $(addprefix signoff/,gen.tcl gen_cell.sh magic_check.tcl check_cell.sh signoff_one.sh collect.sh)
FUZZ_SEED ?= 1
FUZZ_N ?= 50

.PHONY: all signoff fuzz fuzz-short faults test clean
# Fragments in mk/*.mk add their own targets and append report targets to ALL_EXTRA.
ALL_EXTRA :=
all: signoff faults
include $(sort $(wildcard mk/*.mk))
all: $(ALL_EXTRA)

signoff: $(B)/reports/signoff.tsv

$(CELLSET): $(CELLSETS)
	@mkdir -p $(@D)
	@awk -F'\t' 'NR==1 || (FNR>1 && $$1 !~ /^\#/ && NF>=3)' $^ > $@.tmp && mv $@.tmp $@

$(B)/signoff/%.row: $(LIBSRC) $(CELLSET)
	@mkdir -p $(@D)
	@signoff/signoff_one.sh $(CELLSET) $* $@

$(B)/reports/signoff.tsv: $(CELLS:%=$(B)/signoff/%.row)
	@mkdir -p $(@D)
	@signoff/collect.sh $@ $^

# Random legal parameter sets, fixed seed; every cell must be DRC/LVS clean.
fuzz:
	@signoff/fuzz.sh $(FUZZ_SEED) $(FUZZ_N) $(B)/fuzz
fuzz-short:  # the form `make test` runs (tests/t_12_fuzz.sh uses seed 7, 2 per family)
	@signoff/fuzz.sh $(FUZZ_SEED) 4 $(B)/fuzz-short

faults: $(B)/reports/faults.tsv
$(B)/reports/faults.tsv: $(LIBSRC) $(wildcard signoff/fault*.sh signoff/fault*.tcl signoff/layoutcheck.*)
	@mkdir -p $(@D)
	@signoff/faults.sh $(B)/faults $@

test:
	@tests/run.sh

clean:
	rm -rf $(B)

# Checks that the tools this project uses are present (the machine image provides them; see README).
setup:
	@signoff/setup.sh
.PHONY: setup
