#!/usr/bin/env bash
# CACE datasheet of the WWL level shifter: run_cace.sh DOCDIR [SOURCE]   (SOURCE rcx (default) or schematic)
# Builds the CACE project under build/wwl_ls/cace from the project's own netlists (the block's Magic RC
# extraction, build/extract/wwl_ls, and its xschem sign-off netlist; milliohm extraction resistors merged by
# benches/wwl_ls/rmerge.tcl) and the WWL0 load cut from the extracted 16x16 array (wwl_load.tcl), writes the
# testbench template (mk_template.tcl), runs the pinned CACE (signoff/setup.sh installs it; PDK_ROOT must be
# set) and copies the markdown datasheet and its plots to DOCDIR/wwl_ls_datasheet.md and DOCDIR/*.png.
set -u
docs=$(mkdir -p "$1" && cd "$1" && pwd); src=${2:-rcx}
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must be set for CACE}"; export PDK_ROOT PDK=sky130A
python3 -c "import cace" 2>/dev/null || { echo "run_cace: cace not installed (make setup)" >&2; exit 1; }
b=$root/build/wwl_ls/cace
# overrides (defaults: the make targets): WWL_CELLDIR WWL_RCX WWL_SCH WWL_ARRAY WWL_YAML
cells=${WWL_CELLDIR:-$root/build/cells/wwl_ls}
rcx=${WWL_RCX:-$root/build/extract/wwl_ls/wwl_ls_rcx.spice}; sch=${WWL_SCH:-$root/build/work/wwl_ls/wwl_ls_sch.spice}
arr=${WWL_ARRAY:-$root/build/extract/gca_16x16/gca_16x16_rcx.spice}
yml=${WWL_YAML:-$here/wwl_ls.yaml}
for f in $rcx $sch $arr $cells/wwl_ls.sym $yml; do [ -s "$f" ] || { echo "run_cace: missing $f (make wwl-ls)" >&2; exit 1; }; done
rm -rf "$b"; mkdir -p "$b"/{xschem,magic,netlist/rcx,netlist/schematic,netlist/layout,templates,documentation}
cp "$yml" "$b/wwl_ls.yaml"
cp "$cells/wwl_ls".{sym,sch} "$b/xschem/"
cp "$cells/wwl_ls.mag" "$b/magic/"
touch -d '2000-01-01' "$b/magic/wwl_ls.mag"          # the netlists below are the up-to-date extraction
tclsh "$root/benches/wwl_ls/rmerge.tcl" "$rcx" "$b/netlist/rcx/wwl_ls.spice" >/dev/null
cp "$sch" "$b/netlist/schematic/wwl_ls.spice"
cp "$b/netlist/rcx/wwl_ls.spice" "$b/netlist/layout/wwl_ls.spice"
tclsh "$root/benches/wwl_ls/wwl_load.tcl" "$arr" "$b/templates/wwl_load.raw.spice" >/dev/null
tclsh "$root/benches/wwl_ls/rmerge.tcl" "$b/templates/wwl_load.raw.spice" "$b/templates/wwl_load.spice" >/dev/null
tclsh "$here/mk_template.tcl" "$b/templates/wwl_load.spice" "$b/templates/wwl_bench.sch" -seeds "1 2"
cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$b/.spiceinit"
cd "$b" && cace wwl_ls.yaml -s "$src" -j "${JOBS:-4}" --no-progress-bar > "$b/cace.log" 2>&1; rc=$?
mkdir -p "$docs"
if [ -f "$b/documentation/wwl_ls_$src.md" ]; then
  cp "$b/documentation/wwl_ls_$src.md" "$docs/wwl_ls_datasheet.md"
  # plots and the layout/schematic pictures CACE draws, next to the markdown
  for f in $(find "$b/documentation" -name '*.png' -o -name '*.svg'); do cp "$f" "$docs/"; done
  sed -i -E "s#\(([^()]*/)?([^/()]+\.(png|svg))\)#(\2)#g" "$docs/wwl_ls_datasheet.md"
fi
tail -30 "$b/cace.log"
exit $rc
