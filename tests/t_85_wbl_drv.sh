#!/usr/bin/env bash
# WBL driver (issue #8 item 2, docs/wbl_drv.md): sign-off of the block, its layout intent, the hand analysis, the
# CI short form of the benches on the EXTRACTED netlist (tt ss ff x 27/85 C x VDD 1.62/1.98, MC seeds 1..8 at 1.8 V)
# held against spec/derived/wbl_drv.tsv by signoff/spec_check.tcl, the planted faults, and the CACE datasheet's
# limits against the project table.
cd "$(dirname "$0")/.."
w=build/test-logs/t85; mkdir -p $w
# --- sign-off of the block (DRC 0/0, LVS match) ---
make -s build/signoff/wbl_drv.row > $w/signoff.log 2>&1
r=$(cat build/signoff/wbl_drv.row 2>/dev/null)
[ "$(cut -f2-4 <<<"$r")" = $'0\t0\tmatch' ] && echo "PASS: wbl_drv KLayout DRC 0, Magic DRC 0, LVS match ($(cut -f5 <<<"$r") um^2)" \
  || echo "FAIL: wbl_drv sign-off - $r"
# --- layout intent: block ringed with row-end dummies; its input pair CC with dummies on all sides and a ring ---
make -s build/reports/layoutcheck_wbl_drv.tsv > $w/lc.log 2>&1
lc=build/reports/layoutcheck_wbl_drv.tsv
for k in "wbl_drv ring_closed" "wbl_drv ring_contacted" "wbl_drv dummies_row_ends" "wbl_drv_inp centroid" \
         "wbl_drv_inp dummies_all_sides" "wbl_drv_inp ring_closed"; do
  set -- $k
  res=$(awk -F'\t' -v c=$1 -v k=$2 '$1==c && $2==k {print $3 " - " $4}' $lc)
  [[ "$res" == pass* ]] && echo "PASS: layout check $1 $2 (${res#pass - })" || echo "FAIL: layout check $1 $2 - ${res:-absent}"
done
nf=$(awk -F'\t' 'NR>1 && $3!="pass"' $lc | wc -l)
[ "$nf" -eq 0 ] && echo "PASS: every layout-check row of the block passes" || echo "FAIL: $nf layout-check rows fail"
# --- hand analysis ---
make -s build/reports/wbl_drv_hand.txt > $w/hand.log 2>&1
h=build/reports/wbl_drv_hand.tsv
for q in dc_gain fu pm p2 z iq headroom settle1 offset_3sigma; do
  v=$(awk -F'\t' -v q=$q '$1==q {print $2}' $h 2>/dev/null)
  [[ "$v" =~ ^-?[0-9.]+$ ]] && echo "PASS: hand analysis gives $q = $v" || echo "FAIL: hand analysis $q missing"
