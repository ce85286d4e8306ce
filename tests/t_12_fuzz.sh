#!/usr/bin/env bash
# Short fixed-seed random-parameter sweep (the long form is `make fuzz`, 50 per family): every random
# legal cell of every generator family is KLayout/Magic DRC clean and LVS-matched.
cd "$(dirname "$0")/.."
N=${FUZZ_SHORT_N:-2}
signoff/fuzz.sh 7 "$N" build/fuzz-test >build/test-logs/fuzz.log 2>&1
r=build/fuzz-test/reports/signoff.tsv
[ -f $r ] || { echo "FAIL: fuzz report not written"; tail -5 build/test-logs/fuzz.log; exit 0; }
awk -F'\t' 'NR>1 { if ($2=="0" && $3=="0" && $4=="match") print "PASS: fuzz " $1; else print "FAIL: fuzz " $1 " - klayout " $2 " magic " $3 " lvs " $4 }' $r
# every family that offers fuzz_params contributes exactly N cells
fams=$(awk -F'\t' 'NR>1{print $2}' build/fuzz-test/cellset.tsv | sort -u | wc -l)
want=$(grep -l 'proc fuzz_params' lib/*.tcl blocks/*.tcl | wc -l)
n=$(awk 'NR>1' $r | wc -l)
[ "$fams" -eq "$want" ] && [ "$n" -eq $((want * N)) ] && echo "PASS: fuzz covered $fams families x $N = $n cells" \
  || echo "FAIL: fuzz covered $fams of $want families, $n cells (want $((want * N)))"
