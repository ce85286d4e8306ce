#!/usr/bin/env bash
# Planted faults of the read-path blocks (blocks/rp_*.tcl; called by signoff/faults.sh, read by
# tests/t_18_faults.sh and tests/t_94_rp_layout.sh). Usage: faults_rp.sh WORKDIR. Prints TSV rows (no header):
#   rp_control_clean     rp_ref and rp_iso as in signoff/cellsets/read_path.tsv: DRC 0/0, LVS match, layout check
#                        clean - the control; without it the faults below prove nothing
#   rp_ref_sn_short      rp_ref: li bridge from the reference cell's storage node SNREF to its write bit line
#                        (the equalized node E) -> LVS
#   rp_iso_finger_removed  rp_iso: one finger of the RBL-side isolation nfet erased (its channel) -> layout
#                        check centroid_rows
# Edit coordinates come from the .meta the generators wrote (array origin and cell frame, finger positions).
set -u
work=$(mkdir -p "$1" && cd "$1" && pwd)
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
rm -rf "$work"; mkdir -p "$work/ref"
row() { printf '%s\t%s\t%s\t%s\n' "$@"; }
ctl=ok
for c in rp_ref rp_iso; do
  params=$(awk -F'\t' -v n=$c '$1==n {print $3}' "$root/signoff/cellsets/read_path.tsv")
  if ! "$here/gen_cell.sh" $c $c "$params" "$work/ref" >"$work/gen_$c.log" 2>&1; then
    row rp_control_clean none no "generation of $c failed: $(tail -1 "$work/gen_$c.log")"; exit 0
  fi
done
r=$("$here/check_cell.sh" "$work/ref/rp_ref" rp_ref "$work/ref/w_rp_ref")
[ "$(cut -f2-4 <<<"$r")" = $'0\t0\tmatch' ] || ctl="rp_ref signoff: $r"
JOBS=1 "$here/layoutcheck.sh" "$work/ref_lc.tsv" "$work/ref_lcw" "$work/ref/rp_iso" >/dev/null
nbad=$(awk -F'\t' 'NR>1 && $3!="pass"' "$work/ref_lc.tsv" | wc -l)
grep -q $'\tcentroid_rows\tpass' "$work/ref_lc.tsv" || ctl="$ctl; rp_iso centroid_rows not passing"
[ "$nbad" -eq 0 ] || ctl="$ctl; rp_iso layout check: $nbad fail"
row rp_control_clean none "$([ "$ctl" = ok ] && echo yes || echo no)" "$ctl"

copy() {  # copy FAULT CELL -> dir of the copy
  local d="$work/$1/$2"; mkdir -p "$d"; cp "$work/ref/$2/$2".{mag,sch,sym,meta} "$d/"; echo "$d"
}
edit() {  # edit DIR CELL TCL_PRODUCING_EDIT
  local e; e=$(META="$1/$2.meta" tclsh <<<"set f [open \$env(META)]; set m [read \$f]; close \$f; $3")
  UCT_CELLDIR=$1 UCT_CELL=$2 UCT_EDIT=$e magic -dnull -noconsole -rcfile "$magicrc" "$here/fault_edit.tcl" >"$1/edit.log" 2>&1
}
# rp_ref: the reference cell is the 1x1 array's active cell (physical row 1 and column 1, both mirrored):
# x -> ax + 2px - x, y -> ay + 2py - y. li over the write strip's contact column from inside the SN li (local
# y sn0..pcy1) to the WBL (E) li pad at the row's WBL edge (local y 0, pad +/-(h + li1)).
d=$(copy rp_ref_sn_short rp_ref)
if edit "$d" rp_ref '
lassign [dict get $m array_origin] ax ay
dict with m ref_frame {}
set li1 80
puts "uct::paint locali [expr {$ax + 2*$px - $wcx - $h}] [expr {$ay + 2*$py - $sn0 - 15}] [expr {$ax + 2*$px - $wcx + $h}] [expr {$ay + 2*$py - $h - $li1 + 5}]"'; then
  r=$("$here/check_cell.sh" "$d" rp_ref "$d/../work")
  row rp_ref_sn_short lvs "$([ "$(cut -f4 <<<"$r")" != match ] && echo yes || echo no)" \
    "SNREF bridged to E in li: klayout=$(cut -f2 <<<"$r") magic=$(cut -f3 <<<"$r") lvs=$(cut -f4 <<<"$r")"
else
  row rp_ref_sn_short lvs no "edit failed: $(tail -1 "$d/edit.log")"
fi
# rp_iso: erase the channel of the first finger of the RBL-side isolation nfet (XNA*; nfet_01v8_lvt = Magic nfetlvt,
# both channel types erased so that the fault holds whichever model iso_nmodel gives)
d=$(copy rp_iso_finger_removed rp_iso)
if edit "$d" rp_iso '
foreach fg [dict get $m fingers] { lassign $fg s x y w l; if {[string match XNA* $s]} break }
set x [expr {round($x)}]; set y [expr {round($y)}]
puts "uct::box [expr {$x - $l/2 - 5}] [expr {$y - $w/2 - 5}] [expr {$x + $l/2 + 5}] [expr {$y + $w/2 + 5}]; erase nfet; erase nfetlvt"'; then
  JOBS=1 "$here/layoutcheck.sh" "$d/../lc.tsv" "$d/../lcw" "$d" >/dev/null
  fails=$(awk -F'\t' 'NR>1 && $3=="fail" {printf "%s%s", s, $2; s=","}' "$d/../lc.tsv")
  row rp_iso_finger_removed layoutcheck "$(grep -q $'\tcentroid_rows\tfail' "$d/../lc.tsv" && echo yes || echo no)" "layout check fails: ${fails:-none}"
else
  row rp_iso_finger_removed layoutcheck no "edit failed: $(tail -1 "$d/edit.log")"
fi
