#!/usr/bin/env bash
# Every cell of the sign-off set: KLayout DRC 0, Magic drc(full) 0, LVS match. Also: the report lists
# every cell of the set, and no GDS/extraction output is tracked by git.
cd "$(dirname "$0")/.."
make -s -j"$JOBS" signoff >build/test-logs/signoff.make.log 2>&1 || echo "FAIL: make signoff exited non-zero"
r=build/reports/signoff.tsv
[ -f $r ] || { echo "FAIL: $r not written"; exit 0; }
head -1 $r | grep -qx $'cell\tklayout_drc\tmagic_drc\tlvs\tarea_um2' && echo "PASS: signoff.tsv header" || echo "FAIL: signoff.tsv header"
awk -F'\t' 'NR>1 { if ($2=="0" && $3=="0" && $4=="match" && $5>0) print "PASS: " $1 " drc 0/0 lvs match"; else print "FAIL: " $1 " - klayout " $2 " magic " $3 " lvs " $4 }' $r
want=$(awk -F'\t' 'NR>1' build/cellset.tsv | wc -l); got=$(awk 'NR>1' $r | wc -l)
[ "$want" = "$got" ] && echo "PASS: report lists all $want cells" || echo "FAIL: report has $got rows, set has $want"
bad=$(git ls-files | grep -Ei '\.(gds|ext|raw|lyrdb)$|^build/' | head -3)
[ -z "$bad" ] && echo "PASS: no build products tracked" || echo "FAIL: tracked build products: $bad"
