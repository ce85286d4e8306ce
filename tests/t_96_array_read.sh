#!/usr/bin/env bash
# Array read test through the real read path, CI short form (issue #9 item 7; docs/array_read.md; full form
# `make array-read`): the extracted gca_16x2 (16 rows: the brief's 16-row bit line; 2 edge columns), checkerboard
# written by the bench-side write drivers, then rows 0 and 15 (the corner words, both columns) read through the
# extracted read-path blocks (per column rp_pre, rp_bleq, rp_iso and the extracted sense amplifier; the shared
# reference line with rp_ref, the replica column rp_rep and the sense-enable path rp_sae) right after the write and
# again after a hold of the condition's worst-of-40 retention time (benches/array_read/ret_hold.tsv, from
# docs/retention.md); tt ss ff at 85 C, 1.8 V.
# Asserted per corner and phase: every bit read equals the bit written, and the smallest differential at the latch
# inputs at SAE >= the read_margin limit of spec/derived/read_path.tsv (50 mV).
# Planted fault (a net shorted in the layout, on a copy of the extracted rp_ref): the reference cell's storage node
# shorted to VSS (-fault refsn_short): tt 85 C right after the write must read a bit wrong or under the margin limit.
# (The replica delay path cut short, sae_short, is NOT caught by this test with the extracted blocks: the '0' keeps
# 79-95 mV at tt 85 C 1.62/1.8 V; docs/array_read.md.)
# Bad input: an unknown corner, a missing netlist and an unknown fault are refused with the value named, nothing
# left behind. At most two ngspice processes at a time (two lanes of one chain each).
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1
B=build; AR=$B/array_read/t96
mkdir -p $B/test-logs
NETS="$B/extract/gca_16x2/gca_16x2_rcx.spice $B/rp/net/col_rcx.spice $B/rp/net/sa_rcx.spice"
for c in rp_pre rp_bleq rp_ref rp_ref_pair rp_rep rp_sae rp_iso; do NETS="$NETS $B/extract/$c/${c}_rcx.spice"; done
if ! make -s -j${JOBS:-2} $NETS > $B/test-logs/t96_nets.log 2>&1; then echo "FAIL: bench netlists - $(tail -1 $B/test-logs/t96_nets.log)"; exit 0; fi
A=(-net $B/extract/gca_16x2/gca_16x2_rcx.spice -cell gca_16x2 -col $B/rp/net/col_rcx.spice -sa $B/rp/net/sa_rcx.spice -extdir $B/extract -rows "0 15" -jobs 1)
rm -rf $AR; mkdir -p $AR
lim=$(awk -F'\t' '$1=="read_margin" {sub(/^>=/,"",$4); print $4}' spec/derived/read_path.tsv)
( tclsh benches/array_read/ar_run.tcl -run $AR/a "${A[@]}" -chains "{tt 85 1.8 cb} {ss 85 1.8 cb}" -out $AR/a_reads.tsv -summary $AR/a.tsv > $AR/a.log 2>&1 ) &
pa=$!
( tclsh benches/array_read/ar_run.tcl -run $AR/b "${A[@]}" -chains "{ff 85 1.8 cb}" -out $AR/b_reads.tsv -summary $AR/b.tsv > $AR/b.log 2>&1
  tclsh benches/array_read/ar_run.tcl -run $AR/f "${A[@]}" -chains "{tt 85 1.8 cb}" -phases "write read1" -fault refsn_short \
    -out $AR/f_reads.tsv -summary $AR/f.tsv > $AR/f.log 2>&1 ) &
pb=$!
wait $pa $pb
sum=$AR/summary.tsv
{ head -1 $AR/a.tsv; tail -n +2 $AR/a.tsv; tail -n +2 $AR/b.tsv; } > $sum 2>/dev/null
column -t -s$'\t' $sum | sed 's/^/INFO: /'
n=$(awk -F'\t' 'NR>1 && ($8=="after_write" || $8=="after_hold")' $sum | wc -l)
[ "$n" = 6 ] && echo "PASS: 6 read phases (tt ss ff x after write / after hold)" || echo "FAIL: $n read phases of 6 (see $AR/*.log)"
awk -F'\t' -v lim="$lim" 'NR>1 { id=$1" "$2" C "$3" V "$5" "$8 ($8=="after_hold" ? " ("$6" us, retention "$7" us)" : "");
  if ($9==$10 && $10>0) print "PASS: every bit right " $9 "/" $10 ": " id; else print "FAIL: bits " $9 "/" $10 " right: " id;
  if ($11!="<0" && $11+0 >= lim+0) print "PASS: min latch-input margin " $11 " mV >= " lim " mV: " id; else print "FAIL: min latch-input margin " $11 " mV < " lim " mV: " id }' $sum
# planted fault: the unfaulted tt read right after the write passes, the faulted one must not
good=$(awk -F'\t' -v lim="$lim" 'NR>1 && $1=="tt" && $8=="after_write" && $9==$10 && $11!="<0" && $11+0 >= lim+0' $sum | wc -l)
fl=$(awk -F'\t' 'NR>1 && $8=="after_write" {print "bits " $9 "/" $10 ", min margin " $11 " mV"}' $AR/f.tsv 2>/dev/null)
bad=$(awk -F'\t' -v lim="$lim" 'NR>1 && $8=="after_write" && ($9!=$10 || $11=="<0" || $11+0 < lim+0)' $AR/f.tsv 2>/dev/null | wc -l)
[ "$good" = 1 ] && [ "$bad" = 1 ] && echo "PASS: planted fault (reference storage node shorted to VSS) caught: $fl (limit $lim mV)" \
  || echo "FAIL: planted fault (reference storage node shorted to VSS) not caught - unfaulted good $good, faulted '$fl'"
# bad input
out=$(tclsh benches/array_read/ar_run.tcl -run $AR/bad1 "${A[@]}" -chains "{xx 85 1.8 cb}" -out $AR/bad1.tsv -summary $AR/bad1s.tsv 2>&1); rc=$?
[ $rc -ne 0 ] && echo "$out" | grep -q "'xx'" && [ ! -e $AR/bad1 ] && [ ! -e $AR/bad1.tsv ] && echo "PASS: unknown corner refused ($out)" || echo "FAIL: unknown corner - rc $rc: $out"
out=$(tclsh benches/array_read/ar_run.tcl -run $AR/bad2 -net $B/extract/nonexist.spice -cell gca_16x2 -col $B/rp/net/col_rcx.spice -sa $B/rp/net/sa_rcx.spice \
  -chains "{tt 85 1.8 cb}" -out $AR/bad2.tsv -summary $AR/bad2s.tsv 2>&1); rc=$?
[ $rc -ne 0 ] && echo "$out" | grep -q "nonexist" && [ ! -e $AR/bad2 ] && [ ! -e $AR/bad2.tsv ] && echo "PASS: missing netlist refused ($out)" || echo "FAIL: missing netlist - rc $rc: $out"
out=$(tclsh benches/array_read/ar_run.tcl -run $AR/bad3 "${A[@]}" -chains "{tt 85 1.8 cb}" -fault qq -out $AR/bad3.tsv -summary $AR/bad3s.tsv 2>&1); rc=$?
[ $rc -ne 0 ] && echo "$out" | grep -q "'qq'" && [ ! -e $AR/bad3 ] && [ ! -e $AR/bad3.tsv ] && echo "PASS: unknown fault refused ($out)" || echo "FAIL: unknown fault - rc $rc: $out"
