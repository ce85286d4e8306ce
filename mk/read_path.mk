# Read path (issue #9 items 1-3, 5; docs/read_path.md): NMOS precharge, reference generator (4 equalizers + a
# reference cell), replica column timing sense enable, the signed-off sense amplifier (sa_strongarm), on the
# 16-row column (extracted: rcx; schematic: sch). Two read cycles per run; the second is evaluated.
#   make read-path        full form: rcx and sch, tt ss ff sf fs x 27/85 C x 1.62/1.8/1.98 V, 2 stored states
#                         -> build/measured/read_path.tsv (read_cycle rcx, read_cycle_sch), build/reports/read_path.tsv
#                            (per condition), build/reports/read_path_runs.tsv (every run)
#   make read-path-short  CI form: rcx, tt ss ff at 85 C 1.62 V, the two stored states of the full form (a weak '0' over a
#                         '0' background, a '1' over fresh '1's) -> build/measured/read_path_short.tsv
#   make read-path-mc     reference spread with 1/2/4 equalizers (schematic blocks) and the extracted blocks (4x),
#                         N = RP_MC_N fixed seeds from 1, tt ss ff sf fs (27 C, 1.8 V; rcx column), sampled at
#                         RP_MC_TS ns after the word line -> build/reports/read_path_mc.tsv
RP := $(B)/rp
RP_SA := sa_strongarm
RP_JOBS ?= $(or $(JOBS),2)
RP_MC_N ?= 40
RP_SRC := benches/read_path/rp_blocks.spice benches/read_path/rp_deck.tcl benches/read_path/rp_run.tcl benches/read_path/rp_jobs.tcl
RP_STATES := {0 0.9 0.8} {1 vdd vdd+0.25}
RP_NETS := $(RP)/net/col_sch.spice $(RP)/net/col_rcx.spice $(RP)/net/sa_sch.spice $(RP)/net/sa_rcx.spice
RP_NETARGS = -colsch $(RP)/net/col_sch.spice -colrcx $(RP)/net/col_rcx.spice -sasch $(RP)/net/sa_sch.spice -sarcx $(RP)/net/sa_rcx.spice
.PHONY: read-path read-path-short read-path-mc
# the column as flat subckt with its 16 storage nodes as ports (benches/retention/prep_netlist.tcl)
$(RP)/net/col_sch.spice: $(B)/work/gca_col16/gca_col16_sch.spice benches/retention/prep_netlist.tcl
	@mkdir -p $(@D) && tclsh benches/retention/prep_netlist.tcl $< $@ -rows "0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15" >/dev/null
$(RP)/net/col_rcx.spice: $(B)/extract/gca_col16/gca_col16_rcx.spice benches/retention/prep_netlist.tcl
	@mkdir -p $(@D) && tclsh benches/retention/prep_netlist.tcl $< $@ -rows "0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15" >/dev/null
# the sense amplifier: extracted C only (fingers merged, as the SA benches) and schematic (analysis/sa_netlist.tcl)
$(RP)/net/sa_rcx.spice: $(B)/extract/$(RP_SA)/$(RP_SA)_rcx.spice analysis/sa_netlist.tcl
	@mkdir -p $(@D) && tclsh analysis/sa_netlist.tcl -in $< -resext $(B)/extract/$(RP_SA)/$(RP_SA).res.ext -cell $(RP_SA) \
	  -out $@ -fingers $(@:.spice=.fingers) -rth 1e12 -merge 1 >/dev/null
$(RP)/net/sa_sch.spice: $(B)/signoff/$(RP_SA).row analysis/sa_netlist.tcl
	@mkdir -p $(@D) && tclsh analysis/sa_netlist.tcl -in $(B)/work/$(RP_SA)/$(RP_SA)_sch.spice -cell $(RP_SA) \
	  -out $@ -fingers $(@:.spice=.fingers) -rth 1e12 -merge 1 >/dev/null
read-path: $(B)/measured/read_path.tsv
$(B)/measured/read_path.tsv $(B)/reports/read_path.tsv &: $(RP_NETS) $(RP_SRC)
	@mkdir -p $(B)/measured $(B)/reports
	@tclsh benches/read_path/rp_run.tcl -run $(RP)/full -views "rcx sch" -corners "tt ss ff sf fs" -temps "27 85" \
	  -vdds "1.62 1.8 1.98" $(RP_NETARGS) -states "$(RP_STATES)" -jobs $(RP_JOBS) -out $(B)/reports/read_path_runs.tsv \
	  -summary $(B)/reports/read_path.tsv -measured $(B)/measured/read_path.tsv
read-path-short: $(B)/measured/read_path_short.tsv
$(B)/measured/read_path_short.tsv: $(RP)/net/col_rcx.spice $(RP)/net/sa_rcx.spice $(RP_SRC)
	@mkdir -p $(@D)
	@tclsh benches/read_path/rp_run.tcl -run $(RP)/short -views rcx -corners "tt ss ff" -temps 85 -vdds 1.62 \
	  -colrcx $(RP)/net/col_rcx.spice -sarcx $(RP)/net/sa_rcx.spice \
	  -states "$(RP_STATES)" -jobs $(RP_JOBS) -measured $@
