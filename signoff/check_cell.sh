#!/usr/bin/env bash
# Sign off one cell directory: Magic drc(full) + GDS + extraction, KLayout sky130A_mr.drc (feol beol
# offgrid), xschem LVS netlist, netgen LVS. Prints one TSV row: cell klayout_drc magic_drc lvs area_um2.
# Usage: check_cell.sh CELLDIR NAME WORKDIR
set -u
celldir=$(cd "$1" && pwd) || { echo "check_cell: no cell directory '$1'" >&2; exit 2; }
name=$2
work=$(mkdir -p "$3" && cd "$3" && pwd)
[ -f "$celldir/$name.mag" ] || { echo "check_cell: missing $celldir/$name.mag" >&2; exit 2; }
[ -f "$celldir/$name.sch" ] || { echo "check_cell: missing $celldir/$name.sch" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT not set}"
tech=$PDK_ROOT/sky130A/libs.tech
rm -f "$work"/*.gds "$work"/*.spice "$work"/*.lyrdb "$work"/*.txt "$work"/*.ext

UCT_CELLDIR=$celldir UCT_CELL=$name UCT_OUT=$work \
  magic -dnull -noconsole -rcfile $tech/magic/sky130A.magicrc "$here/magic_check.tcl" >"$work/magic.log" 2>&1
mdrc=$(head -1 "$work/magic_drc.txt" 2>/dev/null || echo ERR)

if [ -f "$work/$name.gds" ]; then
  klayout -b -r $tech/klayout/drc/sky130A_mr.drc -rd input="$work/$name.gds" -rd top_cell="$name" \
    -rd report="$work/klayout.lyrdb" -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >"$work/klayout.log" 2>&1
  if [ -f "$work/klayout.lyrdb" ]; then kdrc=$(grep -c '<item>' "$work/klayout.lyrdb"); else kdrc=ERR; fi
else
  kdrc=ERR
fi

xschem -n -s -q -x --rcfile $tech/xschem/xschemrc --tcl "set top_is_subckt 1; set lvs_netlist 1" \
  -o "$work" -N "${name}_sch.spice" "$celldir/$name.sch" >"$work/xschem.log" 2>&1
lvs=fail
if [ -f "$work/${name}_lay.spice" ] && [ -f "$work/${name}_sch.spice" ]; then
  netgen -batch lvs "$work/${name}_lay.spice $name" "$work/${name}_sch.spice $name" \
    $tech/netgen/sky130A_setup.tcl "$work/lvs.txt" >"$work/netgen.log" 2>&1
  if grep -q "Circuits match uniquely" "$work/lvs.txt" 2>/dev/null && \
     ! grep -qi "property errors were found\|There were property errors" "$work/lvs.txt" "$work/netgen.log"; then
    lvs=match
  elif grep -q "has no elements and/or nodes.  Not checked" "$work/lvs.txt" 2>/dev/null && \
       grep -q "Cell pin lists are equivalent" "$work/lvs.txt" && \
       ! grep -qv '^\s*$\|^\*\|^\.subckt\|^\.ends\|^\.end\|^+' "$work/${name}_lay.spice" "$work/${name}_sch.spice"; then
    # Deviceless cell (e.g. a standalone guard ring): netgen does not compare circuits without
    # elements; both netlists hold no device line and netgen found the pin lists equivalent.
    lvs=match
  fi
fi
area=$(awk '{printf "%.3f", ($3-$1)*($4-$2)}' "$work/bbox.txt" 2>/dev/null || echo 0)
printf '%s\t%s\t%s\t%s\t%s\n' "$name" "$kdrc" "$mdrc" "$lvs" "$area"
