# The specification check, read last: every fragment appends its measured file(s) to SPEC_MEASURED
# (header: parameter corner temp_C measured unit source ...) before this rule is expanded.
SPEC_MEASURED += $(B)/measured/size_write.tsv $(B)/measured/cell_tran.tsv
spec-check: $(B)/reports/spec.tsv
$(B)/reports/spec.tsv: spec/spec.tsv signoff/spec_check.tcl $(B)/reports/size_write.txt $(SPEC_MEASURED)
	@tclsh signoff/spec_check.tcl -spec spec/spec.tsv -out $@ $(SPEC_MEASURED)
