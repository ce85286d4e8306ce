# The drawn gain cell's pitch and area ratio (analysis/cell_pitch.tcl): what sets each dimension, against
# our 6T and the Release 1 floorplan; writes the measured bitcell_area_ratio row.
.PHONY: cell-pitch gc2t-cell
ALL_EXTRA += $(B)/reports/cell_pitch.txt gc2t-cell
SPEC_MEASURED += $(B)/measured/cell_area.tsv
cell-pitch: $(B)/reports/cell_pitch.txt
# the bare tile (not signed off alone: no taps, LU.2); arrays from 1x1 up are
gc2t-cell: $(B)/cells/gc2t/gc2t.mag
$(B)/cells/gc2t/gc2t.mag: lib/gc2t.tcl lib/rules.tcl lib/util.tcl lib/xschem.tcl
	@signoff/gen_cell.sh gc2t gc2t "" $(B)/cells
$(B)/measured/cell_area.tsv $(B)/reports/cell_pitch.txt &: analysis/cell_pitch.tcl lib/gc2t.tcl lib/rules.tcl blocks/sram6t.tcl $(B)/cells/gc2t/gc2t.mag
	@mkdir -p $(B)/measured $(B)/reports
	@tclsh analysis/cell_pitch.tcl -meta $(B)/cells/gc2t/gc2t.meta -measured $(B)/measured/cell_area.tsv > $(B)/reports/cell_pitch.txt.tmp \
	  && mv $(B)/reports/cell_pitch.txt.tmp $(B)/reports/cell_pitch.txt
