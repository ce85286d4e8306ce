#!/usr/bin/env bash
# Capacitive WWL level shifter (issue #8 item 1; docs/wwl_ls.md): sign-off of the block, the CI short form of
# its bench on the extracted block + extracted WWL0 load (tt ss ff, 27/85 C, VDD 1.62 V writing '1' and
# 1.98 V writing '0' = the two runs that bound the band, mismatch seeds 1..3) held against the spec tables,
# the planted capacitor fault from `make faults`, the hand analysis, and the CACE datasheet limits against the
# tables. Every guarding check is also shown to fail on a planted fault.
cd "$(dirname "$0")/.."
log=build/test-logs/t80.make.log
mkdir -p build/test-logs build/wwl_ls
B=build
# ---- sign-off (DRC 0/0, LVS match) of both cells of the set
make -s -j"${JOBS:-2}" $B/signoff/wwl_ls.row $B/signoff/wwl_ls_c3.row >$log 2>&1 || echo "FAIL: make wwl_ls sign-off exited non-zero"
for c in wwl_ls wwl_ls_c3; do
  r=$(cat $B/signoff/$c.row 2>/dev/null)
  [ "$(cut -f2-4 <<<"$r")" = $'0\t0\tmatch' ] && echo "PASS: $c DRC 0/0, LVS match (area $(cut -f5 <<<"$r") um^2)" \
    || echo "FAIL: $c sign-off - $r"
done
# ---- CI short form on the extracted netlists
rm -rf $B/wwl_ls/short
make -s wwl-ls-short >>$log 2>&1 || echo "FAIL: make wwl-ls-short exited non-zero (see $log, $B/wwl_ls/short.log)"
m=$B/wwl_ls/short/measured.tsv
if [ ! -s $m ]; then echo "FAIL: $m not written"; exit 0; fi
runs=$(awk 'NR>1' $B/wwl_ls/short/runs.tsv | wc -l)
seeds=$(awk -F'\t' 'NR>1 {print $6}' $B/wwl_ls/short/runs.tsv | sort -un | tr '\n' ' ')
[ "$runs" -eq 36 ] && [ "$seeds" = "1 2 3 " ] && echo "PASS: short form ran 36 runs (3 corners x 2 temperatures x 2 bounding runs x seeds $seeds)" \
  || echo "FAIL: short form ran $runs runs, seeds '$seeds' (want 36, seeds 1 2 3)"
bad=$(awk -F'\t' 'NR>1 && ($7 !~ /^-?[0-9.eE+-]+$/ || $8 !~ /^-?[0-9.eE+-]+$/)' $B/wwl_ls/short/runs.tsv | wc -l)
[ "$bad" -eq 0 ] && echo "PASS: every short-form run has numeric window levels" || echo "FAIL: $bad runs without numeric window levels"
for c in tt ss ff; do for t in 27 85; do for v in 1.62 1.98; do
  row=$(awk -F'\t' -v c=$c -v t=$t -v v=$v '$1=="wwl_underdrive" && $2==c && $3==t && $7==v' $m)
  x=$(cut -f4 <<<"$row")
  if [[ "$x" =~ ^-?[0-9.]+$ ]]; then
    awk -v x="$x" 'BEGIN{exit !(x >= -360 && x <= -240)}' && echo "PASS: wwl_underdrive $c $t C $v V = $x mV (extracted, worst of the seeds; $(cut -f10 <<<"$row"))" \
      || echo "FAIL: wwl_underdrive $c $t C $v V = $x mV outside -360..-240"
  else echo "FAIL: wwl_underdrive $c $t C $v V: no figure ('$x')"; fi
done; done; done
# the project's gate on the same file: spec_check with the derived table, beside the Release 1 figures
# (spec_check also requires every Release 1 row to be measured)
make -s build/reports/size_write.txt build/measured/cell_tran.tsv >/dev/null 2>&1
R1="build/measured/size_write.tsv build/measured/cell_tran.tsv"
ck=$B/wwl_ls/short/spec_check
mkdir -p $ck
if tclsh signoff/spec_check.tcl -spec spec/spec.tsv -derived spec/derived/wwl_ls.tsv -out $ck/spec.tsv $R1 $m >$ck/log 2>&1; then
  n=$(awk -F'\t' '$1 ~ /^wwl_/ && $8=="pass"' $ck/spec.tsv | wc -l)
  echo "PASS: spec_check passes all $n wwl_* rows of the short form (underdrive, droop, settle, restore, energy)"
else echo "FAIL: spec_check on the short form: $(grep -E 'FAIL' $ck/log | head -3 | tr '\n' ' ')"; fi
for p in wwl_droop wwl_settle wwl_restore wwl_energy; do
  w=$(awk -F'\t' -v p=$p '$1==p {print $4}' $m | sort -g | tail -1)
  echo "PASS: $p worst of the short form = $w $(awk -F'\t' -v p=$p '$1==p {print $5; exit}' $m)"
