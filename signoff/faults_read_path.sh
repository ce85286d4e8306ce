#!/usr/bin/env bash
# Planted circuit fault of the read path (issue #9 item 10), called by signoff/faults.sh.
# Usage: faults_read_path.sh WORKDIR. Prints TSV rows (no header): fault expected_catcher caught detail.
#   rp_circuit_control  the read path as designed (benches/read_path, extracted column and sense amplifier), tt 85 C
#                     1.62 V, the two stored states of the full form: every read_margin / read_cycle row must pass
#                     signoff/spec_check.tcl (else the fault below proves nothing)
#   rp_sae_short      the replica's delay path cut short (rp_deck.tcl -fault sae_short: the sense-enable path
#                     driven from the replica word line, the replica column bypassed): spec_check must fail a
#                     read_margin (the 50 mV that sa_resolve needs at the latch inputs) or read_cycle row
# Needs build/rp/net/col_rcx.spice and sa_rcx.spice (mk/read_path.mk makes the faults report depend on them).
set -u
work=$(mkdir -p "$1" && cd "$1" && pwd)
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT OMP_NUM_THREADS=1
col=$root/build/rp/net/col_rcx.spice; sa=$root/build/rp/net/sa_rcx.spice
if [ ! -s "$col" ] || [ ! -s "$sa" ]; then
  printf 'rp_circuit_control\tnone\tno\tno bench netlists %s %s (make build/rp/net/col_rcx.spice)\n' "$col" "$sa"
  printf 'rp_sae_short\tspec\tno\tno bench netlists\n'; exit 0
fi
awk -F'\t' 'NR==1' "$root/spec/spec.tsv" > "$work/spec.tsv"
awk -F'\t' '$1=="read_cycle"' "$root/spec/spec.tsv" >> "$work/spec.tsv"
run() {  # run NAME FAULT -> prints "spec-exit|worst margin"
  local d=$work/$1
  tclsh "$root/benches/read_path/rp_run.tcl" -run "$d" -views rcx -corners tt -temps 85 -vdds 1.62 -colrcx "$col" -sarcx "$sa" \
    -states "{0 0.9 0.8} {1 vdd vdd+0.25}" -fault "$2" -jobs 2 -measured "$d.measured.tsv" >"$d.log" 2>&1 || { echo "2|run failed"; return; }
  tclsh "$root/signoff/spec_check.tcl" -spec "$work/spec.tsv" -derived "$root/spec/derived/read_path.tsv" -out "$d.spec.tsv" "$d.measured.tsv" >"$d.spec.log" 2>&1
  # judged on the rows' own pass/FAIL (the exit code also fails for measuring tt alone)
  local nf; nf=$(awk -F'\t' '($1=="read_margin" || $1=="read_cycle") && $8=="FAIL"' "$d.spec.tsv" | wc -l)
  local np; np=$(awk -F'\t' '($1=="read_margin" || $1=="read_cycle") && $8=="pass"' "$d.spec.tsv" | wc -l)
  echo "$nf $np|$(awk -F'\t' '$1=="read_margin" || $1=="read_cycle" {printf "%s %s; ", $1, $6 " " $8}' "$d.spec.tsv")"
}
# the two runs in parallel (each one ngspice process: the rule allows two at a time)
run control none > "$work/control.res" & p1=$!
run fault sae_short > "$work/fault.res" & p2=$!
wait $p1 $p2
IFS='|' read -r rc det < "$work/control.res"
printf 'rp_circuit_control\tnone\t%s\t%s\n' "$([ "$rc" = "0 2" ] && echo yes || echo no)" "$det"
IFS='|' read -r rf detf < "$work/fault.res"
printf 'rp_sae_short\tspec\t%s\t%s\n' "$([ "$rc" = "0 2" ] && [ "${rf%% *}" -ge 1 ] 2>/dev/null && echo yes || echo no)" "$detf"
