#!/usr/bin/env bash
# CACE datasheet of the latch sense amplifier: run_cace.sh DOCDIR [SOURCE [CACE options...]]  (SOURCE rcx (default)
# or schematic). Builds the CACE project under build/sa/cace from the project's own netlists: the extracted C+R
# netlist of signoff/extract_rc.sh (build/extract/sa_strongarm) and the generator's schematic, both through
# analysis/sa_netlist.tcl (one instance per finger, resistors >= 50 ohm kept; the gate sources at 0 V), runs the
# pinned CACE (signoff/setup.sh) and copies the markdown datasheet and its plots to DOCDIR/sa_datasheet.md and
# DOCDIR/sa_cace/.
set -u
docs=$1; src=${2:-rcx}; shift; [ $# -gt 0 ] && shift; extra=("$@")
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must be set for CACE}"; export PDK_ROOT PDK=sky130A
python3 -c "import cace" 2>/dev/null || { echo "run_cace: cace not installed (make setup)" >&2; exit 1; }
n=sa_strongarm; b=$root/build/sa/cace
rcx=$root/build/extract/$n/${n}_rcx.spice; rex=$root/build/extract/$n/$n.res.ext
for f in $rcx $rex $root/build/cells/$n/$n.sch $root/build/cells/$n/$n.sym; do [ -s "$f" ] || { echo "run_cace: missing $f (make sa-extract)" >&2; exit 1; }; done
rm -rf "$b"; mkdir -p "$b"/{xschem,magic,netlist/rcx,netlist/schematic,netlist/layout,templates,documentation}
cp "$here/sa.yaml" "$b/"; cp "$here"/templates/*.sch "$b/templates/"
cp "$root/build/cells/$n/$n".{sym,sch} "$b/xschem/"; cp "$root/build/cells/$n/$n.mag" "$b/magic/"
touch -d '2000-01-01' "$b/magic/$n.mag"          # the netlists below are the up-to-date extraction
xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" --tcl "set top_is_subckt 1" \
  -o "$b" -N sch_raw.spice "$root/build/cells/$n/$n.sch" >/dev/null 2>&1
prep() {  # prep IN OUT [resext]
  local a=(-in "$1" -cell $n -out "$2.tmp" -fingers "$2.fingers" -rth 50 -merge 0)
  [ -n "${3:-}" ] && a+=(-resext "$3")
  tclsh "$root/analysis/sa_netlist.tcl" "${a[@]}" >/dev/null && sed "s/sa_dut/$n/g" "$2.tmp" >"$2" && rm -f "$2.tmp"
}
prep "$rcx" "$b/netlist/rcx/$n.spice" "$rex" || exit 1
prep "$b/sch_raw.spice" "$b/netlist/schematic/$n.spice" || exit 1
cp "$b/netlist/rcx/$n.spice" "$b/netlist/layout/$n.spice"
cd "$b" && cace sa.yaml -s "$src" -j "${JOBS:-4}" --no-progress-bar "${extra[@]}" > "$b/cace.log" 2>&1; rc=$?
mkdir -p "$docs/sa_cace"
if [ -f "$b/documentation/${n}_$src.md" ]; then
  cp "$b/documentation/${n}_$src.md" "$docs/sa_datasheet.md"
  [ -d "$b/documentation/$n/$src" ] && cp "$b/documentation/$n/$src"/*.png "$docs/sa_cace/" 2>/dev/null
  sed -i "s#documentation/$n/$src/#sa_cace/#g; s#$n/$src/#sa_cace/#g" "$docs/sa_datasheet.md"
fi
tail -30 "$b/cace.log"
exit $rc
