#!/usr/bin/env bash
# CACE datasheet of the WBL driver: run_cace.sh DOCDIR [SOURCE [CACE options...]]  (SOURCE rcx (default) or schematic)
# Builds the CACE project under build/wbl_drv/cace from the project's own netlists (signoff/extract_rc.sh
# extraction and the xschem sign-off netlist, both through benches/wbl_drv/prep.tcl) and the WBL column load
# (benches/wbl_drv/load_netlist.tcl), runs the pinned CACE (signoff/setup.sh installs it) and writes
# DOCDIR/wbl_drv_datasheet.md, DOCDIR/wbl_drv_cace/*.png and DOCDIR/wbl_drv_follower.png (the project's
# follower-range plot; shared setup: benches/cace_common.sh).
set -u
[ $# -ge 1 ] || { echo "usage: run_cace.sh DOCDIR [rcx|schematic [CACE options]]" >&2; exit 2; }
docs=$(mkdir -p "$1" && cd "$1" && pwd); src=${2:-rcx}; shift; [ $# -gt 0 ] && shift; extra=("$@")
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../../.." && pwd)
. "$root/benches/cace_common.sh"
cace_env || exit 1
b=$root/build/wbl_drv/cace
rcx=$root/build/extract/wbl_drv/wbl_drv_rcx.spice; sch=$root/build/work/wbl_drv/wbl_drv_sch.spice
load=$root/build/extract/gca_16x16/gca_16x16_rcx.spice
for f in $rcx $sch $load; do [ -s "$f" ] || { echo "run_cace: missing $f (make wbl-drv)" >&2; exit 1; }; done
cace_project "$b" wbl_drv "$root/build/cells/wbl_drv" "$here/wbl_drv.yaml" || exit 1
cp "$here"/templates/*.sch "$b/templates/"
tclsh "$root/benches/wbl_drv/prep.tcl" "$rcx" "$b/wbl_drv_rcx_prep.spice" >/dev/null || exit 1
tclsh "$root/benches/wbl_drv/prep.tcl" "$sch" "$b/wbl_drv_sch_prep.spice" >/dev/null || exit 1
cace_netlists "$b" wbl_drv "$b/wbl_drv_rcx_prep.spice" "$b/wbl_drv_sch_prep.spice" || exit 1
tclsh "$root/benches/wbl_drv/load_netlist.tcl" "$load" "$b/templates/wbl_load.spice" >/dev/null || exit 1
# wrapper: the column with WBL0 on pin WBL, other bit lines at 0, every word/read line at VDD (hold)
tclsh <<TCL > "$b/templates/wbl_col.spice"
set f [open $b/templates/wbl_load.spice]; set hdr ""
while {[gets \$f l] >= 0} { if {[string match ".subckt *" \$l]} { set hdr \$l; break } }
close \$f
set m {}
foreach p [lrange \$hdr 2 end] { switch -glob -- \$p { WBL0 { lappend m WBL } WBL* - VSS { lappend m 0 } default { lappend m VDD } } }
puts ".include $b/templates/wbl_load.spice\n.subckt wbl_col WBL VDD\nXL [join \$m { }] wbl_load\n.ends wbl_col"
TCL
cace_run "$b" wbl_drv "$src" "${extra[@]}"; rc=$?
cace_publish "$b" wbl_drv "$src" "$docs" || rc=1
if [ -f "$root/build/reports/wbl_drv_follower.png" ]; then cp "$root/build/reports/wbl_drv_follower.png" "$docs/wbl_drv_follower.png"
else echo "run_cace: no build/reports/wbl_drv_follower.png (make wbl-drv)" >&2; rc=1; fi
tail -30 "$b/cace.log"
exit $rc
