#!/usr/bin/env bash
# Planted faults (make faults): every fault in faults.tsv caught by its expected catcher; the set includes
# at least the four of Release 1a (spacing cut, short, open, mis-sized device).
cd "$(dirname "$0")/.."
make -s faults >build/test-logs/faults.make.log 2>&1
r=build/reports/faults.tsv
[ -f $r ] || { echo "FAIL: $r not written"; exit 0; }
awk -F'\t' 'NR>1 { if ($3=="yes") print "PASS: fault " $1 " caught by " $2 " (" $4 ")"; else print "FAIL: fault " $1 " missed by " $2 " (" $4 ")" }' $r
for f in spacing_cut_m1 short_S_D open_S_rail missized_W gc_control_clean gc_sn_short_wbl gc_dummy_row_removed gc_wbl_open rp_control_clean rp_ref_sn_short rp_iso_finger_removed rp_circuit_control rp_sae_short; do
  grep -q "^$f	" $r || echo "FAIL: fault $f absent from $r"
done
