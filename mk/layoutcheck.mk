# Layout-intent check (signoff/layoutcheck.tcl) over every generated cell of the sign-off set whose .meta
# declares `intent`; runs after `make signoff`. Report: build/reports/layoutcheck.tsv.
.PHONY: layoutcheck
layoutcheck: $(B)/reports/layoutcheck.tsv
$(B)/reports/layoutcheck.tsv: $(B)/reports/signoff.tsv signoff/layoutcheck.tcl signoff/layoutcheck.sh lib/extread.tcl
	@signoff/layoutcheck.sh $@ $(B)/layoutcheck $(addprefix $(B)/cells/,$(CELLS))
ALL_EXTRA += $(B)/reports/layoutcheck.tsv
