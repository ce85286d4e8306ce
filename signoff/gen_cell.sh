#!/usr/bin/env bash
# Generate one cell: gen_cell.sh FAMILY NAME 'PARAMS-DICT' OUTROOT -> OUTROOT/NAME/{NAME.mag,.sym,.sch,.meta}
set -u
[ $# -eq 4 ] || { echo "usage: gen_cell.sh FAMILY NAME PARAMS OUTROOT" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$4"
log=$(mktemp)
UCT_FAMILY=$1 UCT_NAME=$2 UCT_PARAMS=$3 UCT_OUTROOT=$(cd "$4" && pwd) \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$here/gen.tcl" >"$log" 2>&1
rc=$?
if [ $rc -ne 0 ] || grep -q '^ERROR:' "$log"; then
  grep '^ERROR:' "$log" >&2 || tail -5 "$log" >&2
  rm -f "$log"; exit 1
fi
rm -f "$log"
[ -f "$4/$2/$2.mag" ] || { echo "gen_cell: $2.mag was not written" >&2; exit 1; }
