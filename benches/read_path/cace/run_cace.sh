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
usage="usage: run_cace.sh rp_precharge|rp_sense DOCDIR [rcx [CACE options]]"
[ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }
ds=$1; src=${3:-rcx}
case $ds in
  rp_precharge) dut=rp_pre ;;
  rp_sense) dut=rp_iso ;;
  *) echo "run_cace: datasheet '$ds' is not one of rp_precharge rp_sense ($usage)" >&2; exit 2 ;;
esac
[ "$src" = rcx ] || { echo "run_cace: source '$src': only rcx (the bench around the DUT is extracted)" >&2; exit 2; }
docs=$(mkdir -p "$2" && cd "$2" && pwd); shift 2; [ $# -gt 0 ] && shift; extra=("$@")
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../../.." && pwd)
. "$root/benches/cace_common.sh"
cace_env || exit 1
b=$root/build/read_path/cace/$ds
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
cace_run "$b" $dut rcx "${extra[@]}"; rc=$?
cace_publish "$b" $dut rcx "$docs" $ds || rc=1
tail -30 "$b/cace.log"
exit $rc
