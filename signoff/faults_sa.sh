#!/usr/bin/env bash
# Planted faults of the latch sense amplifier (blocks/sa.tcl; called by signoff/faults.sh, read by
# tests/t_92_sa_faults.sh). Usage: faults_sa.sh WORKDIR. Prints TSV rows (no header):
#   fault expected_catcher caught detail
#   sa_control_clean   the reference cell (sa_strongarm of signoff/cellsets/sa.tsv): DRC 0/0, LVS match, layout
#                      check clean and sa_offset_3sigma within its limit - the control; without it the faults
#                      below prove nothing
#   sa_pair_halved     one sense-pair device (the INP side) at half its W in the extracted netlist
#                      (analysis/sa_netlist.tcl -fault halfA) -> sa_offset_3sigma must exceed its limit
#   sa_ring_removed    the guard ring erased from a copy of the layout (tap, tap contacts, li, mcon and metal1
#                      of the ring band, from the ring box the generator records in .meta) -> layout check
#   sa_dummy_removed   the left dummy of the top row erased (its channel) -> layout check (dummies_row_ends)
#   sa_finger_removed  one finger of the INP input device erased (its channel) -> layout check (centroid)
# The offset runs are the CI short form at one condition: tt, 27 C, VDD 1.98 V (the largest offset),
# N = SA_FAULT_N (default 40) fixed seeds from 1, extracted netlist.
set -u
work=$(mkdir -p "$1" && cd "$1" && pwd)
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
N=${SA_FAULT_N:-40}
rm -rf "$work"; mkdir -p "$work/ref"
name=saf
params=$(awk -F'\t' '$1=="sa_strongarm" {print $3}' "$root/signoff/cellsets/sa.tsv")
limit=$(awk -F'\t' '$1=="sa_offset_3sigma" {print $4}' "$root/spec/spec.tsv" | tr -d '<=')
row() { printf '%s\t%s\t%s\t%s\n' "$@"; }
if ! "$here/gen_cell.sh" sa $name "$params" "$work/ref" >"$work/gen.log" 2>&1; then
  row sa_control_clean none no "generation failed: $(tail -1 "$work/gen.log")"; exit 0
fi
ctl=ok
r=$("$here/check_cell.sh" "$work/ref/$name" $name "$work/ref/work")
[ "$(cut -f2-4 <<<"$r")" = $'0\t0\tmatch' ] || ctl="signoff: $r"
JOBS=1 "$here/layoutcheck.sh" "$work/ref_lc.tsv" "$work/ref_lcw" "$work/ref/$name" >/dev/null
nbad=$(awk -F'\t' 'NR>1 && $3!="pass"' "$work/ref_lc.tsv" | wc -l)
[ "$nbad" -eq 0 ] || ctl="$ctl; layout check: $nbad fail"
"$here/extract_rc.sh" "$work/ref/$name" $name "$work/ext" >/dev/null 2>&1 || ctl="$ctl; extraction failed"
mc() {  # mc TAG FAULT -> prints the offset figure (mV) of tt/27/1.98
  tclsh "$root/analysis/sa_mc.tcl" -cell $name -celldir "$work/ref/$name" -extdir "$work/ext" -run "$work/mc_$1" \
    -out "$work/mc_$1.tsv" -views ext -corners tt -temps 27 -vdds 1.98 -n "$N" -seed 1 -fault "$2" -jobs 1 \
    >"$work/mc_$1.log" 2>&1 || { echo ERR; return; }
  awk -F'\t' 'NR==2 {print ($11 > 0 ? ">" : "") $9}' "$work/mc_$1.tsv"
}
over() { awk -v x="$1" -v l="$limit" 'BEGIN { v = x; c = sub(/^>/, "", v); exit !(x != "ERR" && (c || v+0 >= l+0)) }'; }
c_off=$(mc control none)
if [ "$c_off" = ERR ] || over "$c_off"; then ctl="$ctl; control offset $c_off mV not below $limit mV"; fi
row sa_control_clean none "$([ "$ctl" = ok ] && echo yes || echo no)" "$ctl; control sa_offset_3sigma $c_off mV (limit <$limit, N=$N, tt 27 C 1.98 V)"

f_off=$(mc halfA halfA)
row sa_pair_halved sa_offset_3sigma "$(over "$f_off" && echo yes || echo no)" \
  "INP device at half W: sa_offset_3sigma $f_off mV (limit <$limit; control $c_off mV)"

# layout faults on copies: the Tcl edit is computed from the .meta the generator wrote (ring box, fingers)
layout_fault() {  # layout_fault FAULT CHECK_REGEX TCL_PRODUCING_EDIT
  local f=$1 re=$2 d="$work/$1/$name"
  mkdir -p "$d"; cp "$work/ref/$name/$name".{mag,sch,sym,meta} "$d/"
  local edit; edit=$(META="$d/$name.meta" tclsh <<<"set f [open \$env(META)]; set m [read \$f]; close \$f; $3")
  if ! UCT_CELLDIR=$d UCT_CELL=$name UCT_EDIT=$edit magic -dnull -noconsole -rcfile "$magicrc" \
       "$here/fault_edit.tcl" >"$work/$f.edit.log" 2>&1; then
    row "$f" layoutcheck no "edit failed: $(tail -1 "$work/$f.edit.log")"; return
  fi
  JOBS=1 "$here/layoutcheck.sh" "$work/$f.lc.tsv" "$work/$f.lcw" "$d" >/dev/null
  local fails; fails=$(awk -F'\t' -v re="$re" 'NR>1 && $3=="fail" && $2 ~ re {printf "%s%s", s, $2; s=","}' "$work/$f.lc.tsv")
  row "$f" layoutcheck "$([ -n "$fails" ] && echo yes || echo no)" "layout check fails: ${fails:-none}"
}
# channel of one finger {letter x y w l} (nm): erase the transistor types over it
chan='proc chan {fg} { lassign $fg s x y w l; set x [expr {round($x)}]; set y [expr {round($y)}]
  return "uct::box [expr {$x - $l/2 - 5}] [expr {$y - $w/2 - 5}] [expr {$x + $l/2 + 5}] [expr {$y + $w/2 + 5}]; erase nfet,pfet,nfetlvt; " }'
layout_fault sa_ring_removed '^ring_' '
lassign [dict get $m ring tap] x0 y0 x1 y1
lassign [dict get $m ring hole] h0 g0 h1 g1
set out ""
foreach b [list [list $x0 $y0 $x1 $g0] [list $x0 $g1 $x1 $y1] [list $x0 $y0 $h0 $y1] [list $h1 $y0 $x1 $y1]] {
    append out "uct::box [join $b]; erase psubdiff,psubdiffcont,locali,viali,metal1; "
}
puts $out'
layout_fault sa_dummy_removed '^dummies' "$chan"'
set top [tcl::mathfunc::max {*}[lmap f [dict get $m fingers] {lindex $f 2}]]
set best {}
foreach f [dict get $m fingers] { if {[lindex $f 0] eq "D" && abs([lindex $f 2] - $top) < 1000 && ($best eq {} || [lindex $f 1] < [lindex $best 1])} { set best $f } }
puts [chan $best]'
layout_fault sa_finger_removed '^centroid$' "$chan"'
foreach f [dict get $m fingers] { if {[lindex $f 0] eq "A"} { puts [chan $f]; break } }'
