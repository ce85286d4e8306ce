# The specification check, read last: every fragment appends its measured file(s) to SPEC_MEASURED
# (header: parameter corner temp_C measured unit source ...) before this rule is expanded: the full forms,
# for `make` -> build/reports/spec.tsv. Fragments append their CI short forms to SPEC_SHORT:
# `make spec-short` -> build/reports/spec_short.tsv (what `make test` holds against the limits).
SPEC_MEASURED += $(B)/measured/size_write.tsv $(B)/measured/cell_tran.tsv
SPEC_SHORT += $(B)/measured/size_write.tsv $(B)/measured/cell_tran.tsv $(B)/measured/cell_area.tsv
.PHONY: spec-short
spec-check: $(B)/reports/spec.tsv
spec-short: $(B)/reports/spec_short.tsv
# Derived rows (not in the brief: op-amp phase margin, settling, ...) live in spec/derived/*.tsv, one table
# per block, same columns as spec/spec.tsv, each row with its limit and engineering reason.
SPEC_DERIVED := $(sort $(wildcard spec/derived/*.tsv))
$(B)/reports/spec.tsv: spec/spec.tsv $(SPEC_DERIVED) signoff/spec_check.tcl $(B)/reports/size_write.txt $(SPEC_MEASURED)
	@tclsh signoff/spec_check.tcl -spec spec/spec.tsv $(addprefix -derived ,$(SPEC_DERIVED)) -out $@ $(SPEC_MEASURED)
$(B)/reports/spec_short.tsv: spec/spec.tsv $(SPEC_DERIVED) signoff/spec_check.tcl $(B)/reports/size_write.txt $(SPEC_SHORT)
	@tclsh signoff/spec_check.tcl -spec spec/spec.tsv $(addprefix -derived ,$(SPEC_DERIVED)) -out $@ $(SPEC_SHORT)