read-path-mc: $(B)/reports/read_path_mc.tsv
RP_MC_TS ?= 0.8 1.0 1.25 1.5 2.0
$(B)/reports/read_path_mc.tsv: $(RP)/net/col_rcx.spice $(RP)/net/sa_rcx.spice benches/read_path/rp_mc.tcl benches/read_path/rp_mc_sum.tcl $(RP_SRC) \
    $(foreach c,rp_pre rp_ref rp_iso,$(B)/extract/$(c)/$(c)_rcx.spice)
	@mkdir -p $(@D)
	@for c in tt ss ff sf fs; do tclsh benches/read_path/rp_mc.tcl -col $(RP)/net/col_rcx.spice -sa $(RP)/net/sa_rcx.spice \
	  -out $(RP)/mc -corner $$c -n $(RP_MC_N) -ext $(B)/extract -ts "$(RP_MC_TS)" || exit 1; done
	@tclsh benches/read_path/rp_mc_sum.tcl $(RP)/mc/mc_tt.tsv $(RP)/mc/mc_ss.tsv $(RP)/mc/mc_ff.tsv $(RP)/mc/mc_sf.tsv $(RP)/mc/mc_fs.tsv > $@.tmp && mv $@.tmp $@
# The full form is part of `make` (ALL_EXTRA); its read_cycle / read_margin rows (schematic blocks on the extracted
# column) are a report: the rows held by the specification check are the extracted-block ones of mk/rp_layout.mk
# (build/measured/read_path_ext.tsv, make rp-ext-bench).
ALL_EXTRA += $(B)/measured/read_path.tsv
# read margin over time since the write (worst retention cell, fs 85 C, VDD 1.62 and 1.98 V), and the cold read
#   make read-path-time   -> build/reports/read_path_time.tsv (margin per time), read_path_time_cross.tsv (the
#                            crossing with the sense amplifier's 3-sigma offset), build/reports/read_path_time.png (copied to docs/)
#   make read-path-cold   -> build/reports/read_path_cold.tsv (-40 C, tt ss ff sf fs, 1.62 / 1.98 V, rcx)
.PHONY: read-path-time read-path-cold
# the worst retention cell: by default the worst extracted seed of fs 85 C in docs/retention_seeds.tsv (the cell of the
# Release 2 figure); RP_TIME_SEED=k overrides it
RP_TIME_SEED ?=
# the plot's time axis (us): the '0' fails near 100 us, the window runs to 500 us
RP_TIME_XMAX ?= 200
read-path-time: $(B)/reports/read_path_time.tsv
$(B)/reports/read_path_time.tsv: $(B)/extract/gca_col16/gca_col16_rcx.spice $(RP)/net/col_rcx.spice $(RP)/net/sa_rcx.spice \
    $(foreach c,rp_pre rp_bleq rp_ref rp_rep rp_sae rp_iso,$(B)/extract/$(c)/$(c)_rcx.spice) docs/retention_seeds.tsv \
    benches/read_path/rp_margin_time.sh benches/read_path/rp_time_png.tcl benches/read_path/rp_ext.tcl $(RP_SRC)
	@mkdir -p $(@D)
	@$(if $(RP_TIME_SEED),SEED=$(RP_TIME_SEED)) JOBS=$(RP_JOBS) EXTDIR=$(B)/extract benches/read_path/rp_margin_time.sh $(RP)/time \
	  $(B)/extract/gca_col16/gca_col16_rcx.spice $(RP)/net/col_rcx.spice $(RP)/net/sa_rcx.spice
	@cp $(RP)/time/crossing.tsv $(B)/reports/read_path_time_cross.tsv
	@tclsh benches/read_path/rp_time_png.tcl $(RP)/time/margin.tsv 15.1 \
	  $$(awk -F'\t' '$$2=="a0" && $$3 !~ />/ {print $$3}' $(RP)/time/retention.tsv | sort -g | head -1) $(B)/reports/read_path_time.png $(RP_TIME_XMAX)
	@cp $(RP)/time/retention.tsv $(B)/reports/read_path_time_retention.tsv
	@cp $(RP)/time/margin.tsv $@
read-path-cold: $(B)/reports/read_path_cold.tsv
$(B)/reports/read_path_cold.tsv: $(RP_NETS) $(RP_SRC)
	@mkdir -p $(@D)
	@tclsh benches/read_path/rp_run.tcl -run $(RP)/cold -views rcx -corners "tt ss ff sf fs" -temps -40 \
	  -vdds "1.62 1.98" $(RP_NETARGS) -states "$(RP_STATES)" -jobs $(RP_JOBS) -out $@ -summary $(B)/reports/read_path_cold_sum.tsv
# the planted fault of the read path (signoff/faults_read_path.sh, run by make faults) needs the bench netlists
$(B)/reports/faults.tsv: $(RP)/net/col_rcx.spice $(RP)/net/sa_rcx.spice $(RP_SRC)
