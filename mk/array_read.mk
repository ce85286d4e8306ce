# Read test through the real read path on the extracted array (issue #9 item 7; docs/array_read.md).
# The array under test is gca_16x2 (16 rows: the 16-row bit-line load of the brief; 2 columns: both are edge
# columns, as columns 0 and 15 of gca_16x16), signed off (signoff/cellsets/gcarray.tsv) and extracted here.
AR := $(B)/array_read
$(B)/extract/gca_16x2/gca_16x2_rcx.spice: $(B)/signoff/gca_16x2.row signoff/extract_rc.sh signoff/extract_rc.tcl
	@signoff/extract_rc.sh $(B)/cells/gca_16x2 gca_16x2 $(B)/extract/gca_16x2
#   make array-read        full form: tt ss ff sf fs x 27/85 C at 1.8 V, the four patterns (all-0, all-1, checkerboard,
#                          inverse), every row read right after the write and after the retention hold of the condition
#                          -> build/reports/array_read.tsv (per condition, pattern and phase), array_read_reads.tsv (every bit)
#   make array-read-corners the same conditions and patterns, the corner words only (rows 0 and 15, both columns; ~1/8 of
#                          the full form's time) -> build/reports/array_read_corners.tsv
#   make array-read-short  CI form (tests/t_96_array_read.sh): tt ss ff at 85 C 1.8 V, checkerboard, the corner words
#                          (rows 0 and 15) -> build/reports/array_read_short.tsv
#   make array-read-162    1.62 V at tt ss ff 85 C, checkerboard, every row -> build/reports/array_read_162.tsv
# AR_CORNERS / AR_TEMPS / AR_PATTERNS / AR_VDDS narrow the full form (e.g. AR_TEMPS=85 AR_PATTERNS=cb).
AR_SRC := benches/array_read/ar_run.tcl benches/array_read/ar_chain.tcl benches/array_read/ret_hold.tsv \
  benches/pattern/pattern.tcl benches/read_path/rp_blocks.spice benches/read_path/rp_deck.tcl signoff/cellsets/read_path.tsv
# the reference of a column pair (rp_ref with the read device's W for two columns, signoff/cellsets/array_read.tsv;
# its extraction rule is in mk/rp_layout.mk, after mk/extract.mk defines extract_rule)
AR_EXT := $(foreach c,rp_pre rp_bleq rp_ref rp_ref_pair rp_rep rp_sae rp_iso,$(B)/extract/$(c)/$(c)_rcx.spice)
AR_NETS := $(B)/extract/gca_16x2/gca_16x2_rcx.spice $(B)/rp/net/col_rcx.spice $(B)/rp/net/sa_rcx.spice $(AR_EXT)
AR_ARGS = -net $(B)/extract/gca_16x2/gca_16x2_rcx.spice -cell gca_16x2 -col $(RP)/net/col_rcx.spice -sa $(RP)/net/sa_rcx.spice \
  -extdir $(B)/extract -jobs $(if $(filter 1,$(RP_JOBS)),1,2)
AR_CORNERS ?= tt ss ff sf fs
AR_TEMPS ?= 27 85
AR_VDDS ?= 1.8
AR_PATTERNS ?= cb icb all0 all1
AR_CHAINS = $(foreach c,$(AR_CORNERS),$(foreach t,$(AR_TEMPS),$(foreach v,$(AR_VDDS),$(foreach p,$(AR_PATTERNS),{$(c) $(t) $(v) $(p)}))))
.PHONY: array-read array-read-corners array-read-short array-read-162
array-read: $(B)/reports/array_read.tsv
$(B)/reports/array_read.tsv: $(AR_NETS) $(AR_SRC)
	@tclsh benches/array_read/ar_run.tcl -run $(AR)/full $(AR_ARGS) -chains "$(AR_CHAINS)" \
	  -out $(B)/reports/array_read_reads.tsv -summary $@.tmp && column -t -s$$'\t' $@.tmp && \
	  { awk -F'\t' 'NR>1 && $$NF!="yes" {bad++} END {exit bad>0}' $@.tmp && mv $@.tmp $@ || \
	    { mv $@.tmp $@.failed; echo "array-read: a bit read wrong or a margin under the limit: $@.failed"; exit 1; }; }
array-read-corners: $(B)/reports/array_read_corners.tsv
$(B)/reports/array_read_corners.tsv: $(AR_NETS) $(AR_SRC)
	@tclsh benches/array_read/ar_run.tcl -run $(AR)/corners $(AR_ARGS) -chains "$(AR_CHAINS)" -rows "0 15" \
	  -out $(B)/reports/array_read_corners_reads.tsv -summary $@.tmp && column -t -s$$'\t' $@.tmp && \
	  { awk -F'\t' 'NR>1 && $$NF!="yes" {bad++} END {exit bad>0}' $@.tmp && mv $@.tmp $@ || \
	    { mv $@.tmp $@.failed; echo "array-read-corners: a bit read wrong or a margin under the limit: $@.failed"; exit 1; }; }
array-read-short: $(B)/reports/array_read_short.tsv
$(B)/reports/array_read_short.tsv: $(AR_NETS) $(AR_SRC)
	@tclsh benches/array_read/ar_run.tcl -run $(AR)/short $(AR_ARGS) -chains "{tt 85 1.8 cb} {ss 85 1.8 cb} {ff 85 1.8 cb}" \
	  -rows "0 15" -out $(AR)/short_reads.tsv -summary $@
	@column -t -s$$'\t' $@
array-read-162: $(B)/reports/array_read_162.tsv
$(B)/reports/array_read_162.tsv: $(AR_NETS) $(AR_SRC)
	@tclsh benches/array_read/ar_run.tcl -run $(AR)/v162 $(AR_ARGS) -chains "{tt 85 1.62 cb} {ss 85 1.62 cb} {ff 85 1.62 cb}" \
	  -out $(AR)/v162_reads.tsv -summary $@
	@column -t -s$$'\t' $@
