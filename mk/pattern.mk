# Transistor-level write/read pattern test on the gain-cell array (issue #7 item 5; docs/pattern_test.md).
#   make pattern        full form: gca_16x16, schematic and extracted netlists, tt/ss/ff at 27 and 85 C
#                       (plus VDD 1.62/1.98 and WWL -0.24 V where they are worst), and gca_4x4 extracted with
#                       and without its resistors at tt 27 C -> build/measured/pattern.tsv
#   make pattern-short  CI form: gca_4x4 extracted, tt/ss/ff 27 C and ff 85 C -> build/measured/pattern_short.tsv
# Netlist labels in the tables: sch = schematic; rcx = extracted, resistor-joined subnodes merged (C only; the
# deck generator prints the largest net RC bound, ~1 ps for signal nets of the 16x16); rcx-R = extracted with
# its resistors (the 16x16 takes ~4 h per transient that way, so only gca_4x4 runs it, as the check that the
# merge does not move the figures).
# PATTERN_SRC=real uses the array netlists made by mk/extract.mk (build/work/NAME/NAME_sch.spice,
# build/extract/NAME/NAME_rcx.spice); PATTERN_SRC=standin uses benches/pattern/standin.tcl stand-ins (same
# subckt name, pins and devices; "rcx" stand-in = estimated wiring C, not an extraction). Default: real when
# mk/extract.mk exists.
PATTERN_SRC ?= $(if $(wildcard mk/extract.mk),real,standin)
PAT := $(B)/pattern
PAT_TOOLS := benches/pattern/pattern.tcl benches/pattern/pattern_eval.tcl benches/pattern/readbits.tcl benches/pattern/rawread.tcl
.PHONY: pattern pattern-short
ALL_EXTRA += $(B)/measured/pattern.tsv

ifeq ($(PATTERN_SRC),real)
pat_net = $(if $(filter sch,$(2)),$(B)/work/$(1)/$(1)_sch.spice,$(B)/extract/$(1)/$(1)_rcx.spice)
else
pat_net = $(PAT)/standin/$(1)_$(2).spice
endif
# stand-in shapes: gca_RxC, gca_colR (R x 1)
pat_shape = $(if $(filter gca_col%,$(1)),$(patsubst gca_col%,%,$(1)) 1,$(subst x, ,$(patsubst gca_%,%,$(1))))
$(PAT)/standin/%_sch.spice: benches/pattern/standin.tcl
	@mkdir -p $(@D)
	@tclsh $< $* $(call pat_shape,$*) $@
$(PAT)/standin/%_rcx.spice: benches/pattern/standin.tcl
	@mkdir -p $(@D)
	@tclsh $< $* $(call pat_shape,$*) $@ -rcx

# Run groups: one ngspice process per group (models loaded once, the runs looped inside it).
# A run is {temp_C VDD WWL_low}. Schematic: tt/ss/ff x 27/85 C at 1.8 V. Extracted (the figures held against
# the spec) adds the VDD ends at tt, ss at 1.62 V with WWL -0.24 V (the weakest '0' written) and ff 85 C at
# 1.98 V (the most leakage).
PAT_RUNS_sch_tt27 := {27 1.8 -0.3}
PAT_RUNS_sch_tt85 := {85 1.8 -0.3}
PAT_RUNS_sch_ss27 := {27 1.8 -0.3}
PAT_RUNS_sch_ss85 := {85 1.8 -0.3}
PAT_RUNS_sch_ff27 := {27 1.8 -0.3}
PAT_RUNS_sch_ff85 := {85 1.8 -0.3}
PAT_RUNS_rcx_tt27 := {27 1.8 -0.3} {27 1.62 -0.3}
PAT_RUNS_rcx_tt85 := {85 1.8 -0.3} {85 1.98 -0.3}
PAT_RUNS_rcx_ss27 := {27 1.8 -0.3} {27 1.62 -0.24}
PAT_RUNS_rcx_ss85 := {85 1.8 -0.3}
PAT_RUNS_rcx_ff27 := {27 1.8 -0.3}
PAT_RUNS_rcx_ff85 := {85 1.8 -0.3} {85 1.98 -0.3}
PAT_GROUPS := tt27 tt85 ss27 ss85 ff27 ff85
# half-select repeats per reference span (plan in benches/pattern/pattern.tcl)
PAT_M_FULL := 4
PAT_M_SHORT := 8
PAT_RUNS_S_tt := {27 1.8 -0.3}
PAT_RUNS_S_ss := {27 1.8 -0.3}
PAT_RUNS_S_ff := {27 1.8 -0.3} {85 1.8 -0.3}

