#!/usr/bin/env bash
# CACE datasheet of the WWL level shifter: run_cace.sh DOCDIR [SOURCE]   (SOURCE rcx (default) or schematic)
# Builds the CACE project under build/wwl_ls/cace from the project's own netlists (the block's Magic RC
# extraction, build/extract/wwl_ls, and its xschem sign-off netlist; milliohm extraction resistors merged by
# benches/wwl_ls/rmerge.tcl) and the WWL0 load cut from the extracted 16x16 array (wwl_load.tcl), writes the
# testbench template (mk_template.tcl), runs the pinned CACE (signoff/setup.sh installs it; PDK_ROOT must be
# set) and writes DOCDIR/wwl_ls_datasheet.md and DOCDIR/wwl_ls_cace/*.png (shared setup: benches/cace_common.sh).
set -u
[ $# -ge 1 ] || { echo "usage: run_cace.sh DOCDIR [rcx|schematic]" >&2; exit 2; }
docs=$(mkdir -p "$1" && cd "$1" && pwd); src=${2:-rcx}
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../../.." && pwd)
. "$root/benches/cace_common.sh"
cace_env || exit 1
b=$root/build/wwl_ls/cace
# overrides (defaults: the make targets): WWL_CELLDIR WWL_RCX WWL_SCH WWL_ARRAY WWL_YAML
cells=${WWL_CELLDIR:-$root/build/cells/wwl_ls}
rcx=${WWL_RCX:-$root/build/extract/wwl_ls/wwl_ls_rcx.spice}; sch=${WWL_SCH:-$root/build/work/wwl_ls/wwl_ls_sch.spice}
arr=${WWL_ARRAY:-$root/build/extract/gca_16x16/gca_16x16_rcx.spice}
[ -s "$arr" ] || { echo "run_cace: missing $arr (make wwl-ls)" >&2; exit 1; }
cace_project "$b" wwl_ls "$cells" "${WWL_YAML:-$here/wwl_ls.yaml}" || exit 1
tclsh "$root/benches/wwl_ls/rmerge.tcl" "$rcx" "$b/wwl_ls_rcx_merged.spice" >/dev/null || exit 1
cace_netlists "$b" wwl_ls "$b/wwl_ls_rcx_merged.spice" "$sch" || exit 1
tclsh "$root/benches/wwl_ls/wwl_load.tcl" "$arr" "$b/templates/wwl_load.raw.spice" >/dev/null || exit 1
tclsh "$root/benches/wwl_ls/rmerge.tcl" "$b/templates/wwl_load.raw.spice" "$b/templates/wwl_load.spice" >/dev/null || exit 1
tclsh "$here/mk_template.tcl" "$b/templates/wwl_load.spice" "$b/templates/wwl_bench.sch" -seeds "1 2" || exit 1
cace_run "$b" wwl_ls "$src"; rc=$?
cace_publish "$b" wwl_ls "$src" "$docs" || rc=1
tail -30 "$b/cace.log"
exit $rc
