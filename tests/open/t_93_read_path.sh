#!/usr/bin/env bash
# NOT RUN BY `make test` (tests/run.sh runs tests/t_*.sh only): the ss '0' read and the tt/ff '0' differential fail at
# 85 C 1.62 V on the extracted column (docs/read_path.md); issue #9 stays open on it. Run: bash tests/open/t_93_read_path.sh
# Read path, CI short form on the EXTRACTED 16-row column (docs/read_path.md; full form `make read-path`):
#  tt ss ff at 85 C and 1.62 V (the slowest supply, the hot leakage), the two stored states (a weak '0', 0.9 V, over
#  a '0' background; a '1' at VDD over a background of fresh '1's), two read cycles per run, the second
#  evaluated through the real precharge, reference generator, replica sense-enable path and sense amplifier.
#  Asserted: every read right, the differential at the sense-amplifier inputs at SAE >= 50 mV (what sa_resolve
#  guarantees), read_cycle <= 10 ns held against spec/spec.tsv by signoff/spec_check.tcl.
# Planted fault: the replica's delay path cut short (SAE = NOT(RBLREP) through one inverter, the replica load
# cut): the read at tt must fail (wrong output or a differential below 50 mV).
# Bad input: an unknown corner and a missing netlist must be refused with the value named, nothing left behind.
cd "$(dirname "$0")/../.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
J=${JOBS:-2}
B=build; RP=$B/rp
if ! make -s read-path-short JOBS=$J >$B/t93_short.log 2>&1; then echo "FAIL: make read-path-short - $(tail -1 $B/t93_short.log)"; fi
rows=$RP/short/rows.tsv
if [ ! -s $rows ]; then echo "FAIL: no $rows"; exit 0; fi
column -t -s$'\t' $rows | cut -c1-160 | sed 's/^/INFO: /'
n=$(awk -F'\t' 'NR>1' $rows | wc -l); [ "$n" = 6 ] && echo "PASS: 6 runs (tt ss ff x 2 states)" || echo "FAIL: $n runs of 6"
awk -F'\t' 'NR>1 { c=$2" "$3" C "$4" V data "$5" SN "$6" V";
  if ($8==1) print "PASS: read right: " c; else print "FAIL: read wrong: " c " - wrong output or no decision";
  if ($9!="nan" && $9+0 >= 50) print "PASS: differential " $9 " mV >= 50 mV: " c; else print "FAIL: differential at SAE " $9 " mV < 50 mV (sa_resolve): " c;
  if ($18 !~ /^>/ && $18+0 <= 10) print "PASS: read_cycle " $18 " ns <= 10 ns: " c; else print "FAIL: read_cycle " $18 " ns: " c }' $rows
# read_cycle rows against the specification (only that row)
awk -F'\t' 'NR==1 || $1=="read_cycle"' spec/spec.tsv >$RP/short/spec_rc.tsv
if tclsh signoff/spec_check.tcl -spec $RP/short/spec_rc.tsv -out $RP/short/spec_check.tsv $B/measured/read_path_short.tsv >$RP/short/spec_check.log 2>&1; then
  echo "PASS: spec_check read_cycle (tt ss ff, 85 C, 1.62 V)"; else echo "FAIL: spec_check read_cycle - $(grep -m1 FAIL $RP/short/spec_check.log)"; fi
# planted fault: replica delay path cut short
F=$RP/fault_sae
tclsh benches/read_path/rp_run.tcl -run $F -views rcx -corners tt -temps 85 -vdds 1.62 -colrcx $RP/net/col_rcx.spice \
  -sarcx $RP/net/sa_rcx.spice -states "{0 0.9 0.8} {1 vdd vdd+0.25}" -fault sae_short -jobs $J >$F.log 2>&1
if [ -s $F/rows.tsv ]; then
  # the check is on the read that passes without the fault (tt 85 C 1.62 V '1': right, >= 50 mV)
  good=$(awk -F'\t' 'NR>1 && $2=="tt" && $5==1 && $8==1 && $9+0 >= 50' $rows | wc -l)
  bad=$(awk -F'\t' 'NR>1 && $5==1 && ($8!=1 || $9=="nan" || $9+0 < 50)' $F/rows.tsv | wc -l)
  [ "$good" = 1 ] && [ "$bad" = 1 ] && echo "PASS: planted fault (replica delay path cut short) caught: the tt '1' read ($(awk -F'\t' 'NR>1 && $5==1 {print "ok " $8 ", " $9 " mV"}' $F/rows.tsv)) fails, unfaulted it passes" \
    || echo "FAIL: planted fault (replica delay path cut short) - unfaulted good $good, faulted bad $bad"
else echo "FAIL: fault run - $(tail -1 $F.log)"; fi
# bad input
out=$(tclsh benches/read_path/rp_run.tcl -run $RP/bad1 -views rcx -corners xx -colrcx $RP/net/col_rcx.spice -sarcx $RP/net/sa_rcx.spice 2>&1); rc=$?
[ $rc -ne 0 ] && echo "$out" | grep -q "'xx'" && [ ! -e $RP/bad1 ] && echo "PASS: unknown corner refused ($out)" || echo "FAIL: unknown corner - rc $rc: $out"
out=$(tclsh benches/read_path/rp_run.tcl -run $RP/bad2 -views rcx -corners tt -colrcx $RP/net/nonexist.spice -sarcx $RP/net/sa_rcx.spice 2>&1); rc=$?
[ $rc -ne 0 ] && echo "$out" | grep -q "nonexist" && [ ! -e $RP/bad2 ] && echo "PASS: missing netlist refused ($out)" || echo "FAIL: missing netlist - rc $rc: $out"
out=$(tclsh benches/read_path/rp_mc.tcl -col $RP/net/col_rcx.spice -sa $RP/net/sa_rcx.spice -out $RP/bad3 -corner qq 2>&1); rc=$?
[ $rc -ne 0 ] && echo "$out" | grep -q "'qq'" && [ ! -e $RP/bad3 ] && echo "PASS: MC unknown corner refused" || echo "FAIL: MC unknown corner - rc $rc: $out"
