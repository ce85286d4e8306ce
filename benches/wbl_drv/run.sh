#!/usr/bin/env bash
# WBL driver characterisation: run.sh full|short OUTDIR SCH.spice RCX.spice LOAD_RCX.spice [fault]
#   full : schematic and extracted netlists, corners tt ss ff sf fs, 27/85 C, VDD 1.62/1.8/1.98,
#          MC offset seeds 1..40 at every corner (27/85 C, VDD 1.8)
#   short: extracted netlist only, corners tt ss ff, 27/85 C, VDD 1.62/1.98 (the supply extremes: every row's
#          worst VDD in the full form is one of them), MC seeds 1..8 at VDD 1.8 (tt ss ff)
#   fault no_cc: (short form only) the extracted netlist with the Miller capacitor removed, tt 27 C, VDD 1.8
# Each (netlist, corner) is one benches/wbl_drv/bench.tcl job; $JOBS jobs run at once. Writes
# OUTDIR/{sch,rcx}/CORNER.tsv, OUTDIR/mc_{sch,rcx}/CORNER.tsv (and OUTDIR/fault/ with a fault).
set -u
mode=$1; out=$2; sch=$3; rcx=$4; loadsrc=$5; fault=${6:-none}
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"
tclsh "$here/load_netlist.tcl" "$loadsrc" "$out/load.spice" -col 0 >/dev/null || exit 1
jobs=()
if [ "$fault" = no_cc ]; then
  tclsh "$here/prep.tcl" "$rcx" "$out/rcx_no_cc.spice" -fault no_cc >/dev/null || exit 1
  jobs+=("-netlist $out/rcx_no_cc.spice -corner tt -out $out/fault -tag rcx_no_cc -temps 27 -vdds 1.8 -parts B")
else
  tclsh "$here/prep.tcl" "$rcx" "$out/rcx.spice" >/dev/null || exit 1
  if [ "$mode" = full ]; then
    tclsh "$here/prep.tcl" "$sch" "$out/sch.spice" >/dev/null || exit 1
    corners="tt ss ff sf fs"; nets="rcx sch"; nmc=40; vdds="1.62 1.8 1.98"
  else
    corners="tt ss ff"; nets="rcx"; nmc=8; vdds="1.62 1.98"
  fi
  for n in $nets; do for c in $corners; do
    jobs+=("-netlist $out/$n.spice -corner $c -out $out/$n -tag $n -vdds ${vdds// /,}")
    jobs+=("-netlist $out/$n.spice -corner $c -out $out/mc_$n -tag $n -mc $nmc -vdds 1.8")
  done; done
fi
# a job whose ngspice dies (seen: killed by a signal on a loaded shared machine) is run again, up to 3 tries
rm -f "$out"/jobs.*
printf '%s\n' "${jobs[@]}" > "$out/jobs.todo"
for try in 1 2 3; do
  rm -f "$out/jobs.failed"
  xargs -P "${JOBS:-2}" -I{} sh -c "tclsh '$here/bench.tcl' {} -load '$out/load.spice' >/dev/null 2>>'$out/errors.log' || echo '{}' >> '$out/jobs.failed'" < "$out/jobs.todo"
  [ -s "$out/jobs.failed" ] || break
  echo "wbl_drv run.sh: try $try: $(wc -l < "$out/jobs.failed") job(s) failed, retrying" >&2
  mv "$out/jobs.failed" "$out/jobs.todo"
done
if [ -s "$out/jobs.failed" ]; then echo "wbl_drv run.sh: failed jobs:" >&2; cat "$out/jobs.failed" >&2; exit 1; fi
echo "wbl_drv run.sh: ${#jobs[@]} bench jobs done ($mode) -> $out"
