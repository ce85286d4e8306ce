#!/usr/bin/env bash
# CACE datasheets of the read path: run_cace.sh DATASHEET DOCDIR [rcx [CACE options...]]
#   DATASHEET rp_precharge  rp_pre + rp_bleq (CACE DUT rp_pre, templates/precharge.sch) -> DOCDIR/rp_precharge_datasheet.md
#             rp_sense      rp_ref + rp_rep + rp_sae + rp_iso with sa_strongarm (CACE DUT rp_iso, templates/read.sch)
#                           -> DOCDIR/rp_sense_datasheet.md
# The CACE project goes to build/read_path/cace/DATASHEET: the datasheet YAML (benches/read_path/cace/DATASHEET.yaml),
# the DUT's generated symbol/schematic/layout and its extracted netlist (signoff/extract_rc.sh, make rp-extract),
# and templates/rp_bench.spice: the read bench of docs/read_path.md with every other block extracted (rp_ext.tcl
# -deckonly, then mk_bench.tcl). Only the rcx source: the bench around the DUT is extracted, so a schematic DUT in it
# would measure neither view. Shared setup: benches/cace_common.sh. Plots to DOCDIR/DATASHEET_cace/.
set -u
# --publish-only: no simulation; the datasheet is written from the project's last finished CACE run
# (doc_from_run.py: a run made before run_cace.sh passed --nofail has no documentation of its own when it fails).
usage="usage: run_cace.sh [--publish-only] rp_precharge|rp_sense DOCDIR [rcx [CACE options]]"
only=0; [ "${1:-}" = --publish-only ] && { only=1; shift; }
[ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }
ds=$1; src=${3:-rcx}
# plots (summary.py table columns, with the held limit): drawn by rp_plot.py in the datasheet units
case $ds in
  rp_precharge) dut=rp_pre; plots="rbl_precharge_time_ns:1.5 rbl_eq_residual_mV:5 rbl_eq_residual_rep_mV rbl_pre_over_mV rbl_pre_dev_mV" ;;
  rp_sense) dut=rp_iso; plots="read_margin_mV:50 read_cycle_ns:10 sae_delay_ns:6.85 ref_line_gap_mV:0 ref_gap_0_mV ref_gap_1_mV ref_snref_V sa_losing_peak_V" ;;
  *) echo "run_cace: datasheet '$ds' is not one of rp_precharge rp_sense ($usage)" >&2; exit 2 ;;
esac
[ "$src" = rcx ] || { echo "run_cace: source '$src': only rcx (the bench around the DUT is extracted)" >&2; exit 2; }
docs=$(mkdir -p "$2" && cd "$2" && pwd); shift 2; [ $# -gt 0 ] && shift; extra=("$@")
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../../.." && pwd)
. "$root/benches/cace_common.sh"
cace_env || exit 1
b=$root/build/read_path/cace/$ds
# publish: CACE's markdown (fixed by publish_fix.py) to DOCDIR/DS_datasheet.md, then its "## Plots" replaced by the
# project's plots of every condition (summary.py -> build/reports/DS_datasheet.tsv, rp_plot.py -> DOCDIR/DS_cace/)
# and the per-condition table appended
publish() {
  python3 "$here/publish_fix.py" "$b/documentation/${dut}_rcx.md" || return 1
  cace_publish "$b" $dut rcx "$docs" $ds || return 1
  python3 "$here/summary.py" "$b" "$root/build/reports/${ds}_datasheet.tsv" >/dev/null || return 1
  rm -f "$docs/${ds}_cace"/*.png
  python3 "$here/rp_plot.py" "$root/build/reports/${ds}_datasheet.tsv" "$docs/${ds}_cace" $plots >/dev/null || return 1
  python3 "$here/md_plots.py" "$docs/${ds}_datasheet.md" "$root/build/reports/${ds}_datasheet.tsv" $ds $plots || return 1
}
if [ $only = 1 ]; then
  [ -d "$b/runs" ] || { echo "run_cace: --publish-only: no CACE run in $b (run without it first)" >&2; exit 1; }
  python3 "$here/doc_from_run.py" "$b" || exit 1
  publish || exit 1
  grep -qE "Fail|Error" "$docs/${ds}_datasheet.md" && { echo "run_cace: $ds: a held limit FAILS (see $docs/${ds}_datasheet.md)" >&2; exit 1; }
  exit 0
fi
rcx=$root/build/extract/$dut/${dut}_rcx.spice; sch=$root/build/work/$dut/${dut}_sch.spice
for f in $rcx $sch $root/build/rp/net/col_rcx.spice $root/build/rp/net/sa_rcx.spice; do
  [ -s "$f" ] || { echo "run_cace: missing $f (make rp-extract $root/build/rp/net/col_rcx.spice $root/build/rp/net/sa_rcx.spice)" >&2; exit 1; }
done
cace_project "$b" $dut "$root/build/cells/$dut" "$here/$ds.yaml" || exit 1
cp "$here"/templates/*.sch "$b/templates/"
# the bench: rp_ext.tcl's extracted-block deck (tt; the template sets the corner), the DUT's include removed
tclsh "$root/benches/read_path/rp_ext.tcl" -deckonly 1 -kinds ext -run "$b/deck" -extdir "$root/build/extract" \
  -colrcx "$root/build/rp/net/col_rcx.spice" -sarcx "$root/build/rp/net/sa_rcx.spice" -corners tt -temps 27 -vdds 1.8 >/dev/null || exit 1
tclsh "$here/mk_bench.tcl" "$b/deck/ext/rcx_tt/deck.spice" $dut "$b/templates/rp_bench.spice" || exit 1
cace_netlists "$b" $dut "$rcx" "$sch" || exit 1
# --nofail: CACE writes its documentation only for a datasheet that passes unless told otherwise; a failing
# figure is what a datasheet is for, so it is published, and this script's status says whether every held
# limit passed (1 if the summary shows a Fail or CACE stopped on an error)
cace_run "$b" $dut rcx --nofail "${extra[@]}"; rc=$?
publish || rc=1
grep -qE "Fail|Error" "$docs/${ds}_datasheet.md" 2>/dev/null && { echo "run_cace: $ds: a held limit FAILS (see $docs/${ds}_datasheet.md)" >&2; rc=1; }
tail -30 "$b/cace.log"
exit $rc
