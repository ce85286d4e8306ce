#!/usr/bin/env bash
# Read path, CI short form on the EXTRACTED 16-row column and sense amplifier (docs/read_path.md; full form
# `make read-path`): tt ss ff at 85 C and 1.62 V (the slowest supply, the hot leakage), the two stored states of the
# full form (a weak '0', 0.9 V, over a '0' background; a '1' at VDD over a background of fresh '1's), two read
# cycles per run, the second evaluated through the real precharge, reference generator, replica sense-enable path,
# input isolation and sense amplifier. Fixed stimuli, no random draw (the reference spread is make read-path-mc).
# Asserted per run: the read is right, the differential at the sense-amplifier inputs at SAE >= 50 mV (read_margin,
# what sa_resolve guarantees), read_cycle <= 10 ns, the precharge after cycle 1 back within 50 mV of VDD in <= 1.5 ns
# (rbl_precharge_time) with |RBL - RBL_ref| <= 5 mV at release (rbl_eq_residual); and signoff/spec_check.tcl on the
# read_cycle, read_margin and the four read-path block rows (spec/derived/rp_*.tsv).
# Planted fault 2: the precharge pfets mis-sized (rp_deck.tcl -fault pre_weak: rp_pre at W 0.42): the tt '0' run's
# rbl_precharge_time and rbl_eq_residual must fail.
# Planted fault: the replica's delay path cut short (rp_deck.tcl -fault sae_short: the sense-enable path driven
# from the replica word line): the tt '0' read, >= 50 mV unfaulted, must fall below 50 mV (read_margin FAIL).
# Bad input: an unknown corner, a missing netlist and an unknown fault are refused with the value named, nothing
# left behind. At most two ngspice processes at a time (two lanes of one process each).
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1
B=build; RP=$B/rp
if ! make -s $RP/net/col_rcx.spice $RP/net/sa_rcx.spice >$B/t93_nets.log 2>&1; then echo "FAIL: bench netlists - $(tail -1 $B/t93_nets.log)"; exit 0; fi
N="-colrcx $RP/net/col_rcx.spice -sarcx $RP/net/sa_rcx.spice"
ST="{0 0.9 0.8} {1 vdd vdd+0.25}"
rm -rf $RP/t93; mkdir -p $RP/t93
# lane 1: tt and ss; lane 2: ff, then the planted fault (tt, the '0' read)
( tclsh benches/read_path/rp_run.tcl -run $RP/t93/a -views rcx -corners "tt ss" -temps 85 -vdds 1.62 $N -states "$ST" -jobs 1 \
    -out $RP/t93/a.tsv >$RP/t93/a.log 2>&1 ) &
pa=$!
( tclsh benches/read_path/rp_run.tcl -run $RP/t93/b -views rcx -corners ff -temps 85 -vdds 1.62 $N -states "$ST" -jobs 1 \
    -out $RP/t93/b.tsv >$RP/t93/b.log 2>&1
  tclsh benches/read_path/rp_run.tcl -run $RP/t93/f -views rcx -corners tt -temps 85 -vdds 1.62 $N -states "{0 0.9 0.8}" -jobs 1 \
    -fault sae_short -out $RP/t93/f.tsv >$RP/t93/f.log 2>&1
  tclsh benches/read_path/rp_run.tcl -run $RP/t93/p -views rcx -corners tt -temps 85 -vdds 1.62 $N -states "{0 0.9 0.8}" -jobs 1 \
    -fault pre_weak -out $RP/t93/p.tsv >$RP/t93/p.log 2>&1 ) &
pb=$!
wait $pa $pb
rows=$RP/t93/rows.tsv
{ head -1 $RP/t93/a.tsv; tail -n +2 $RP/t93/a.tsv; tail -n +2 $RP/t93/b.tsv; } > $rows 2>/dev/null
column -t -s$'\t' $rows | cut -c1-170 | sed 's/^/INFO: /'
n=$(awk -F'\t' 'NR>1' $rows | wc -l); [ "$n" = 6 ] && echo "PASS: 6 runs (tt ss ff x 2 states)" || echo "FAIL: $n runs of 6 (see $RP/t93/*.log)"
awk -F'\t' 'NR>1 { c=$2" "$3" C "$4" V data "$5" SN "$6" V";
  if ($8==1) print "PASS: read right: " c; else print "FAIL: read wrong: " c " - wrong output or no decision";
  if ($9!="nan" && $9+0 >= 50) print "PASS: read_margin " $9 " mV >= 50 mV: " c; else print "FAIL: read_margin " $9 " mV < 50 mV (sa_resolve needs 50 mV): " c;
  if ($18 !~ /^>/ && $18+0 <= 10) print "PASS: read_cycle " $18 " ns <= 10 ns: " c; else print "FAIL: read_cycle " $18 " ns: " c;
  if ($22 ~ /^[0-9.]+$/ && $22+0 <= 1.5) print "PASS: rbl_precharge_time " $22 " ns <= 1.5 ns: " c; else print "FAIL: rbl_precharge_time " $22 " ns: " c;
  if ($23 ~ /^[0-9.]+$/ && $23+0 <= 5) print "PASS: rbl_eq_residual " $23 " mV <= 5 mV: " c; else print "FAIL: rbl_eq_residual " $23 " mV: " c }' $rows
