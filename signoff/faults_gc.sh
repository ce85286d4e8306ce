#!/usr/bin/env bash
# Planted faults on COPIES of generated gain-cell arrays (called by signoff/faults.sh).
# Usage: faults_gc.sh WORKDIR. Prints TSV rows (no header): fault expected_catcher caught detail.
#   gc_sn_short_wbl   gca_1x1: li bridge from the active cell's storage node to its WBL contact -> LVS
#   gc_dummy_row_removed  gca_4x4: the bottom dummy row's devices and contacts erased -> layout check
#   gc_wbl_open       gca_4x4: metal2 of WBL1 cut between two via rows -> LVS
# The untouched references are checked first (DRC 0/0, LVS match, layout check clean) as the control.
# (The write-L-cut fault is a circuit fault: the retention bench catches it, see mk/retention.mk.)
set -u
work=$(mkdir -p "$1" && cd "$1" && pwd)
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
rm -rf "$work"; mkdir -p "$work/ref"
"$here/gen_cell.sh" gcarray gcf_1x1 "rows 1 cols 1" "$work/ref" >&2
"$here/gen_cell.sh" gcarray gcf_4x4 "rows 4 cols 4" "$work/ref" >&2
# frame of the default cell (nm, unmirrored cell coordinates) from the generator itself
eval "$(tclsh "$here/gc_frame.tcl")" || { echo "faults_gc: cannot read the gain-cell frame" >&2; exit 1; }
ctl=ok
for c in gcf_1x1 gcf_4x4; do
  r=$("$here/check_cell.sh" "$work/ref/$c" $c "$work/ref/w_$c")
  [ "$(cut -f2-4 <<<"$r")" = $'0\t0\tmatch' ] || ctl="$c signoff: $r"
done
JOBS=1 "$here/layoutcheck.sh" "$work/ref.tsv" "$work/reflc" "$work"/ref/gcf_* >/dev/null
nbad=$(awk -F'\t' 'NR>1 && $3!="pass"' "$work/ref.tsv" | wc -l)
[ "$nbad" -eq 0 ] || ctl="$ctl; layout check: $nbad fail"
printf 'gc_control_clean\tnone\t%s\t%s\n' "$([ "$ctl" = ok ] && echo yes || echo no)" "$ctl"

plant() {  # plant FAULT REF CATCHER EDIT
  local f=$1 ref=$2 catcher=$3 edit=$4 d="$work/$1/$2"
  mkdir -p "$d"; cp "$work/ref/$ref/$ref".{mag,sch,sym,meta} "$d/"
  if ! UCT_CELLDIR=$d UCT_CELL=$ref UCT_EDIT=$edit magic -dnull -noconsole -rcfile "$magicrc" \
       "$here/fault_edit.tcl" >"$d/edit.log" 2>&1; then
    printf '%s\t%s\tno\tedit failed\n' "$f" "$catcher"; return
  fi
  local caught=no det=""
  case $catcher in
    lvs)
      local r; r=$("$here/check_cell.sh" "$d" "$ref" "$d/../work")
      [ "$(cut -f4 <<<"$r")" != match ] && caught=yes
      det="klayout=$(cut -f2 <<<"$r") magic=$(cut -f3 <<<"$r") lvs=$(cut -f4 <<<"$r")" ;;
    layoutcheck)
      JOBS=1 "$here/layoutcheck.sh" "$d/../lc.tsv" "$d/../lcw" "$d" >/dev/null
      local fails; fails=$(awk -F'\t' 'NR>1 && $3=="fail" && $2 ~ /^gc_/ {printf "%s%s", s, $2; s=","}' "$d/../lc.tsv")
      [ -n "$fails" ] && caught=yes
      det="layoutcheck fails: ${fails:-none}" ;;
  esac
  printf '%s\t%s\t%s\t%s\n' "$f" "$catcher" "$caught" "$det"
}
# gcf_1x1: the active cell is row 1 (mirrored in y, oy = py) x column 1 (mirrored in x, ox = px):
# x -> 2px - x, y -> 2py - y. Bridge li over the write strip's contact column, from inside the SN li (local
# y sn0..pcy1) to the WBL li pad at the row's WBL edge (local y 0, pad +/-(h + li1)).
X0=$((2*px - wcx - h)); X1=$((2*px - wcx + h)); Y0=$((2*py - sn0 - 15)); Y1=$((2*py - h - li1 + 5))
plant gc_sn_short_wbl gcf_1x1 lvs "uct::paint locali $X0 $Y0 $X1 $Y1"
# gcf_4x4: bottom dummy row = y 0..py; its RBL contacts on y = py are shared with row 1 and stay
plant gc_dummy_row_removed gcf_4x4 layoutcheck "uct::box -100 -300 13800 $((py - 95)); erase pdiff,ndiff,pfethvt,nfetlvt,pdiffc,ndiffc,polycont"
# WBL1 = physical column 2 (unmirrored), x = 2px + wcx; vias at the row-pair edges y = 2py, 4py: cut at 3py
WX=$((2*px + wcx))
plant gc_wbl_open gcf_4x4 lvs "uct::box $((WX - 145)) $((3*py - 105)) $((WX + 155)) $((3*py + 95)); erase metal2"