# $(1) dir, $(2) cell, $(3) sch|rcx|rcx-R, $(4) corner, $(5) runs, $(6) fault, $(7) M
define pat_run
	@rm -rf $(1) && mkdir -p $(1)
	@tclsh benches/pattern/pattern.tcl -net $(call pat_net,$(2),$(patsubst rcx-R,rcx,$(3))) -cell $(2) -corner $(4) -out $(1) \
	  -runs "$(5)" -fault $(6) -m $(7) -rmerge $(if $(filter rcx,$(3)),1,0) -pdk $(PDK_ROOT) > $(1)/gen.log
	@cd $(1) && /usr/bin/time -f '%e s wall %U s user' -o time.txt ngspice -b pattern_deck.spice > ngspice.out 2> ngspice.err || true
	@tclsh benches/pattern/pattern_eval.tcl -dir $(1) -corner $(4) -netlist $(3)$(if $(filter standin,$(PATTERN_SRC)),-standin) \
	  -cell $(2) -detail $(1)/detail.txt > $(1)/rows.tsv.tmp && mv $(1)/rows.tsv.tmp $(1)/rows.tsv
endef

PAT_FULL := $(foreach n,rcx sch,$(foreach g,$(PAT_GROUPS),$(PAT)/full/$(n)_$(g)/rows.tsv))
$(PAT)/full/%/rows.tsv: $(PAT_TOOLS) $(call pat_net,gca_16x16,sch) $(call pat_net,gca_16x16,rcx)
	$(call pat_run,$(@D),gca_16x16,$(word 1,$(subst _, ,$*)),$(subst 27,,$(subst 85,,$(word 2,$(subst _, ,$*)))),$(PAT_RUNS_$*),none,$(PAT_M_FULL))

# gca_4x4 extracted with and without resistors, tt 27 C (the merge check)
PAT_MERGE := $(PAT)/full/4x4_rcx-R/rows.tsv $(PAT)/full/4x4_rcx/rows.tsv
$(PAT)/full/4x4_%/rows.tsv: $(PAT_TOOLS) $(call pat_net,gca_4x4,rcx)
	$(call pat_run,$(@D),gca_4x4,$*,tt,{27 1.8 -0.3},none,$(PAT_M_SHORT))

PAT_SHORT := $(foreach c,tt ss ff,$(PAT)/short/$(c)/rows.tsv)
$(PAT)/short/%/rows.tsv: $(PAT_TOOLS) $(call pat_net,gca_4x4,rcx)
	$(call pat_run,$(@D),gca_4x4,rcx,$*,$(PAT_RUNS_S_$*),none,$(PAT_M_SHORT))

pattern: $(B)/measured/pattern.tsv
$(B)/measured/pattern.tsv: $(PAT_MERGE) $(PAT_FULL)
	@mkdir -p $(@D)
	@(tclsh benches/pattern/pattern_eval.tcl -header 1; cat $^) > $@.tmp
	@column -t -s$$'\t' $@.tmp
	@awk -F'\t' 'NR>1 && $$NF!="yes" {bad++} END {exit bad>0}' $@.tmp && mv $@.tmp $@ || \
	  { mv $@.tmp $@.failed; echo "pattern: a run failed: $@.failed, $(PAT)/full/*/detail.txt"; exit 1; }

pattern-short: $(B)/measured/pattern_short.tsv
$(B)/measured/pattern_short.tsv: $(PAT_SHORT)
	@mkdir -p $(@D)
	@(tclsh benches/pattern/pattern_eval.tcl -header 1; cat $^) > $@.tmp
	@column -t -s$$'\t' $@.tmp
	@awk -F'\t' 'NR>1 && $$NF!="yes" {bad++} END {exit bad>0}' $@.tmp && mv $@.tmp $@ || \
	  { mv $@.tmp $@.failed; echo "pattern-short: a run failed: $@.failed, $(PAT)/short/*/detail.txt"; exit 1; }
