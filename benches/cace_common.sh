# cace_common.sh - the setup both block datasheets share (sourced by benches/wwl_ls/cace/run_cace.sh and
# benches/wbl_drv/cace/run_cace.sh; docs/wwl_ls.md, docs/wbl_drv.md).
#   cace_env                      PDK_ROOT set explicitly (CACE needs it), PDK=sky130A, the pinned cace importable
#   cace_project DIR CELL CELLDIR YAML
#                                 a fresh CACE project tree in DIR: the datasheet YAML, the block's symbol and
#                                 schematic (xschem/), its layout (magic/, dated 2000 so CACE uses the netlists
#                                 below instead of re-extracting) and empty netlist/{rcx,schematic,layout},
#                                 templates/, documentation/ folders, and the kit's spinit as .spiceinit (benches/spiceinit.tcl: one thread)
#   cace_netlists DIR CELL RCX SCH  the project's extraction and schematic netlists (already prepared by the
#                                 caller) into netlist/rcx, netlist/layout and netlist/schematic
#   cace_run DIR CELL SOURCE [options]  runs CACE on DIR/CELL.yaml (-s SOURCE, -j JOBS (default 3: the
#                                 project's limit of ngspice processes)), log in DIR/cace.log; returns its status
#   cace_publish DIR CELL SOURCE DOCDIR [NAME]  copies the markdown datasheet to DOCDIR/NAME_datasheet.md and its
#                                 plots to DOCDIR/NAME_cace/ (NAME defaults to CELL; a grouped datasheet whose CACE
#                                 DUT is one of several blocks is published under the group's name), with the
#                                 markdown's picture links rewritten to them
# Every function fails with a message naming the missing file or setting.
CACE_COMMON_DIR=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
cace_env() {
  [ -n "${PDK_ROOT:-}" ] || { echo "cace: PDK_ROOT must be set explicitly for CACE" >&2; return 1; }
  [ -d "$PDK_ROOT/sky130A" ] || { echo "cace: PDK_ROOT=$PDK_ROOT has no sky130A" >&2; return 1; }
  export PDK_ROOT PDK=sky130A
  python3 -c "import cace" 2>/dev/null || { echo "cace: the cace package is not installed (make setup)" >&2; return 1; }
}
cace_project() {
  local dir=$1 cell=$2 cdir=$3 yml=$4 f
  for f in "$cdir/$cell.sym" "$cdir/$cell.sch" "$cdir/$cell.mag" "$yml"; do
    [ -s "$f" ] || { echo "cace: missing $f" >&2; return 1; }
  done
  rm -rf "$dir"; mkdir -p "$dir"/{xschem,magic,netlist/rcx,netlist/schematic,netlist/layout,templates,documentation}
  cp "$yml" "$dir/$cell.yaml"
  cp "$cdir/$cell".{sym,sch} "$dir/xschem/"
  cp "$cdir/$cell.mag" "$dir/magic/"
  touch -d '2000-01-01' "$dir/magic/$cell.mag"
  tclsh "$CACE_COMMON_DIR/spiceinit.tcl" "$dir" || return 1
}
cace_netlists() {
  local dir=$1 cell=$2 rcx=$3 sch=$4 f
  for f in "$rcx" "$sch"; do [ -s "$f" ] || { echo "cace: missing netlist $f" >&2; return 1; }; done
  cp "$rcx" "$dir/netlist/rcx/$cell.spice"
  cp "$rcx" "$dir/netlist/layout/$cell.spice"
  cp "$sch" "$dir/netlist/schematic/$cell.spice"
}
cace_run() {
  local dir=$1 cell=$2 src=$3; shift 3
  case $src in rcx|schematic|layout) ;; *) echo "cace: source '$src' (rcx, schematic or layout)" >&2; return 2 ;; esac
  (cd "$dir" && OMP_NUM_THREADS=1 cace "$cell.yaml" -s "$src" -j "${CACE_JOBS:-3}" --no-progress-bar "$@") > "$dir/cace.log" 2>&1
}
cace_publish() {
  local dir=$1 cell=$2 src=$3 docs=$4 name=${5:-$2} md=$1/documentation/$2_$3.md f
  [ -f "$md" ] || { echo "cace: CACE wrote no datasheet $md (see $dir/cace.log)" >&2; return 1; }
  mkdir -p "$docs/${name}_cace"
  rm -f "$docs/${name}_cace"/*.png "$docs/${name}_cace"/*.svg
  find "$dir/documentation" \( -name '*.png' -o -name '*.svg' \) -exec cp {} "$docs/${name}_cace/" \;
  # picture links -> NAME_cace/FILE (written to a temp file first: no half-written datasheet)
  sed -E "s#\]\(([^()]*/)?([^/()]+\.(png|svg))\)#](${name}_cace/\2)#g" "$md" > "$docs/${name}_datasheet.md.tmp" \
    && mv "$docs/${name}_datasheet.md.tmp" "$docs/${name}_datasheet.md"
}
