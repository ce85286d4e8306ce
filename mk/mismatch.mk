# Mismatch Monte Carlo on generated pairs (issue #4 step 6; docs/mismatch.md).
#   make mismatch   N=200 fixed seed on pair_mm_plain / pair_mm_id / pair_mm_cc (signed off by the main
#                   flow: their extraction is the input) -> build/reports/mismatch.tsv and
#                   build/reports/mismatch_sensitivity.tsv (0.5x / 1x / 2x and gradient-only, edge-only)
MISMATCH_N ?= 200
MISMATCH_SEED ?= 1
MM_CELLS := pair_mm_plain pair_mm_id pair_mm_cc
.PHONY: mismatch
ALL_EXTRA += $(B)/reports/mismatch.tsv
mismatch: $(B)/reports/mismatch.tsv

$(B)/reports/mismatch.tsv: $(MM_CELLS:%=$(B)/signoff/%.row) analysis/mismatch_mc.tcl lib/extread.tcl analysis/mismatch_all.sh \
		benches/mismatch/offset_bench.sch benches/mismatch/dut_pair.sym benches/mismatch/offset_mc.ctl
	@analysis/mismatch_all.sh $(B) $(MISMATCH_N) $(MISMATCH_SEED)
$(B)/reports/mismatch_sensitivity.tsv: $(B)/reports/mismatch.tsv
