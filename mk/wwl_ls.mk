# Capacitive WWL level shifter and row driver (issue #8 item 1; docs/wwl_ls.md).
#   make wwl-ls          full form: sch + rcx, corners tt ss ff sf fs, 27/85 C, VDD 1.62/1.8/1.98, both data
#                        patterns, mismatch seeds 1..40 -> build/measured/wwl_ls.tsv (spec rows, in SPEC_MEASURED)
#   make wwl-ls-short    CI form (tests/t_80_wwl_ls.sh): rcx, tt ss ff, 27/85 C, the two band-bounding runs,
#                        seeds 1..3 -> build/wwl_ls/short/measured.tsv
#   make wwl-ls-hand     hand analysis (analysis/wwl_ls.tcl) -> build/reports/wwl_ls_hand.txt
#   make datasheet-wwl-ls  CACE datasheet (benches/wwl_ls/cace/wwl_ls.yaml) -> docs/wwl_ls_datasheet.md, docs/wwl_ls_cace/*.png
# The block is signed off with the other cells (signoff/cellsets/wwl_ls.tsv); its extraction and the array's
# (mk/extract.mk) feed the bench. WWL_JOBS: parallel ngspice processes (default: JOBS or nproc).
WWLB := $(B)/wwl_ls
WWL_TOOLS := benches/wwl_ls/deck.tcl benches/wwl_ls/run.sh benches/wwl_ls/collect.tcl benches/wwl_ls/wwl_load.tcl benches/wwl_ls/rmerge.tcl
WWL_NETS := $(B)/work/wwl_ls/wwl_ls_sch.spice $(B)/extract/wwl_ls/wwl_ls_rcx.spice \
            $(B)/work/gca_16x16/gca_16x16_sch.spice $(B)/extract/gca_16x16/gca_16x16_rcx.spice
WWL_JOBS ?= $(or $(JOBS),$(shell nproc))
.PHONY: wwl-ls wwl-ls-short wwl-ls-hand datasheet-wwl-ls
ALL_EXTRA += $(B)/measured/wwl_ls.tsv $(B)/reports/wwl_ls_hand.txt
SPEC_MEASURED += $(B)/measured/wwl_ls.tsv

$(B)/extract/wwl_ls/wwl_ls_rcx.spice: $(B)/signoff/wwl_ls.row signoff/extract_rc.sh signoff/extract_rc.tcl
	@signoff/extract_rc.sh $(B)/cells/wwl_ls wwl_ls $(B)/extract/wwl_ls
$(B)/work/wwl_ls/wwl_ls_sch.spice: $(B)/signoff/wwl_ls.row
	@test -s $@ || { echo "no $@ (sign-off of wwl_ls failed?)" >&2; exit 1; }

wwl-ls: $(B)/measured/wwl_ls.tsv
$(B)/measured/wwl_ls.tsv: $(WWL_TOOLS) $(WWL_NETS)
	@mkdir -p $(@D)
	@mkdir -p $(WWLB)
	@JOBS=$(WWL_JOBS) benches/wwl_ls/run.sh full $(WWLB)/full $(WWL_NETS) > $(WWLB)/full.log 2>&1 || { tail -5 $(WWLB)/full.log; exit 1; }
	@cp $(WWLB)/full/measured.tsv $@
	@echo "wwl_ls: $$(awk 'NR>1' $(WWLB)/full/runs.tsv | wc -l) runs -> $@"

wwl-ls-short: $(WWLB)/short/measured.tsv
$(WWLB)/short/measured.tsv: $(WWL_TOOLS) $(WWL_NETS)
	@mkdir -p $(WWLB)
	@JOBS=$(WWL_JOBS) benches/wwl_ls/run.sh short $(WWLB)/short $(WWL_NETS) > $(WWLB)/short.log 2>&1 || { tail -5 $(WWLB)/short.log; exit 1; }

wwl-ls-hand: $(B)/reports/wwl_ls_hand.txt
$(B)/reports/wwl_ls_hand.txt: analysis/wwl_ls.tcl analysis/wwl_ls_caps.tsv blocks/wwl_ls.tcl $(B)/extract/wwl_ls/wwl_ls_rcx.spice
	@mkdir -p $(@D)
	@tclsh analysis/wwl_ls.tcl -block-rcx $(B)/extract/wwl_ls/wwl_ls_rcx.spice -out $@ > /dev/null

# the planted capacitor fault (signoff/faults_wwl_ls.sh, run by make faults) simulates on the extracted array
$(B)/reports/faults.tsv: $(B)/extract/gca_16x16/gca_16x16_rcx.spice benches/wwl_ls/run.sh benches/wwl_ls/deck.tcl

datasheet-wwl-ls: $(B)/measured/wwl_ls.tsv
	@benches/wwl_ls/cace/run_cace.sh docs
