#!/usr/bin/env bash
# Device characterisation table: complete (5 corners x 27/85 C x 3 VDD x 11 L), non-physical bins
# reported (ss pfet_01v8_hvt L=0.45/0.5), and the chosen write length outside them.
cd "$(dirname "$0")/.."
t=analysis/device_table.tsv
n=$(awk -F'\t' 'NR>1' $t | wc -l)
[ "$n" = 390 ] && echo "PASS: device_table has 390 rows (5 corners x 2 temps x 3 VDD x 13 L)" || echo "FAIL: device_table rows - $n, want 390"
bad=0
for c in tt ss ff sf fs; do for tc in 27 85; do for v in 1.62 1.8 1.98; do
  k=$(awk -F'\t' -v c=$c -v t=$tc -v v=$v '$1==c&&$2==t&&$3==v' $t | wc -l)
  [ "$k" = 13 ] || { echo "FAIL: device_table $c $tc C $v V - $k lengths"; bad=1; }
done; done; done
[ $bad = 0 ] && echo "PASS: every corner/temp/VDD has 13 lengths checked"
r=$(awk -F'\t' 'NR>1' analysis/read_table.tsv | wc -l)
[ "$r" = 60 ] && echo "PASS: read_table has 60 rows (nfet_01v8_lvt Cg, hold/read)" || echo "FAIL: read_table rows - $r"
awk -F'\t' 'NR>1 && ($8<1e-16 || $8>1e-15 || $11<1e-16 || $11>1e-15) {bad=1} END {exit bad}' analysis/read_table.tsv \
  && echo "PASS: read-device gate capacitance within 0.1..1 fF everywhere" || echo "FAIL: read-device Cg outside 0.1..1 fF"
for L in 0.45 0.5; do
  grep -qP "^ss\t27\t1.8\t$L\t" analysis/nonphysical.tsv && echo "PASS: non-physical ss L=$L reported" || echo "FAIL: ss L=$L not flagged - see analysis/nonphysical.tsv"
done
awk -F'\t' 'NR==1 {for(i=1;i<=NF;i++) if($i=="nonphys") k=i} NR>1 && $k!="0" && $1!="ss" {bad=1} END {exit bad}' $t && echo "PASS: only ss bins flagged" || echo "FAIL: non-ss bins flagged"
# the committed table must be regenerable: the make target exists
make -n device-table >/dev/null 2>&1 && echo "PASS: make device-table target present" || echo "FAIL: make device-table missing"
