# WBL driver (issue #8 item 2; blocks/wbl_drv.tcl, docs/wbl_drv.md): two-stage op-amp follower + pass switch +
# pull-down driving one write bit line of the extracted 16x16 array.
#   make wbl-drv            full form (WBL_DRV_FORM=full): schematic and extracted netlists, tt ss ff sf fs,
#                           27/85 C, VDD 1.62/1.8/1.98, MC seeds 1..40 -> build/measured/wbl_drv.tsv (in
#                           SPEC_MEASURED), build/reports/wbl_drv.md, build/reports/wbl_drv_follower.png
#   make wbl-drv-short      CI form: extracted only, tt ss ff, 27/85 C, VDD 1.62/1.98 (MC seeds 1..8 at 1.8 V)
#                           -> build/measured/wbl_drv_short.tsv, build/reports/wbl_drv_short.md
#   make wbl-drv-hand       hand analysis (analysis/wbl_drv.tcl) -> build/reports/wbl_drv_hand.txt
#   make wbl-drv-layoutcheck  layout intent of the block and of its input-pair cell -> build/reports/layoutcheck_wbl_drv.tsv
#   make datasheet-wbl-drv  CACE datasheet (benches/wbl_drv/cace/wbl_drv.yaml) -> docs/wbl_drv_datasheet.md, docs/wbl_drv_cace/*.png, docs/wbl_drv_follower.png
# The block itself is signed off with every other cell (signoff/cellsets/wbl_drv.tsv).
WBLD := $(B)/wbl_drv
WBLD_TOOLS := benches/wbl_drv/run.sh benches/wbl_drv/bench.tcl benches/wbl_drv/prep.tcl \
  benches/wbl_drv/load_netlist.tcl benches/wbl_drv/collect.tcl
WBLD_SCH := $(B)/work/wbl_drv/wbl_drv_sch.spice
WBLD_RCX := $(B)/extract/wbl_drv/wbl_drv_rcx.spice
WBLD_LOAD := $(B)/extract/gca_16x16/gca_16x16_rcx.spice
WBL_DRV_FORM ?= full
.PHONY: wbl-drv wbl-drv-short wbl-drv-hand wbl-drv-layoutcheck datasheet-wbl-drv
ALL_EXTRA += wbl-drv
SPEC_MEASURED += $(B)/measured/wbl_drv.tsv

$(WBLD_RCX): $(B)/signoff/wbl_drv.row signoff/extract_rc.sh signoff/extract_rc.tcl
	@signoff/extract_rc.sh $(B)/cells/wbl_drv wbl_drv $(B)/extract/wbl_drv
$(WBLD_SCH): $(B)/signoff/wbl_drv.row
	@test -s $@ || { echo "no $@ (sign-off of wbl_drv failed?)" >&2; exit 1; }

wbl-drv: $(B)/measured/wbl_drv.tsv $(B)/reports/wbl_drv_hand.txt $(B)/reports/layoutcheck_wbl_drv.tsv
$(B)/measured/wbl_drv.tsv: $(WBLD_TOOLS) $(WBLD_SCH) $(WBLD_RCX) $(WBLD_LOAD) $(B)/reports/wbl_drv_hand.txt
	@mkdir -p $(@D) $(B)/reports
	@rm -rf $(WBLD)/$(WBL_DRV_FORM)
	@benches/wbl_drv/run.sh $(WBL_DRV_FORM) $(WBLD)/$(WBL_DRV_FORM) $(WBLD_SCH) $(WBLD_RCX) $(WBLD_LOAD)
	@tclsh benches/wbl_drv/collect.tcl -dir $(WBLD)/$(WBL_DRV_FORM) -measured $@ -report $(B)/reports/wbl_drv.md \
	  -plot $(B)/reports/wbl_drv_follower.png -hand $(B)/reports/wbl_drv_hand.tsv

wbl-drv-short: $(B)/measured/wbl_drv_short.tsv
$(B)/measured/wbl_drv_short.tsv: $(WBLD_TOOLS) $(WBLD_RCX) $(WBLD_LOAD) $(B)/reports/wbl_drv_hand.txt
	@mkdir -p $(@D) $(B)/reports
	@rm -rf $(WBLD)/short
	@benches/wbl_drv/run.sh short $(WBLD)/short - $(WBLD_RCX) $(WBLD_LOAD)
	@tclsh benches/wbl_drv/collect.tcl -dir $(WBLD)/short -measured $@ -report $(B)/reports/wbl_drv_short.md \
	  -plot $(B)/reports/wbl_drv_short_follower.png -hand $(B)/reports/wbl_drv_hand.tsv

# hand analysis: sizes from the schematic netlist, one operating point, the column as load
wbl-drv-hand: $(B)/reports/wbl_drv_hand.txt
$(B)/reports/wbl_drv_hand.txt: analysis/wbl_drv.tcl benches/wbl_drv/prep.tcl benches/wbl_drv/load_netlist.tcl $(WBLD_SCH) $(WBLD_LOAD)
	@mkdir -p $(WBLD)/hand $(@D)
	@tclsh benches/wbl_drv/prep.tcl $(WBLD_SCH) $(WBLD)/hand/sch.spice >/dev/null
	@tclsh benches/wbl_drv/load_netlist.tcl $(WBLD_LOAD) $(WBLD)/hand/load.spice >/dev/null
	@tclsh analysis/wbl_drv.tcl -netlist $(WBLD)/hand/sch.spice -load $(WBLD)/hand/load.spice -work $(WBLD)/hand \
	  -out $@ -tsv $(B)/reports/wbl_drv_hand.tsv >/dev/null

# layout intent: the block (ringed, row-end dummies) and the input pair it flattens (CC, dummies all sides, ring)
wbl-drv-layoutcheck: $(B)/reports/layoutcheck_wbl_drv.tsv
$(B)/reports/layoutcheck_wbl_drv.tsv: $(B)/signoff/wbl_drv.row signoff/layoutcheck.tcl signoff/layoutcheck.sh lib/extread.tcl
	@signoff/layoutcheck.sh $@ $(WBLD)/layoutcheck $(B)/cells/wbl_drv $(B)/cells/wbl_drv_inp

# CACE datasheet (not part of make / make test; needs `make setup` for the pinned cace and $(B)/measured/wbl_drv.tsv)
datasheet-wbl-drv: $(B)/measured/wbl_drv.tsv
	@benches/wbl_drv/cace/run_cace.sh docs rcx
