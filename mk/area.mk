# Bit-cell area (issue #4 step 5): rule-based 2T gain-cell floorplan against our logic-rule 6T cell.
#   make area        analysis/floorplan_2t.tcl -> build/reports/area.txt (steps) + build/reports/area.tsv;
#                    the 6T pitch comes from the signed-off cell sram6t_ref's .meta (cross-checked)
#   make area-table  also rewrites the committed analysis/area.tsv
# The write-device L/W come from analysis/write_device.tsv or build/reports/size_write.txt when present
# (a passing size_write.tcl result), else the script's default (L 0.35 um).
.PHONY: area area-table
ALL_EXTRA += $(B)/reports/area.txt
AREA_IN := analysis/floorplan_2t.tcl lib/rules.tcl lib/util.tcl lib/mos.tcl blocks/sram6t.tcl \
  $(wildcard analysis/write_device.tsv $(B)/reports/size_write.txt)

area: $(B)/reports/area.txt
$(B)/reports/area.txt: $(AREA_IN) $(B)/signoff/sram6t_ref.row
	@mkdir -p $(@D)
	@tclsh analysis/floorplan_2t.tcl -meta $(B)/cells/sram6t_ref/sram6t_ref.meta -tsv $(B)/reports/area.tsv > $@.tmp \
	  && mv $@.tmp $@ && tail -3 $@

area-table: $(B)/reports/area.txt
	@cp $(B)/reports/area.tsv analysis/area.tsv && echo "analysis/area.tsv updated"
