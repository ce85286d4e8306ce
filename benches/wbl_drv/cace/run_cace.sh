#!/usr/bin/env bash
# CACE datasheet of the WBL driver: run_cace.sh DOCDIR [SOURCE [CACE options...]]  (SOURCE rcx (default) or schematic)
# Builds the CACE project under build/wbl_drv/cace from the project's own netlists (signoff/extract_rc.sh
# extraction and the xschem sign-off netlist, both through benches/wbl_drv/prep.tcl) and the WBL column load
# (benches/wbl_drv/load_netlist.tcl), runs the pinned CACE (signoff/setup.sh installs it) and copies the
# markdown datasheet and its plots to DOCDIR/wbl_drv_datasheet.md and DOCDIR/wbl_drv_cace/.
set -u
docs=$1; src=${2:-rcx}; shift; [ $# -gt 0 ] && shift; extra=("$@")
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must be set for CACE}"; export PDK_ROOT PDK=sky130A
command -v cace >/dev/null || python3 -c "import cace" 2>/dev/null || { echo "run_cace: cace not installed (make setup)" >&2; exit 1; }
b=$root/build/wbl_drv/cace
rcx=$root/build/extract/wbl_drv/wbl_drv_rcx.spice; sch=$root/build/work/wbl_drv/wbl_drv_sch.spice
load=$root/build/extract/gca_16x16/gca_16x16_rcx.spice
for f in $rcx $sch $load $root/build/cells/wbl_drv/wbl_drv.sym; do [ -s "$f" ] || { echo "run_cace: missing $f (make wbl-drv)" >&2; exit 1; }; done
rm -rf "$b"; mkdir -p "$b"/{xschem,magic,netlist/rcx,netlist/schematic,netlist/layout,templates,documentation}
cp "$here/wbl_drv.yaml" "$b/"
cp "$here"/templates/*.sch "$b/templates/"
cp "$root/build/cells/wbl_drv/wbl_drv".{sym,sch} "$b/xschem/"
cp "$root/build/cells/wbl_drv/wbl_drv.mag" "$b/magic/"
touch -d '2000-01-01' "$b/magic/wbl_drv.mag"          # the netlists below are the up-to-date extraction
tclsh "$root/benches/wbl_drv/prep.tcl" "$rcx" "$b/netlist/rcx/wbl_drv.spice" >/dev/null
tclsh "$root/benches/wbl_drv/prep.tcl" "$sch" "$b/netlist/schematic/wbl_drv.spice" >/dev/null
cp "$b/netlist/rcx/wbl_drv.spice" "$b/netlist/layout/wbl_drv.spice"
tclsh "$root/benches/wbl_drv/load_netlist.tcl" "$load" "$b/templates/wbl_load.spice" >/dev/null
# wrapper: the column with WBL0 on pin WBL, other bit lines at 0, every word/read line at VDD (hold)
tclsh <<TCL > "$b/templates/wbl_col.spice"
set f [open $b/templates/wbl_load.spice]; set hdr ""
while {[gets \$f l] >= 0} { if {[string match ".subckt *" \$l]} { set hdr \$l; break } }
close \$f
set m {}
foreach p [lrange \$hdr 2 end] { switch -glob -- \$p { WBL0 { lappend m WBL } WBL* - VSS { lappend m 0 } default { lappend m VDD } } }
puts ".include $b/templates/wbl_load.spice\n.subckt wbl_col WBL VDD\nXL [join \$m { }] wbl_load\n.ends wbl_col"
TCL
cd "$b" && cace wbl_drv.yaml -s "$src" -j "${JOBS:-4}" --no-progress-bar "${extra[@]}" > "$b/cace.log" 2>&1; rc=$?
mkdir -p "$docs/wbl_drv_cace"
if [ -f "$b/documentation/wbl_drv_$src.md" ]; then
  cp "$b/documentation/wbl_drv_$src.md" "$docs/wbl_drv_datasheet.md"
  [ -d "$b/documentation/wbl_drv/$src" ] && cp "$b/documentation/wbl_drv/$src"/*.png "$docs/wbl_drv_cace/" 2>/dev/null
  sed -i "s#documentation/wbl_drv/$src/#wbl_drv_cace/#g; s#wbl_drv/$src/#wbl_drv_cace/#g" "$docs/wbl_drv_datasheet.md"
fi
[ -f "$root/build/reports/wbl_drv_follower.png" ] && cp "$root/build/reports/wbl_drv_follower.png" "$docs/wbl_drv_follower.png"
tail -30 "$b/cace.log"
exit $rc
