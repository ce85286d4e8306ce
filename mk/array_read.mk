# Read test through the real read path on the extracted array (issue #9 item 7; docs/array_read.md).
# The array under test is gca_16x2 (16 rows: the 16-row bit-line load of the brief; 2 columns: both are edge
# columns, as columns 0 and 15 of gca_16x16), signed off (signoff/cellsets/gcarray.tsv) and extracted here.
AR := $(B)/array_read
$(B)/extract/gca_16x2/gca_16x2_rcx.spice: $(B)/signoff/gca_16x2.row signoff/extract_rc.sh signoff/extract_rc.tcl
	@signoff/extract_rc.sh $(B)/cells/gca_16x2 gca_16x2 $(B)/extract/gca_16x2
