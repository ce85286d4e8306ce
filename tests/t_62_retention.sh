#!/usr/bin/env bash
# Retention benches, short form (make retention-short): tt ss ff x 27/85 C x VDD 1.62/1.98 x seeds 1..5 on the
# extracted (rcx) and schematic (sch) column netlists. Each retention/availability row of the rcx netlist is
# held against spec/spec.tsv through signoff/spec_check.tcl; the report must carry both netlists' figures;
# censored figures print as ">2000", never 2000; the planted fault (write L cut to 0.15 in the rcx netlist)
# must fail a retention row. The short form holds tt/ss/ff; the full set (`make retention`, docs/retention.md)
# adds sf/fs and 40 seeds, and its figures (fs 85 C fails at write L 0.18) are reported there, not here.
cd "$(dirname "$0")/.."
w=build/test-logs/t62; mkdir -p $w
rm -f build/measured/retention_short.tsv build/reports/faults_retention.tsv
make -s retention-short > $w/make.log 2>&1 && echo "PASS: make retention-short" || { echo "FAIL: make retention-short - $(grep -m1 -iE 'error|run.sh' $w/make.log)"; exit 0; }
m=build/measured/retention_short.tsv
# the hand rows come with the size_write report (mk/analysis.mk); build them here so the test stands alone
make -s build/reports/size_write.txt > $w/size_write.log 2>&1 || echo "FAIL: make size_write report - see $w/size_write.log"
tclsh signoff/spec_check.tcl -spec spec/spec.tsv -out $w/spec.tsv build/measured/size_write.tsv $m > $w/spec.log 2>&1
# one line per measured row: the figure, the schematic and hand figures beside it, the limit and the verdict
n=0
while IFS=$'\t' read -r p c t meas unit src sch hand diff rep; do
  [ "$p" = parameter ] && continue
  n=$((n+1))
  v=$(awk -F'\t' -v p="$p" -v c="$c" -v t="$t" '$1==p && $2==c && $3==t {print $5 "\t" $8}' $w/spec.tsv)
  lim=${v%%$'\t'*}; res=${v##*$'\t'}
  if [ "$res" = pass ]; then echo "PASS: $p $c $t C: rcx $meas $unit (sch $sch, hand $hand) meets $lim"
  else echo "FAIL: $p $c $t C: rcx $meas $unit (sch $sch, hand $hand) - limit $lim, spec check '${res:-no row}'"; fi
done < $m
[ $n -eq 18 ] && echo "PASS: 18 rows (3 corners x 2 temps x retention_voltage/retention_read/availability)" || echo "FAIL: $n measured rows, want 18"
awk -F'\t' 'NR>1 && ($7=="-" || $7=="") {bad=1} END {exit bad}' $m && echo "PASS: every row carries the schematic figure beside the extracted one" || echo "FAIL: schematic figure missing"
grep -q 'rcx volt' build/retention/short/report.md && grep -q 'sch volt' build/retention/short/report.md \
  && echo "PASS: report has rcx and sch figures" || echo "FAIL: report lacks rcx or sch columns"
# censored figures: never the bare window length
awk -F'\t' 'NR>1 && ($4=="2000" || $4=="2000.0" || $7=="2000" || $7=="2000.0") {bad=1} END {exit bad}' $m \
  && echo "PASS: censored figures print as >2000 ($(grep -c $'\t>2000\t' $m) rows)" || echo "FAIL: a censored figure printed as 2000"
awk -F'\t' '$1 ~ /^retention/ && $6 ~ /^2000(\.0)?$/ {bad=1} END {exit bad}' $w/spec.tsv \
  && echo "PASS: spec report prints no censored retention as 2000" || echo "FAIL: spec report shows 2000"
# planted fault
f=build/reports/faults_retention.tsv
head -1 $f 2>/dev/null | grep -qx $'fault\texpected_catcher\tcaught' && echo "PASS: faults_retention.tsv header" || echo "FAIL: faults_retention.tsv header"
fig=$(awk -F'\t' '$1=="retention_voltage" && $2!="corner" {print $2 " " $3 "C " $4}' build/retention/short/fault_measured.tsv | sort -t' ' -k3 -g | head -1)
grep -qP '^write_L_min_rcx\t.*\tyes$' $f && echo "PASS: planted fault write L 0.15 fails the retention row (worst: $fig us)" \
  || echo "FAIL: planted fault write L 0.15 not caught (worst: $fig us)"
# medians with censored seeds (tests/cases/retention/median_censored.out: seed 1 fails at 674.5 us, seed 2 never):
# the median is only bounded below and prints as ">1337.2"; planted: the plain mean of the two middle values
# (the figure this report once printed as a 99-digit number)
mc=tests/cases/retention/median_censored.out
med() { tclsh "$1" -hold 2000 -summary $w/med.tsv $mc >/dev/null 2>&1 && awk -F'\t' 'NR==2 {print $7}' $w/med.tsv; }
got=$(med benches/retention/collect.tcl)
[ "$got" = ">1337.2" ] && echo "PASS: a median over a censored seed prints as a bound ($got us)" || echo "FAIL: censored median printed as '$got', want >1337.2"
sed 's/if {\$hi < \$::INF} { return \[fmt \[expr {(\$lo + \$hi)\/2.0}\]\] }/return [fmt [expr {($lo + $hi)\/2.0}]]/' benches/retention/collect.tcl > $w/collect_planted.tcl
bad=$(med $w/collect_planted.tcl)
[ -n "$bad" ] && [ "$bad" != ">1337.2" ] && echo "PASS: the check catches the planted plain-mean median ('${bad:0:20}...')" || echo "FAIL: planted median not caught ('$bad')"