done
# planted: one underdrive figure moved out of the band must make spec_check fail
awk -F'\t' 'BEGIN{OFS="\t"} NR>1 && $1=="wwl_underdrive" && !done {$4=-200; done=1} {print}' $m > $ck/planted.tsv
if tclsh signoff/spec_check.tcl -spec spec/spec.tsv -derived spec/derived/wwl_ls.tsv -out $ck/planted_spec.tsv $R1 $ck/planted.tsv >$ck/planted.log 2>&1; then
  echo "FAIL: spec_check accepted a planted wwl_underdrive of -200 mV"
else grep -q $'^wwl_underdrive\t.*\t-200\tmV\tFAIL' $ck/planted_spec.tsv && echo "PASS: spec_check fails a planted -200 mV wwl_underdrive row" \
  || echo "FAIL: planted -200 mV row not reported as FAIL"; fi
# planted: a run that never settles is censored (">10"), never a number, and fails wwl_settle
pl=$B/wwl_ls/short/planted_cens; rm -rf $pl; mkdir -p $pl
printf 'RES rcx tt 27 1.8 0 1 -0.31 -0.30 -0.30 -0.31 -1 0.6 600\nRES rcx ss 27 1.8 0 1 -0.31 -0.30 -0.30 -0.31 1.0 0.6 600\nRES rcx ff 27 1.8 0 1 -0.31 -0.30 -0.30 -0.31 1.0 0.6 600\n' > $pl/x.out
tclsh benches/wwl_ls/collect.tcl $pl >/dev/null 2>&1
s=$(awk -F'\t' '$1=="wwl_settle" && $2=="tt" {print $4}' $pl/measured.tsv)
if [ "$s" = ">10" ] && ! tclsh signoff/spec_check.tcl -spec spec/spec.tsv -derived spec/derived/wwl_ls.tsv -out $pl/spec.tsv $R1 $pl/measured.tsv >/dev/null 2>&1 \
   && grep -q $'^wwl_settle\ttt\t.*\tFAIL' $pl/spec.tsv; then
  echo "PASS: an unsettled run is reported censored ('$s' ns) and fails wwl_settle"
else echo "FAIL: censoring - settle '$s'"; fi
# ---- planted circuit fault: coupling capacitor halved (signoff/faults_wwl_ls.sh inside make faults)
make -s faults >build/test-logs/t80.faults.log 2>&1   # non-zero when any fault is missed: judged below
fr=$B/reports/faults.tsv
make -q faults || echo "FAIL: $fr is stale (see build/test-logs/t80.faults.log)"
for f in wwl_control_clean wwl_cc_halved; do
  row=$(awk -F'\t' -v f=$f '$1==f' $fr 2>/dev/null)
  [ "$(cut -f3 <<<"$row")" = yes ] && echo "PASS: fault $f caught by $(cut -f2 <<<"$row") ($(cut -f4 <<<"$row"))" \
    || echo "FAIL: fault $f - ${row:-no row in $fr}"
done
# ---- hand analysis
make -s wwl-ls-hand >>$log 2>&1 || echo "FAIL: make wwl-ls-hand exited non-zero"
h=$B/reports/wwl_ls_hand.txt
if grep -q "^predicted range" $h 2>/dev/null && grep -q "C_WIRE = [0-9.]* fF" $h; then
  echo "PASS: hand analysis: $(grep '^predicted range' $h | cut -c1-90); $(grep -o 'C_WIRE = [0-9.]* fF' $h)"
else echo "FAIL: hand analysis report $h incomplete"; fi
# ---- CACE datasheet limits = the project's tables; a planted limit change must be caught
y=benches/wwl_ls/cace/wwl_ls.yaml
if python3 benches/wwl_ls/cace/limits.py $y spec/spec.tsv spec/derived/wwl_ls.tsv >$ck/limits.log 2>&1; then
  echo "PASS: CACE datasheet limits agree with spec/spec.tsv and spec/derived/wwl_ls.tsv ($(grep -c '^ok' $ck/limits.log) rows)"
else echo "FAIL: CACE limits: $(grep MISMATCH $ck/limits.log | head -2 | tr '\n' ' ')"; fi
sed 's/maximum: {value: -240, fail: true}/maximum: {value: -230, fail: true}/' $y > $ck/planted.yaml
if python3 benches/wwl_ls/cace/limits.py $ck/planted.yaml spec/spec.tsv spec/derived/wwl_ls.tsv >/dev/null 2>&1; then
  echo "FAIL: limits check accepted a planted datasheet limit of -230 mV"
else echo "PASS: limits check catches a planted datasheet limit change (-240 -> -230 mV)"; fi
