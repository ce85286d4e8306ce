# Hand analysis, device characterisation and the specification check (issue #4, steps 1-4).
#   make device-table   re-runs the characterisation benches (5 corners + tt_mm, ~15 s) and rewrites the
#                       committed analysis/device_table.tsv, read_table.tsv, device_iv.tsv, nonphysical.tsv
#   make size-write     runs analysis/size_write.tcl on the committed tables -> build/reports/size_write.txt
#   make cell-tran      gain-cell transient at tt and the two worst corners -> build/measured/cell_tran.tsv
#   make spec-check     signoff/spec_check.tcl -> build/reports/spec.tsv (non-zero exit on a missed limit)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_NL = xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(B)/benches $<
BENCH_CORNERS := tt ss ff sf fs
AN := $(B)/analysis

.PHONY: device-table size-write cell-tran spec-check
ALL_EXTRA += $(B)/reports/size_write.txt $(B)/reports/spec.tsv

$(B)/benches/%.spice: benches/%.sch
	@mkdir -p $(@D)
	@$(XSCHEM_NL) >/dev/null 2>&1; test -s $@

# one deck per bench and corner: netlist + model corner + control script; .spiceinit beside the deck
# $(1) bench, $(2) control file, $(3) corner, $(4) output stem
define run_bench
	@mkdir -p $(AN)/raw && tclsh benches/spiceinit.tcl $(AN)/raw
	@sed -e 's#PDKROOT#$(PDK_ROOT)#; s#CORNER#$(3)#; /^\.end$$/d' $(B)/benches/$(1).spice > $(AN)/raw/$(4).spice
	@cat benches/$(2) >> $(AN)/raw/$(4).spice; echo .end >> $(AN)/raw/$(4).spice
	@cd $(AN)/raw && ngspice -b $(4).spice > $(4).out 2> $(4).err
endef

$(AN)/raw/wdev_%.out: $(B)/benches/bench_wdev.spice benches/wdev.ctl
	$(call run_bench,bench_wdev,wdev.ctl,$*,wdev_$*)
$(AN)/raw/rdev_%.out: $(B)/benches/bench_rdev.spice benches/rdev.ctl
	$(call run_bench,bench_rdev,rdev.ctl,$*,rdev_$*)
$(AN)/raw/wdev_mc.out: $(B)/benches/bench_wdev.spice benches/wdev_mc.ctl
	$(call run_bench,bench_wdev,wdev_mc.ctl,tt_mm,wdev_mc)

DEVRAW := $(BENCH_CORNERS:%=$(AN)/raw/wdev_%.out) $(BENCH_CORNERS:%=$(AN)/raw/rdev_%.out) $(AN)/raw/wdev_mc.out
device-table: $(DEVRAW) analysis/mk_table.tcl
	@tclsh analysis/mk_table.tcl $(AN)/raw analysis

size-write: $(B)/reports/size_write.txt
# one run writes both (grouped target: a parallel make that needs the measured rows first must not find "no rule")
$(B)/reports/size_write.txt $(B)/measured/size_write.tsv &: analysis/size_write.tcl analysis/device_table.tsv analysis/device_iv.tsv analysis/read_table.tsv
	@mkdir -p $(B)/reports $(B)/measured
	@tclsh analysis/size_write.tcl -measured $(B)/measured/size_write.tsv > $(B)/reports/size_write.txt.tmp \
	  && mv $(B)/reports/size_write.txt.tmp $(B)/reports/size_write.txt && cat $(B)/reports/size_write.txt

cell-tran: $(B)/measured/cell_tran.tsv
$(B)/measured/cell_tran.tsv: $(B)/benches/bench_cell.spice benches/cell.ctl analysis/cell_tran.tcl $(B)/reports/size_write.txt
	@mkdir -p $(@D)
	@tclsh analysis/cell_tran.tcl $(B)/benches/bench_cell.spice $(B)/reports/size_write.txt $(AN)/cell $@

# spec-check: the rule is in mk/zz_spec.mk (after every fragment has added its measured file to SPEC_MEASURED)
