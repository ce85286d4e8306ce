# Write test through the real write path (issue #8 item 3; docs/write_test.md): the pattern test's write phase
# driven by the extracted level shifter (one per row) and the extracted WBL driver (one per column) on the
# extracted array, read back through the pattern test's read phase; the same array written with ideal sources
# at the retention bench's write (WWL -0.24 V for 9.6 ns, '1' from WBL = VDD) beside it.
#   make write-test        full form: gca_4x4 extracted, tt ss ff x 27/85 C x VDD 1.62/1.8/1.98
#                          -> build/measured/write_test.tsv
#   make write-test-16     corner words of the extracted 16x16 (below)
#   make write-test-short  CI form (tests/t_86_write_test.sh): tt 27 C 1.8 V, ss 27 C 1.62 V, ff 85 C 1.98 V
#                          -> build/measured/write_test_short.tsv
# WT_JOBS: parallel ngspice processes (default JOBS, else 2).
WT := $(B)/write_test
WT_TOOLS := benches/pattern/pattern.tcl benches/pattern/write_eval.tcl benches/pattern/readbits.tcl benches/pattern/rawread.tcl \
  benches/pattern/write_test.sh benches/wwl_ls/rmerge.tcl
WT_NETS := $(B)/extract/gca_4x4/gca_4x4_rcx.spice gca_4x4 $(B)/extract/wwl_ls/wwl_ls_rcx.spice \
  $(B)/extract/wbl_drv/wbl_drv_rcx.spice
WT_JOBS ?= $(or $(JOBS),2)
.PHONY: write-test write-test-short
ALL_EXTRA += $(B)/measured/write_test.tsv

write-test: $(B)/measured/write_test.tsv
$(B)/measured/write_test.tsv: $(WT_TOOLS) $(filter %.spice,$(WT_NETS))
	@mkdir -p $(@D) $(WT)
	@JOBS=$(WT_JOBS) benches/pattern/write_test.sh full $(WT)/full $(WT_NETS) > $(WT)/full.log 2>&1 || { tail -5 $(WT)/full.log; exit 1; }
	@cp $(WT)/full/rows.tsv $@
	@column -t -s$$'\t' $@ | cut -c1-220

write-test-short: $(B)/measured/write_test_short.tsv
$(B)/measured/write_test_short.tsv: $(WT_TOOLS) $(filter %.spice,$(WT_NETS))
	@mkdir -p $(@D) $(WT)
	@JOBS=$(WT_JOBS) benches/pattern/write_test.sh short $(WT)/short $(WT_NETS) > $(WT)/short.log 2>&1 || { tail -5 $(WT)/short.log; exit 1; }
	@cp $(WT)/short/rows.tsv $@

# the corner words of the extracted 16x16 (rows 0/15 by real level shifters with the real row load, columns
# 0/15 by real WBL drivers; the other columns ideal), tt 27 C 1.8 V, ss 27 C 1.62 V, ff 85 C 1.98 V
#   make write-test-16     -> build/measured/write_test_16x16.tsv
.PHONY: write-test-16
write-test-16: $(B)/measured/write_test_16x16.tsv
$(B)/measured/write_test_16x16.tsv: $(WT_TOOLS) $(B)/extract/gca_16x16/gca_16x16_rcx.spice $(filter %.spice,$(WT_NETS))
	@mkdir -p $(@D) $(WT)
	@JOBS=$(WT_JOBS) benches/pattern/write_test.sh corners $(WT)/c16 $(B)/extract/gca_16x16/gca_16x16_rcx.spice gca_16x16 \
	  $(B)/extract/wwl_ls/wwl_ls_rcx.spice $(B)/extract/wbl_drv/wbl_drv_rcx.spice > $(WT)/c16.log 2>&1 || { tail -5 $(WT)/c16.log; exit 1; }
	@cp $(WT)/c16/rows.tsv $@
