#!/usr/bin/env bash
# Planted circuit fault of the WWL level shifter (issue #8 item 6), called by signoff/faults.sh.
# Usage: faults_wwl_ls.sh WORKDIR. Prints TSV rows (no header): fault expected_catcher caught detail.
#   wwl_control_clean  the block with its default parameters: DRC 0/0, LVS match, and every wwl_underdrive
#                      row of the bench (extracted block + extracted WWL0 load, tt ss ff at 27 C, VDD 1.62 V
#                      writing '1' and 1.98 V writing '0', seed 1) passes its limit in signoff/spec_check.tcl
#   wwl_cc_halved      the same block regenerated with the coupling capacitor's area halved (cc_w x cc_l 4.65 x 4.7 -> 4.65 x 2.35 um):
#                      still DRC/LVS clean (a circuit fault), and spec_check must fail wwl_underdrive on it
# Needs the extracted 16x16 array (build/extract/gca_16x16/gca_16x16_rcx.spice; mk/wwl_ls.mk makes the faults
# report depend on it).
set -u
work=$(mkdir -p "$1" && cd "$1" && pwd)
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
arr=$root/build/extract/gca_16x16/gca_16x16_rcx.spice
rm -rf "$work"; mkdir -p "$work"
if [ ! -s "$arr" ]; then
  printf 'wwl_control_clean\tnone\tno\tno array extraction %s (make extract)\n' "$arr"
  printf 'wwl_cc_halved\tspec\tno\tno array extraction\n'
  exit 0
fi
run_cell() {  # run_cell NAME PARAMS -> prints "signoff-row|spec-exit|rows"
  local n=$1 p=$2 d=$work/$1
  "$here/gen_cell.sh" wwl_ls "$n" "$p" "$d/cells" >&2 || { echo "gen-fail|2|"; return; }
  local r; r=$("$here/check_cell.sh" "$d/cells/$n" "$n" "$d/work")
  "$here/extract_rc.sh" "$d/cells/$n" "$n" "$d/ext" >&2 || { echo "$r|2|extract failed"; return; }
  sed "s/^\.subckt $n /.subckt wwl_ls /" "$d/ext/${n}_rcx.spice" > "$d/ext/block.spice"
  NETLIST=rcx CORNERS="tt ss ff" TEMPS=27 SEEDS=1 PAIRS="1.62:1 1.98:0" JOBS=${JOBS:-3} \
    "$root/benches/wwl_ls/run.sh" short "$d/bench" /dev/null "$d/ext/block.spice" /dev/null "$arr" >"$d/bench.log" 2>&1
  awk -F'\t' 'NR==1 || $1=="wwl_underdrive"' "$d/bench/measured.tsv" > "$d/underdrive.tsv" 2>/dev/null
  tclsh "$root/signoff/spec_check.tcl" -spec "$root/spec/spec.tsv" -out "$d/spec.tsv" "$d/underdrive.tsv" >"$d/spec.log" 2>&1
  local rc=$?
  local rows; rows=$(awk -F'\t' '$1=="wwl_underdrive" {printf "%s%s/%s:%s(%s)", s, $2, $3, $6, $8; s=" "}' "$d/spec.tsv" 2>/dev/null)
  echo "$r|$rc|$rows"
}
IFS='|' read -r sr rc rows <<<"$(run_cell wwlf_ctl 'cc_w 4.65 cc_l 4.7')"
ok=no
[ "$(cut -f2-4 <<<"$sr")" = $'0\t0\tmatch' ] && [ -n "$rows" ] && ! grep -q '(FAIL)' <<<"$rows" && ok=yes
printf 'wwl_control_clean\tnone\t%s\tsignoff %s; wwl_underdrive rows of spec_check (corner/temp:mV) %s\n' "$ok" "$(cut -f2-4 <<<"$sr" | tr '\t' /)" "$rows"
IFS='|' read -r sr rc rows <<<"$(run_cell wwlf_cchalf 'cc_w 4.65 cc_l 2.35')"
caught=no
# caught: the layout is still clean (the fault is in the circuit) and spec_check fails a wwl_underdrive row
# (its exit code also counts the brief rows this small run does not measure, so the rows are read instead)
[ "$(cut -f2-4 <<<"$sr")" = $'0\t0\tmatch' ] && grep -q '(FAIL)' <<<"$rows" && caught=yes
printf 'wwl_cc_halved\tspec\t%s\tsignoff %s; wwl_underdrive rows of spec_check (corner/temp:mV) %s\n' "$caught" "$(cut -f2-4 <<<"$sr" | tr '\t' /)" "$rows"
