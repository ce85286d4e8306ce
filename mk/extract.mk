# Magic parasitic extraction (C always, R where extresist finds it matters) of the gain-cell arrays:
#   make extract   -> build/extract/NAME/NAME_rcx.spice for every cell in EXTRACT_CELLS
# The schematic netlist of the same cell is the sign-off's xschem LVS netlist build/work/NAME/NAME_sch.spice.
EXTRACT_CELLS := gca_1x1 gca_4x4 gca_col16 gca_16x16
.PHONY: extract
extract: $(foreach c,$(EXTRACT_CELLS),$(B)/extract/$(c)/$(c)_rcx.spice)
ALL_EXTRA += extract
define extract_rule
$(B)/extract/$(1)/$(1)_rcx.spice: $(B)/signoff/$(1).row signoff/extract_rc.sh signoff/extract_rc.tcl
	@signoff/extract_rc.sh $(B)/cells/$(1) $(1) $(B)/extract/$(1)
$(B)/work/$(1)/$(1)_sch.spice: $(B)/signoff/$(1).row
	@test -s $$@ || { echo "no $$@ (sign-off of $(1) failed?)" >&2; exit 1; }
endef
$(foreach c,$(EXTRACT_CELLS),$(eval $(call extract_rule,$(c))))

# Planted circuit fault (issue #7): the real column regenerated with the write-device L cut to the minimum
# (0.15 um), extracted like the others; the retention bench must fail its row on it (mk/retention.mk).
GC_SRC := lib/gc2t.tcl lib/gcarray.tcl lib/rules.tcl lib/util.tcl lib/xschem.tcl lib/mos.tcl
$(B)/extract/gca_col16_lwmin/gca_col16_lwmin_rcx.spice: $(GC_SRC) signoff/extract_rc.sh signoff/extract_rc.tcl
	@signoff/gen_cell.sh gcarray gca_col16_lwmin "rows 16 cols 1 cell_params {lw 0.15}" $(B)/faultcells
	@signoff/extract_rc.sh $(B)/faultcells/gca_col16_lwmin gca_col16_lwmin $(B)/extract/gca_col16_lwmin
