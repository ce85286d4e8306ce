#!/usr/bin/env bash
# CACE datasheet of the latch sense amplifier: run_cace.sh DOCDIR [SOURCE [CACE options...]]  (SOURCE rcx (default)
# or schematic). Builds the CACE project under build/sa/cace from the project's own netlists: the extracted C+R
# netlist of signoff/extract_rc.sh (build/extract/sa_strongarm) and the generator's schematic, both through
# analysis/sa_netlist.tcl (one instance per finger, resistors >= 50 ohm kept; the gate sources at 0 V), runs the
# pinned CACE (signoff/setup.sh) and copies the markdown datasheet and its plots to DOCDIR/sa_datasheet.md and
# DOCDIR/sa_cace/.
set -u
docs=$(mkdir -p "$1" && cd "$1" && pwd); src=${2:-rcx}; shift; [ $# -gt 0 ] && shift; extra=("$@")
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must be set for CACE}"; export PDK_ROOT PDK=sky130A
python3 -c "import cace" 2>/dev/null || { echo "run_cace: cace not installed (make setup)" >&2; exit 1; }
n=sa_strongarm; b=$root/build/sa/cace
# publish: CACE's markdown (or, for a run without --nofail that failed, the same built from the run's records,
# doc_from_run.py), publish_fix.py, the project's plots in the datasheet units (CACE 2.5.6 draws the raw SI values
# under the display unit) and every condition (summary.py -> build/reports/sa_datasheet.tsv); the read path's tools
publish_sa() {
  local rp=$root/benches/read_path/cace md=$b/documentation/${n}_$src.md
  [ -f "$md" ] || python3 "$rp/doc_from_run.py" "$b" || return 1
  python3 "$rp/publish_fix.py" "$md" || return 1
  mkdir -p "$docs/sa_cace"; rm -f "$docs/sa_cace"/*.png
  sed -E "s#\]\(([^()]*/)?([^/()]+\.png)\)#](sa_cace/\2)#g" "$md" > "$docs/sa_datasheet.md.tmp" && mv "$docs/sa_datasheet.md.tmp" "$docs/sa_datasheet.md" || return 1
  python3 "$rp/summary.py" "$b" "$root/build/reports/sa_datasheet.tsv" >/dev/null || return 1
  python3 "$rp/rp_plot.py" "$root/build/reports/sa_datasheet.tsv" "$docs/sa_cace" off_mV:30 res_mV:50 tres_ns:1.5 >/dev/null || return 1
  python3 "$rp/md_plots.py" "$docs/sa_datasheet.md" "$root/build/reports/sa_datasheet.tsv" sa off_mV:30 res_mV:50 tres_ns:1.5
}
# PUBLISH_ONLY=1: no simulation, the datasheet is written from the last finished run in $b
if [ "${PUBLISH_ONLY:-0}" = 1 ]; then
  [ -d "$b/runs" ] || { echo "run_cace: PUBLISH_ONLY: no CACE run in $b" >&2; exit 1; }
  publish_sa || exit 1
  grep -qE "Fail|Error" "$docs/sa_datasheet.md" && { echo "run_cace: sa: a limit FAILS or could not be evaluated (see $docs/sa_datasheet.md)" >&2; exit 1; }
  exit 0
fi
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
# --nofail: CACE writes its documentation only for a passing datasheet otherwise; the status below says whether
# every limit passed.
cd "$b" && OMP_NUM_THREADS=1 cace sa.yaml -s "$src" -j "${CACE_JOBS:-${JOBS:-2}}" --no-progress-bar --nofail "${extra[@]}" > "$b/cace.log" 2>&1; rc=$?
publish_sa || rc=1
grep -qE "Fail|Error" "$docs/sa_datasheet.md" 2>/dev/null && { echo "run_cace: sa: a limit FAILS or could not be evaluated (see $docs/sa_datasheet.md)" >&2; rc=1; }
tail -30 "$b/cace.log"
exit $rc