done
# --- CI short form on the extracted netlist ---
rm -f build/measured/wbl_drv_short.tsv
make -s wbl-drv-short > $w/short.log 2>&1 && echo "PASS: make wbl-drv-short" || { echo "FAIL: make wbl-drv-short - $(grep -m1 -iE 'error|fail' $w/short.log)"; exit 0; }
m=build/measured/wbl_drv_short.tsv
tclsh signoff/spec_check.tcl -spec spec/spec.tsv -derived spec/derived/wbl_drv.tsv -out $w/spec.tsv $m > $w/spec.log 2>&1
n=0
while IFS=$'\t' read -r p c t meas unit src sch; do
  [ "$p" = parameter ] && continue
  n=$((n+1))
  v=$(awk -F'\t' -v p="$p" -v c="$c" -v t="$t" '$1==p && $2==c && $3==t {print $5 "\t" $8}' $w/spec.tsv)
  lim=${v%%$'\t'*}; res=${v##*$'\t'}
  if [ "$res" = pass ]; then echo "PASS: $p $c $t C: rcx $meas $unit ($src) meets $lim"
  else echo "FAIL: $p $c $t C: rcx $meas $unit ($src) - limit $lim, spec check '${res:-no row}'"; fi
done < $m
[ $n -eq 36 ] && echo "PASS: 36 rows (3 corners x 2 temperatures x 6 parameters)" || echo "FAIL: $n measured rows, want 36"
for p in wbl_follow_headroom wbl_drv_dc_gain wbl_drv_pm wbl_settle wbl_drv_offset_3sigma wbl_drv_iq; do
  for c in tt ss ff; do
    [ "$(awk -F'\t' -v p=$p -v c=$c '$1==p && $2==c' $m | wc -l)" -eq 2 ] || echo "FAIL: $p not measured at $c 27 and 85 C"
  done
done
grep -q '^| wbl_drv_pm | tt | 27 |' build/reports/wbl_drv_short.md && echo "PASS: report lists the phase margin per corner" || echo "FAIL: report lacks phase-margin rows"
head -c 8 build/reports/wbl_drv_short_follower.png 2>/dev/null | od -An -c | grep -q 'P   N   G' && echo "PASS: follower plot (VOUT vs VIN at 1.62/1.98 V; the full form adds 1.8 V) written" || echo "FAIL: no follower plot"
# --- planted faults (make faults runs signoff/faults_wbl_drv.sh; rerun here if that report lacks them) ---
f=build/reports/faults.tsv
if ! grep -q '^wbl_miller_removed' $f 2>/dev/null; then
  signoff/faults_wbl_drv.sh build/test-logs/t85/faults > $w/faults.tsv 2> $w/faults.log; f=$w/faults.tsv
fi
for x in "wbl_control_clean none" "wbl_miller_removed spec" "wbl_input_missized lvs"; do
  set -- $x
  line=$(awk -F'\t' -v k=$1 '$1==k' $f)
  [ "$(cut -f2,3 <<<"$line")" = "$2	yes" ] && echo "PASS: fault $1 caught by $2 ($(cut -f4 <<<"$line"))" || echo "FAIL: fault $1 - ${line:-absent}"
done
# --- CACE datasheet limits = project table ---
tclsh benches/wbl_drv/cace/limits.tcl benches/wbl_drv/cace/wbl_drv.yaml spec/derived/wbl_drv.tsv > $w/cace.log 2>&1 \
  && echo "PASS: CACE datasheet limits agree with spec/derived/wbl_drv.tsv ($(tail -1 $w/cace.log))" \
  || echo "FAIL: CACE datasheet limits differ: $(grep -m2 -i differ $w/cace.log | tr '\n' ' ')"
# the limits check itself catches a changed limit (planted: phase margin 55 deg in a copy of the datasheet)
sed 's/minimum: {value: 60, fail: true}/minimum: {value: 55, fail: true}/' benches/wbl_drv/cace/wbl_drv.yaml > $w/cace_bad.yaml
tclsh benches/wbl_drv/cace/limits.tcl $w/cace_bad.yaml spec/derived/wbl_drv.tsv > $w/cace_bad.log 2>&1 \
  && echo "FAIL: limits check accepted a CACE phase-margin limit of 55 deg" \
  || echo "PASS: limits check rejects a planted CACE limit change ($(grep -m1 differ $w/cace_bad.log))"
# --- censoring: a WBL that is not settled at the end of its window is reported ">window", never the window
# number, ranks as the worst settle, and fails the spec check (planted bench rows, no simulation)
pl=$w/planted_cens; rm -rf $pl; mkdir -p $pl/rcx
printf 'rcx\ttt\t27\t1.8\tsettle1_ns\t>9.500\nrcx\ttt\t27\t1.62\tsettle1_ns\t9.400\nrcx\ttt\t27\t1.8\tsettle0_ns\t0.300\n' > $pl/rcx/tt.tsv
tclsh benches/wbl_drv/collect.tcl -dir $pl -measured $pl/m.tsv -report $pl/r.md > $pl/log 2>&1
s=$(awk -F'\t' '$1=="wbl_settle" && $2=="tt" {print $4}' $pl/m.tsv 2>/dev/null)
if [ "$s" = ">9.500" ] && ! tclsh signoff/spec_check.tcl -spec spec/spec.tsv -derived spec/derived/wbl_drv.tsv -out $pl/spec.tsv $pl/m.tsv >/dev/null 2>&1 \
   && grep -qP '^wbl_settle\ttt\t27\t.*\tFAIL' $pl/spec.tsv; then
  echo "PASS: an unsettled WBL is reported censored ('$s' ns, worse than 9.400 at another VDD) and fails wbl_settle"
else echo "FAIL: WBL settle censoring - measured '$s'"; fi
