# Retention benches of the 2T gain cell in its 16-row column (issue #7 item 4; docs/retention.md).
#   make retention         full set: tt ss ff sf fs x 27/85 C x VDD 1.62/1.8/1.98 x seeds 1..40, sch and rcx
#                          -> build/measured/retention.tsv (held against spec/spec.tsv), build/reports/
#                          retention.md, docs/retention_seeds.tsv, docs/retention_distribution.png
#   make retention-short   CI form: tt ss ff x 27/85 C x VDD 1.62/1.98 x seeds 1..5, sch and rcx, plus the
#                          planted fault (the extracted column with write L 0.15, gca_col16_lwmin)
#                          -> build/measured/retention_short.tsv, build/reports/faults_retention.tsv
# NETLIST=sch|rcx restricts the netlists; RET_STANDIN=1 uses the stand-in column (benches/retention/
# standin_col16.tcl), which is also used while mk/extract.mk (the layout netlists) does not exist yet.
# JOBS = parallel ngspice processes (default: all cores).
RET := $(B)/retention
RET_SRC_sch := $(B)/work/gca_col16/gca_col16_sch.spice
RET_SRC_rcx := $(B)/extract/gca_col16/gca_col16_rcx.spice
# planted fault: the layout-level column with write L 0.15 (mk/extract.mk); with the stand-in, L substituted
RET_SRC_fault := $(B)/extract/gca_col16_lwmin/gca_col16_lwmin_rcx.spice
ifeq ($(wildcard mk/extract.mk),)
RET_STANDIN ?= 1
endif
ifeq ($(RET_STANDIN),1)
RET_SRC_sch := $(RET)/standin_col16.spice
RET_SRC_rcx := $(RET)/standin_col16.spice
RET_SRC_fault :=
endif
RET_LABEL := $(if $(filter 1,$(RET_STANDIN)),(stand-in netlist),)
RET_SCRIPTS := $(wildcard benches/retention/*.tcl benches/retention/*.sh)
RET_NEEDS := $(sort $(foreach n,$(or $(NETLIST),sch rcx),$(RET_SRC_$(n))) $(RET_SRC_rcx))
# Hand prediction beside the measured figures: analysis/size_write.tcl evaluated at the drawn cell's write
# device (lib/gc2t.tcl defaults) with the storage-node wiring capacitance of the extracted column (0.6 fF,
# docs/gc2t_cell.md) instead of Release 1's 0.2 fF estimate. Release 1's own search (size_write.tsv, L 0.25)
# stays what `make size-write` reports. Exit 2 (a FAIL row) still writes the table: the rows are predictions.
RET_HAND := $(B)/measured/size_write_drawn.tsv
RET_CWIRE ?= 0.6e-15
$(RET_HAND): analysis/size_write.tcl analysis/device_table.tsv analysis/device_iv.tsv analysis/read_table.tsv lib/gc2t.tcl signoff/gc_frame.tcl
	@mkdir -p $(@D) $(B)/reports
	@eval "$$(tclsh signoff/gc_frame.tcl)"; \
	  tclsh analysis/size_write.tcl -L $$(awk "BEGIN{print $$lw/1000}") -W $$(awk "BEGIN{print $$ww/1000}") \
	    -cwire $(RET_CWIRE) -measured $@.tmp > $(B)/reports/size_write_drawn.txt; rc=$$?; \
	  [ $$rc -le 2 ] && [ -s $@.tmp ] && mv $@.tmp $@ || { rm -f $@.tmp; echo "size_write (drawn cell) failed: rc $$rc" >&2; exit 1; }
RET_COLLECT = tclsh benches/retention/collect.tcl -hold 2000 -hand $(RET_HAND) -label '$(RET_LABEL)'

.PHONY: retention retention-short
ALL_EXTRA += $(B)/reports/retention.md

$(RET)/standin_col16.spice: benches/retention/standin_col16.tcl
	@mkdir -p $(@D)
	@tclsh $< $@

retention: $(B)/reports/retention.md
$(B)/measured/retention.tsv: $(RET_NEEDS) $(RET_SCRIPTS) $(RET_HAND)
	@mkdir -p $(@D)
	@NETLIST="$(or $(NETLIST),sch rcx)" benches/retention/run.sh full $(RET)/full $(RET_SRC_sch) $(RET_SRC_rcx)
	@$(RET_COLLECT) -summary $(RET)/full/summary.tsv -report $(RET)/full/report.md -seeds docs/retention_seeds.tsv \
	  -png docs/retention_distribution.png -measured $@ $(RET)/full/ret_*.out
# the retention figures replace the hand prediction in the spec report (signoff/spec_check.tcl `replaces`);
# retention.tsv is not in SPEC_MEASURED so that `make spec-check` (CI) does not run the full set: the full
# spec report is rewritten here, after mk/zz_spec.mk's, with the retention rows added.
$(B)/reports/retention.md: $(B)/measured/retention.tsv $(B)/reports/spec.tsv
	@tclsh signoff/spec_check.tcl -spec spec/spec.tsv $(addprefix -derived ,$(SPEC_DERIVED)) -out $(B)/reports/spec.tsv \
	  $(SPEC_MEASURED) $(B)/measured/retention.tsv
	@cp $(RET)/full/report.md $@.tmp && mv $@.tmp $@ && cat $@

retention-short: $(B)/measured/retention_short.tsv
$(B)/measured/retention_short.tsv: $(RET_NEEDS) $(RET_SRC_fault) $(RET_SCRIPTS) $(RET_HAND)
	@mkdir -p $(@D) $(B)/reports
	@NETLIST="$(or $(NETLIST),sch rcx)" benches/retention/run.sh short $(RET)/short $(RET_SRC_sch) $(RET_SRC_rcx) $(RET_SRC_fault)
	@$(RET_COLLECT) -summary $(RET)/short/summary.tsv -report $(RET)/short/report.md -measured $@.tmp \
	  $(RET)/short/ret_*.out
	@$(RET_COLLECT) -measured $(RET)/short/fault_measured.tsv $(RET)/short/fault_*.out
	@tclsh signoff/spec_check.tcl -spec spec/spec.tsv -out $(RET)/short/fault_spec.tsv $(RET)/short/fault_measured.tsv \
	  > $(RET)/short/fault_spec.log 2>&1; \
	  caught=$$(grep -qP '^retention_(voltage|read)\t.*\tFAIL$$' $(RET)/short/fault_spec.tsv && echo yes || echo no); \
	  printf 'fault\texpected_catcher\tcaught\nwrite_L_min_rcx\tretention bench + spec_check (retention rows)\t%s\n' $$caught \
	  > $(B)/reports/faults_retention.tsv
	@cat $(RET)/short/report.md
	@mv $@.tmp $@
