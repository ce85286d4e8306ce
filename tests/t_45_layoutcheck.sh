#!/usr/bin/env bash
# Layout-intent check: passes on every clean cell of the sign-off set that declares `intent`, covers all
# of them, and catches each planted layout fault (signoff/faults_layout.sh).
cd "$(dirname "$0")/.."
make -s -j"$JOBS" signoff >build/test-logs/t45.make.log 2>&1 || echo "FAIL: make signoff exited non-zero"
make -s layoutcheck >>build/test-logs/t45.make.log 2>&1 || echo "FAIL: make layoutcheck exited non-zero"
r=build/reports/layoutcheck.tsv
[ -f $r ] || { echo "FAIL: $r not written"; exit 0; }
head -1 $r | grep -qx $'cell\tcheck\tresult\tdetail' && echo "PASS: layoutcheck.tsv header" || echo "FAIL: layoutcheck.tsv header"
awk -F'\t' 'NR>1 { n[$1]++; if ($3!="pass") { f[$1]++; why[$1]=why[$1] " " $2 ": " $4 } }
  END { for (c in n) if (f[c]) print "FAIL: layoutcheck " c " -" why[c]; else print "PASS: layoutcheck " c " (" n[c] " checks)" }' $r | sort
# every cell of the set that declares intent has rows; the array cells carry the array checks
miss=""
for c in $(awk -F'\t' 'NR>1{print $1}' build/cellset.tsv); do
  m=build/cells/$c/$c.meta
  [ -f "$m" ] && grep -q intent "$m" && ! grep -q "^$c	" $r && miss="$miss $c"
done
[ -z "$miss" ] && echo "PASS: every cell with intent is checked" || echo "FAIL: cells with intent not in the report:$miss"
for c in $(awk -F'\t' 'NR>1 && $2=="array"{print $1}' build/cellset.tsv); do
  grep -q "^$c	array_grid	pass" $r && echo "PASS: $c array_grid checked" || echo "FAIL: $c - no passing array_grid row"
done
for c in $(awk -F'\t' 'NR>1 && $2=="gcarray"{print $1}' build/cellset.tsv); do
  for k in gc_cells gc_grid gc_dummy_edges gc_dummy_tied gc_taps; do
    grep -q "^$c	$k	pass" $r || echo "FAIL: $c - no passing $k row"
  done
  echo "PASS: $c gain-cell array checks (cells, grid, dummy edges, dummies tied, taps) present and passing"
done
# planted faults: signoff/faults_layout.sh runs inside `make faults` (signoff/faults.sh appends its rows to
# build/reports/faults.tsv); read its rows from there instead of planting everything a second time
make -s faults >build/test-logs/t45.faults.log 2>&1   # non-zero when a fault is missed: judged below
fr=build/reports/faults.tsv
make -q faults || echo "FAIL: $fr is stale (make faults did not rewrite it; see build/test-logs/t45.faults.log)"
rows=$(awk -F'\t' 'NR>1 && ($1=="layout_control_clean" || $2 ~ /layoutcheck/)' $fr 2>/dev/null)
[ -n "$rows" ] || echo "FAIL: no faults_layout.sh rows in $fr"
while IFS=$'\t' read -r f catcher caught detail; do
  [ -n "$f" ] || continue
  [ "$caught" = yes ] && echo "PASS: fault $f caught by $catcher ($detail)" || echo "FAIL: fault $f - not caught by $catcher ($detail)"
done <<<"$rows"
for f in guardring_removed dummy_removed_array dummy_removed_row_end cc_finger_swap; do
  grep -q "^$f	" <<<"$rows" || echo "FAIL: fault $f missing from the faults_layout.sh rows of $fr"
done
