#!/usr/bin/env bash
# Read-path block layouts (blocks/rp_*.tcl, docs/read_path_layout.md): every cell of
# signoff/cellsets/read_path.tsv is signed off (DRC 0/0, LVS match) and passes its layout intent (guard ring,
# row-end dummies, the matched rows' centroids), and the read-path planted faults are caught. Reads the reports
# that `make signoff`, `make layoutcheck` and `make faults` write (tests t_10, t_18, t_45 run them first; the
# make calls below are no-ops when those are up to date).
cd "$(dirname "$0")/.."
make -s -j"$JOBS" signoff >build/test-logs/t94.make.log 2>&1 || echo "FAIL: make signoff exited non-zero"
make -s layoutcheck >>build/test-logs/t94.make.log 2>&1 || echo "FAIL: make layoutcheck exited non-zero"
make -s faults >>build/test-logs/t94.make.log 2>&1   # non-zero when a fault is missed: judged below
s=build/reports/signoff.tsv; l=build/reports/layoutcheck.tsv; f=build/reports/faults.tsv
cells=$(awk -F'\t' 'NR>1 && $1 !~ /^#/ {print $1}' signoff/cellsets/read_path.tsv)
[ -n "$cells" ] || echo "FAIL: no cells in signoff/cellsets/read_path.tsv"
for c in $cells; do
  awk -F'\t' -v c=$c '$1==c && $2=="0" && $3=="0" && $4=="match" {ok=1} END {exit !ok}' $s \
    && echo "PASS: $c DRC 0/0 LVS match" || echo "FAIL: $c - $(grep "^$c	" $s)"
  for k in ring_present ring_closed ring_contacted ring_metal1; do
    grep -q "^$c	$k	pass" $l || echo "FAIL: $c - no passing $k row"
  done
  echo "PASS: $c guard ring rows present"
done
for c in rp_pre rp_bleq rp_sae rp_iso; do
  grep -q "^$c	dummies_row_ends	pass" $l && echo "PASS: $c dummies at every row end" || echo "FAIL: $c - no passing dummies_row_ends row"
done
grep -q "^rp_bleq	centroid	pass" $l && echo "PASS: rp_bleq common centroid" || echo "FAIL: rp_bleq - no passing centroid row"
for c in rp_iso; do grep -q "^$c	centroid_rows	pass" $l && echo "PASS: $c per-row common centroid" || echo "FAIL: $c - no passing centroid_rows row"; done
for k in rp_control_clean rp_ref_sn_short rp_iso_finger_removed; do
  awk -F'\t' -v k=$k '$1==k && $3=="yes" {ok=1} END {exit !ok}' $f && echo "PASS: fault $k caught" \
    || echo "FAIL: fault $k - $(grep "^$k	" $f || echo absent)"
done
# one parameter set (layout = schematic): every cellset row equals its generator's defaults, and the bench deck
# (rp_deck.tcl) fills rp_blocks.spice from those rows; planted: a row off its generator's default is caught
tclsh signoff/rp_oneset.tcl
mkdir -p build/test-logs; t=build/test-logs/t94_oneset_fault.tsv
sed -E 's/ref_lr [0-9.]+/ref_lr 0.66/' signoff/cellsets/read_path.tsv > $t
o=$(tclsh signoff/rp_oneset.tcl $t); echo "$o" | grep -q "FAIL: rp one parameter set - rp_ref: ref_lr" \
  && echo "PASS: planted fault: a cellset row off its generator default (rp_ref ref_lr 0.66) is caught" \
  || echo "FAIL: planted fault rp_ref ref_lr 0.66 not caught by signoff/rp_oneset.tcl"
# the bench deck refuses a row whose parameter the netlist draws fixed at another value (planted: rp_pre l 0.2)
sed 's/^rp_pre\trp_pre\tw 4 l 0.15$/rp_pre\trp_pre\tw 4 l 0.2/' signoff/cellsets/read_path.tsv > build/test-logs/t94_deck_fault.tsv
rm -f build/test-logs/t94_deck.spice
out=$(tclsh benches/read_path/rp_deck.tcl -view rcx -corner tt -col signoff/cellsets/read_path.tsv -sa signoff/cellsets/read_path.tsv \
  -out build/test-logs/t94_deck.spice -cellset build/test-logs/t94_deck_fault.tsv 2>&1); rc=$?
[ $rc -ne 0 ] && echo "$out" | grep -q "rp_pre: l=0.2" && [ ! -e build/test-logs/t94_deck.spice ] && [ ! -e build/test-logs/t94_deck.spice.tmp ] \
  && echo "PASS: rp_deck refuses a cellset row off the netlist's fixed value ($out)" || echo "FAIL: rp_deck with rp_pre l 0.2 - rc $rc: $out"
