# Latch sense amplifier (issue #9 item 4, docs/sa.md): the signed-off cell sa_strongarm (signoff/cellsets/sa.tsv)
# extracted (C + R, signoff/extract_rc.sh), then the full characterisation on the extracted and the schematic
# netlist: offset Monte Carlo (N = SA_N fixed seeds from 1) and the resolve check at every corner, 27/85 C and
# VDD 1.62/1.8/1.98 (analysis/sa_mc.tcl, one ngspice process per view and corner, SA_JOBS at a time).
#   make sa-mc      -> build/reports/sa_mc.tsv (every condition), build/measured/sa.tsv (rows for spec-check)
#   make sa-rcheck  -> build/reports/sa_rcheck.tsv: the bench's reduced netlist (C only, fingers merged) against
#                      the full C + R per-finger netlist at tt 27 C 1.8 V (no kit mismatch, the same layout shifts)
#   make sa-layout  -> build/reports/sa_layout.tsv: the layout-induced offset alone (extracted, no kit mismatch:
#                      parasitic asymmetry + gradient/edge shifts), tt ss ff, 27/85 C, 1.8 V, N = 100, 6 uV steps
SA_CELL := sa_strongarm
SA_N ?= 200
SA_JOBS ?= 6
SA_SRC := analysis/sa_mc.tcl analysis/sa_netlist.tcl benches/sa/sa_bench.sch benches/sa/sa_dut.sym benches/sa/sa_mc.ctl
.PHONY: sa-mc sa-rcheck sa-extract sa-layout
sa-extract: $(B)/extract/$(SA_CELL)/$(SA_CELL)_rcx.spice
$(B)/extract/$(SA_CELL)/$(SA_CELL)_rcx.spice: $(B)/signoff/$(SA_CELL).row signoff/extract_rc.sh signoff/extract_rc.tcl
	@signoff/extract_rc.sh $(B)/cells/$(SA_CELL) $(SA_CELL) $(B)/extract/$(SA_CELL)
sa-mc: $(B)/measured/sa.tsv
$(B)/measured/sa.tsv $(B)/reports/sa_mc.tsv &: $(B)/extract/$(SA_CELL)/$(SA_CELL)_rcx.spice $(SA_SRC)
	@mkdir -p $(B)/measured $(B)/reports
	@tclsh analysis/sa_mc.tcl -cell $(SA_CELL) -celldir $(B)/cells/$(SA_CELL) -extdir $(B)/extract/$(SA_CELL) \
	  -run $(B)/sa/mc -views "ext sch" -corners "tt ss ff sf fs" -temps "27 85" -vdds "1.62 1.8 1.98" \
	  -n $(SA_N) -seed 1 -jobs $(SA_JOBS) -out $(B)/reports/sa_mc.tsv \
	  -samples $(B)/sa/mc/samples.tsv -measured $(B)/measured/sa.tsv
sa-rcheck: $(B)/reports/sa_rcheck.tsv
$(B)/reports/sa_rcheck.tsv: $(B)/extract/$(SA_CELL)/$(SA_CELL)_rcx.spice $(SA_SRC)
	@mkdir -p $(B)/reports
	@for f in "fast 1e12 1" "full 50 0"; do set -- $$f; \
	  tclsh analysis/sa_mc.tcl -cell $(SA_CELL) -celldir $(B)/cells/$(SA_CELL) -extdir $(B)/extract/$(SA_CELL) \
	    -run $(B)/sa/rcheck_$$1 -views ext -corners tt -temps 27 -vdds 1.8 -n 20 -seed 1 -rth $$2 -merge $$3 -mm 0 -nbis 12 -range 0.012 -resfull 0 \
	    -jobs 1 -out $(B)/sa/rcheck_$$1.tsv -samples $(B)/sa/rcheck_$$1.samples >/dev/null || exit 1; done
	@tclsh analysis/sa_rcheck.tcl $(B)/sa/rcheck_fast $(B)/sa/rcheck_full > $@.tmp && mv $@.tmp $@
sa-layout: $(B)/reports/sa_layout.tsv
$(B)/reports/sa_layout.tsv: $(B)/extract/$(SA_CELL)/$(SA_CELL)_rcx.spice $(SA_SRC)
	@mkdir -p $(B)/reports
	@tclsh analysis/sa_mc.tcl -cell $(SA_CELL) -celldir $(B)/cells/$(SA_CELL) -extdir $(B)/extract/$(SA_CELL) \
	  -run $(B)/sa/layout -views ext -corners "tt ss ff" -temps "27 85" -vdds 1.8 -n 100 -seed 1 -mm 0 \
	  -nbis 12 -range 0.012 -jobs $(SA_JOBS) -out $@ >/dev/null
SPEC_MEASURED += $(B)/measured/sa.tsv
ALL_EXTRA += $(B)/measured/sa.tsv $(B)/reports/sa_rcheck.tsv $(B)/reports/sa_layout.tsv
# CACE datasheet (not part of make / make test; needs `make setup` for the pinned cace): benches/sa/cace/sa.yaml
#   make datasheet-sa -> docs/sa_datasheet.md, docs/sa_cace/*.png (limits = the project's rows: limits.tcl)
.PHONY: datasheet-sa
datasheet-sa: $(B)/extract/$(SA_CELL)/$(SA_CELL)_rcx.spice
	@tclsh benches/sa/cace/limits.tcl benches/sa/cace/sa.yaml spec/spec.tsv spec/derived/sa.tsv
	@benches/sa/cace/run_cace.sh docs rcx