# the measured rows (read_cycle, read_margin per corner) held by the specification check: re-evaluate the two lanes'
# runs together (-evalonly) so that the rows carry tt and the two extreme corners
mkdir -p $RP/t93/all && cp -r $RP/t93/a/rcx_* $RP/t93/b/rcx_* $RP/t93/all/
if tclsh benches/read_path/rp_run.tcl -run $RP/t93/all -views rcx -corners "tt ss ff" -temps 85 -vdds 1.62 $N -states "$ST" -evalonly 1 \
     -measured $B/measured/read_path_short.tsv >$RP/t93/all.log 2>&1; then
  { head -1 spec/spec.tsv; awk -F'\t' '$1=="read_cycle"' spec/spec.tsv; } > $RP/t93/spec.tsv
  nrow=$(awk -F'\t' 'NR>1' $B/measured/read_path_short.tsv | wc -l)
  if [ "$nrow" = 18 ] && tclsh signoff/spec_check.tcl -spec $RP/t93/spec.tsv $(for t in read_path rp_pre rp_bleq rp_sae rp_ref; do echo -derived spec/derived/$t.tsv; done) \
       -out $RP/t93/spec_check.tsv $B/measured/read_path_short.tsv >$RP/t93/spec_check.log 2>&1; then
    echo "PASS: spec_check read_cycle, read_margin, rbl_precharge_time, rbl_eq_residual, sae_delay, ref_line_gap (tt ss ff, 85 C, 1.62 V; $nrow rows)"
  else echo "FAIL: spec_check - $(grep -m1 FAIL $RP/t93/spec_check.log)"; fi
else echo "FAIL: evaluation - $(tail -1 $RP/t93/all.log)"; fi
# planted fault 2: the precharge pfets at W 0.42 - both precharge rows must fail on the tt '0' run (unfaulted: pass above)
pf=$(awk -F'\t' 'NR>1 && $5==0 {print $22" ns, "$23" mV"}' $RP/t93/p.tsv 2>/dev/null)
pb=$(awk -F'\t' 'NR>1 && $5==0 && ($22 ~ /^>/ || $22+0 > 1.5) && ($23=="nan" || $23+0 > 5)' $RP/t93/p.tsv 2>/dev/null | wc -l)
pg=$(awk -F'\t' 'NR>1 && $2=="tt" && $5==0 && $22 ~ /^[0-9.]+$/ && $22+0 <= 1.5 && $23+0 <= 5' $rows | wc -l)
[ "$pg" = 1 ] && [ "$pb" = 1 ] && echo "PASS: planted fault (precharge pfets at W 0.42) caught: tt '0' rbl_precharge_time / rbl_eq_residual $pf" \
  || echo "FAIL: planted fault (precharge pfets at W 0.42) not caught - unfaulted good $pg, faulted '$pf'"
# planted fault: replica delay path cut short
good=$(awk -F'\t' 'NR>1 && $2=="tt" && $5==0 && $8==1 && $9+0 >= 50' $rows | wc -l)
fm=$(awk -F'\t' 'NR>1 && $5==0 {print $9}' $RP/t93/f.tsv 2>/dev/null)
bad=$(awk -F'\t' 'NR>1 && $5==0 && ($8!=1 || $9=="nan" || $9+0 < 50)' $RP/t93/f.tsv 2>/dev/null | wc -l)
[ "$good" = 1 ] && [ "$bad" = 1 ] && echo "PASS: planted fault (replica delay path cut short) caught: tt '0' read_margin $fm mV < 50 mV, unfaulted >= 50 mV" \
  || echo "FAIL: planted fault (replica delay path cut short) not caught - unfaulted good $good, faulted margin '$fm'"
# bad input
out=$(tclsh benches/read_path/rp_run.tcl -run $RP/t93/bad1 -views rcx -corners xx $N 2>&1); rc=$?
[ $rc -ne 0 ] && echo "$out" | grep -q "'xx'" && [ ! -e $RP/t93/bad1 ] && echo "PASS: unknown corner refused ($out)" || echo "FAIL: unknown corner - rc $rc: $out"
out=$(tclsh benches/read_path/rp_run.tcl -run $RP/t93/bad2 -views rcx -corners tt -colrcx $RP/net/nonexist.spice -sarcx $RP/net/sa_rcx.spice 2>&1); rc=$?
[ $rc -ne 0 ] && echo "$out" | grep -q "nonexist" && [ ! -e $RP/t93/bad2 ] && echo "PASS: missing netlist refused ($out)" || echo "FAIL: missing netlist - rc $rc: $out"
out=$(tclsh benches/read_path/rp_deck.tcl -view rcx -corner tt -col $RP/net/col_rcx.spice -sa $RP/net/sa_rcx.spice -out $RP/t93/bad3.spice -fault qq 2>&1); rc=$?
[ $rc -ne 0 ] && echo "$out" | grep -q "'qq'" && [ ! -e $RP/t93/bad3.spice ] && [ ! -e $RP/t93/bad3.spice.tmp ] && echo "PASS: unknown fault refused ($out)" || echo "FAIL: unknown fault - rc $rc: $out"
