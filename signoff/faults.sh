#!/usr/bin/env bash
# Planted faults on copies of generated cells; each must be caught by its expected catcher.
# Usage: faults.sh WORKDIR OUT.tsv. Writes OUT.tsv (fault expected_catcher caught detail); exit 1 if any
# fault is missed. Layout-check and circuit faults of other scripts (signoff/faults_*.sh) are appended.
set -u
work=$1; out=$2
here=$(cd "$(dirname "$0")" && pwd)
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
rm -rf "$work"; mkdir -p "$work/ref"
ref=fault_ref_nmos
# reference: nfet_01v8 W=2 L=0.5 nf=4 (pitch 0.79 um; S stubs at sd0/sd2/sd4, D stubs at sd1/sd3;
# S rail y -0.42..-0.16, gate pad M1 x -0.39..-0.16)
"$here/gen_cell.sh" mos $ref "model nfet_01v8 w 2 l 0.5 nf 4 tap 1" "$work/ref" || exit 1
rows=()
plant() {  # plant NAME CATCHER EDIT
  local f=$1 catcher=$2 edit=$3 d="$work/$1"
  mkdir -p "$d"; cp "$work/ref/$ref/$ref".{mag,sch,sym} "$d/"
  if ! UCT_CELLDIR=$d UCT_CELL=$ref UCT_EDIT=$edit magic -dnull -noconsole -rcfile "$magicrc" \
       "$here/fault_edit.tcl" >"$d/edit.log" 2>&1; then
    rows+=("$f	$catcher	no	edit failed"); return
  fi
  local r; r=$("$here/check_cell.sh" "$d" "$ref" "$d/work")
  local k m l; k=$(cut -f2 <<<"$r"); m=$(cut -f3 <<<"$r"); l=$(cut -f4 <<<"$r")
  local caught=no
  case $catcher in
    drc) [[ "$k" =~ ^[0-9]+$ && "$m" =~ ^[0-9]+$ && $k -gt 0 && $m -gt 0 ]] && \
           grep -q "<category>'m1.2'</category>" "$d/work/klayout.lyrdb" && caught=yes ;;
    lvs) [ "$l" != match ] && caught=yes ;;
    lvs-property)
      [ "$l" != match ] && grep -qi "property errors" "$d/work/lvs.txt" "$d/work/netgen.log" 2>/dev/null && caught=yes ;;
  esac
  rows+=("$f	$catcher	$caught	klayout=$k magic=$m lvs=$l")
  echo "fault $f: expected $catcher, caught=$caught (klayout=$k magic=$m lvs=$l)"
}
# the untouched copy must be clean, or the faults below prove nothing
plant control_clean none 'box values 0 0 0 0'
[ "$(cut -f4 <<<"${rows[0]}")" = "klayout=0 magic=0 lvs=match" ] || { echo "faults: reference copy is not clean: ${rows[0]}" >&2; exit 1; }
unset 'rows[0]'
# (a) spacing cut: the gate pad metal1 moved 0.1 um right, to 0.09 um from the first source strap (m1.2)
# the whole gate-contact stack (poly pad, licon, li, mcon, metal1) is moved; the kit deck must flag m1.2
plant spacing_cut_m1 drc 'uct::box -410 -490 -110 -110; select area; move e 0.1um'
# (b) short: metal1 bridge from the first drain strap down onto the source rail
plant short_S_D lvs 'uct::paint metal1 820 -200 1050 0'
# (c) open: source rail cut between the first two source straps
plant open_S_rail lvs 'uct::box 400 -420 1500 -160; erase metal1'
# (d) mis-sized device: the top 0.5 um of all four fingers' diffusion removed (W 2 -> 1.5 um), gate poly kept
plant missized_W lvs-property 'uct::box -10 1500 3500 2000; erase ndiff,nfet,ndiffc; foreach gx {290 1080 1870 2660} { uct::paint poly $gx 1500 [expr {$gx+500}] 2000 }'
# the other fault scripts (signoff/faults_*.sh) are independent (own work folder, read-only inputs): run JOBS of
# them at once, each into its own rows file, and append the rows in name order (same report as one at a time)
scripts=()
for s in "$here"/faults_*.sh; do [ -x "$s" ] && scripts+=("$s"); done
for s in "${scripts[@]}"; do
  n=$(basename "$s" .sh); rm -f "$work/$n.rows" "$work/$n.rc"
  ( "$s" "$work/$n" >"$work/$n.rows.tmp" 2>"$work/$n.err"; echo $? >"$work/$n.rc"; mv "$work/$n.rows.tmp" "$work/$n.rows" ) &
  while [ "$(jobs -rp | wc -l)" -ge "${JOBS:-2}" ]; do wait -n; done
done
wait
{
  printf 'fault\texpected_catcher\tcaught\tdetail\n'
  printf '%s\n' "${rows[@]}"
  for s in "${scripts[@]}"; do
    n=$(basename "$s" .sh)
    cat "$work/$n.err" >&2
    # a script that wrote no rows file at all is a missed fault set, not a silent pass
    if [ -f "$work/$n.rows" ]; then cat "$work/$n.rows"; else printf '%s\tits own\tno\tscript wrote no rows (exit %s)\n' "$n" "$(cat "$work/$n.rc" 2>/dev/null || echo '?')"; fi
  done
} >"$out.tmp"
mv "$out.tmp" "$out"
awk -F'\t' 'NR>1 && $3!="yes" {bad=1; print "MISSED: " $0} END {exit bad}' "$out"
