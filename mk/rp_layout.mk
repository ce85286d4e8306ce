# Read-path block layouts (blocks/rp_*.tcl, docs/read_path_layout.md): sign-off through signoff/cellsets/read_path.tsv
# (make signoff), layout intent through make layoutcheck, faults through make faults (signoff/faults_rp.sh).
#   make rp-extract  -> build/extract/rp_*/rp_*_rcx.spice (Magic C + R extraction, signoff/extract_rc.sh)
#   make rp-ext-bench -> the read-path bench with the EXTRACTED blocks (benches/read_path/rp_ext.tcl) beside the same
#                        bench with the schematic blocks, both on the extracted column and sense amplifier, tt ss ff sf fs
#                        x 27/85 C x 1.62/1.8/1.98 V x the two stored states: build/reports/read_path_ext.tsv (every run),
#                        build/measured/read_path_ext.tsv (rows read_cycle and read_margin, extracted blocks, held by
#                        signoff/spec_check.tcl; the schematic-block figure in column `schematic`)
RP_CELLS := rp_pre rp_bleq rp_ref rp_rep rp_sae rp_iso
.PHONY: rp-extract rp-ext-bench
rp-extract: $(foreach c,$(RP_CELLS),$(B)/extract/$(c)/$(c)_rcx.spice)
$(foreach c,$(RP_CELLS),$(eval $(call extract_rule,$(c))))
# the array read test's reference of a column pair (signoff/cellsets/array_read.tsv, benches/array_read/ar_chain.tcl)
$(eval $(call extract_rule,rp_ref_pair))
ALL_EXTRA += rp-extract
rp-ext-bench: $(B)/reports/read_path_ext.tsv
$(B)/reports/read_path_ext.tsv $(B)/measured/read_path_ext.tsv &: $(foreach c,$(RP_CELLS),$(B)/extract/$(c)/$(c)_rcx.spice) $(RP)/net/col_rcx.spice $(RP)/net/sa_rcx.spice \
    benches/read_path/rp_ext.tcl $(RP_SRC)
	@tclsh benches/read_path/rp_ext.tcl -run $(RP)/ext_bench -extdir $(B)/extract -colrcx $(RP)/net/col_rcx.spice \
	  -sarcx $(RP)/net/sa_rcx.spice -corners "tt ss ff sf fs" -temps "27 85" -vdds "1.62 1.8 1.98" -jobs $(RP_JOBS) \
	  -out $(B)/reports/read_path_ext.tsv -measured $(B)/measured/read_path_ext.tsv
# the extracted-block rows are the ones held (issue #9: rows on the extracted netlist, schematic beside)
SPEC_MEASURED += $(B)/measured/read_path_ext.tsv
ALL_EXTRA += $(B)/measured/read_path_ext.tsv
# CACE datasheets of the read path (not part of make / make test: CACE runs are long; needs `make setup` for the
# pinned cace, PDK_ROOT set): benches/read_path/cace/{rp_precharge,rp_sense}.yaml, limits = the project's rows
# (benches/read_path/cace/limits.py, checked first and by tests/t_95_rp_datasheet.sh), then CACE on the extracted
# read bench (every block extracted) -> docs/rp_precharge_datasheet.md, docs/rp_sense_datasheet.md, docs/*_cace/.
# The sense amplifier's own datasheet is make datasheet-sa (docs/sa_datasheet.md). CACE_JOBS ngspice at a time.
RP_DS := rp_precharge rp_sense
RP_DS_TABLES := spec/spec.tsv $(sort $(wildcard spec/derived/*.tsv))
.PHONY: datasheet-read-path $(addprefix datasheet-,$(RP_DS))
datasheet-read-path: $(addprefix datasheet-,$(RP_DS))
$(addprefix datasheet-,$(RP_DS)): datasheet-%: $(foreach c,$(RP_CELLS),$(B)/extract/$(c)/$(c)_rcx.spice) $(RP)/net/col_rcx.spice $(RP)/net/sa_rcx.spice
	@python3 benches/read_path/cace/limits.py benches/read_path/cace/$*.yaml $(RP_DS_TABLES) >/dev/null \
	  || { python3 benches/read_path/cace/limits.py benches/read_path/cace/$*.yaml $(RP_DS_TABLES); exit 1; }
	@benches/read_path/cace/run_cace.sh $* docs rcx
