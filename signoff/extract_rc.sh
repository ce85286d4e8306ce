#!/usr/bin/env bash
# extract_rc.sh CELLDIR NAME OUTDIR -> OUTDIR/NAME_rcx.spice (Magic C + R extraction, signoff/extract_rc.tcl)
set -u
[ $# -eq 3 ] || { echo "usage: extract_rc.sh CELLDIR NAME OUTDIR" >&2; exit 2; }
[ -f "$1/$2.mag" ] || { echo "extract_rc: missing $1/$2.mag" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT not set}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$3"; out=$(cd "$3" && pwd); celldir=$(cd "$1" && pwd)
rm -f "$out/$2_rcx.spice"
UCT_CELLDIR=$celldir UCT_CELL=$2 UCT_OUT=$out magic -dnull -noconsole \
  -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$here/extract_rc.tcl" >"$out/extract.log" 2>&1
[ -s "$out/$2_rcx.spice" ] && grep -q "^.subckt $2 " "$out/$2_rcx.spice" || { echo "extract_rc: no $2_rcx.spice (see $out/extract.log)" >&2; exit 1; }
