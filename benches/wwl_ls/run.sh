#!/usr/bin/env bash
# run.sh - WWL level-shifter bench (docs/wwl_ls.md): netlists -> decks -> ngspice (parallel) -> summary.
# usage: benches/wwl_ls/run.sh full|short OUTDIR BLOCK_SCH BLOCK_RCX ARRAY_SCH ARRAY_RCX
#   BLOCK_*: .subckt wwl_ls (xschem LVS netlist / Magic RC extraction of the block)
#   ARRAY_*: .subckt gca_16x16 (xschem LVS netlist / Magic RC extraction of the array); the WWL0 load is cut
#            from it by wwl_load.tcl. "sch" runs pair the two schematics, "rcx" the two extractions.
#   full : corners tt ss ff sf fs, 27/85 C, VDD 1.62/1.8/1.98, both data patterns; rcx with mismatch seeds
#          1..40 (the figure held against the limit), sch with seeds 1..5 (the figure printed beside it);
#          one ngspice process per netlist x corner x temperature x VDD.
#   short: rcx only, corners tt ss ff, 27/85 C, seeds 1..3, and only the two runs that bound the band: VDD 1.62 V
#          writing '1' over '0' (the least negative level) and VDD 1.98 V writing '0' over '1' (the most
#          negative); one process per corner.
# Overrides: NETLIST CORNERS TEMPS VDDS SEEDS SCH_SEEDS PAIRS (e.g. SEEDS="1 2"), JOBS (parallel processes).
# Writes OUTDIR/{load_*.spice, *.spice decks, *.out, times.tsv, runs.tsv, summary.tsv, measured.tsv}.
set -u
[ $# -eq 6 ] || { echo "usage: run.sh full|short OUTDIR BLOCK_SCH BLOCK_RCX ARRAY_SCH ARRAY_RCX" >&2; exit 2; }
mode=$1; out=$(mkdir -p "$2" && cd "$2" && pwd)
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
JOBS=${JOBS:-$(nproc)}
case $mode in
  full)  d_nl="sch rcx"; d_c="tt ss ff sf fs"; d_t="27 85"; d_v="1.62 1.8 1.98"; d_s=$(seq -s' ' 1 40); d_ss="1 2 3 4 5"; split=vdd; d_chunk=10 ;;
  short) d_nl="rcx"; d_c="tt ss ff"; d_t="27 85"; d_v="1.62 1.98"; d_s="1 2 3"; split=corner; d_p="1.62:1 1.98:0" ;;
  *) echo "run.sh: mode full|short, not '$mode'" >&2; exit 2 ;;
esac
PAIRS=${PAIRS:-${d_p:-}}
SEED_CHUNK=${SEED_CHUNK:-${d_chunk:-1000}}
SCH_SEEDS=${SCH_SEEDS:-${SEEDS:-${d_ss:-$d_s}}}
NETLIST=${NETLIST:-$d_nl}; CORNERS=${CORNERS:-$d_c}; TEMPS=${TEMPS:-$d_t}; VDDS=${VDDS:-$d_v}; SEEDS=${SEEDS:-$d_s}
# RESUME=1 keeps the finished decks' output (a deck ends its output with DONE) and runs only the others
mkdir -p "$out"; rm -f "$out"/jobs.txt
[ "${RESUME:-0}" = 1 ] || rm -f "$out"/*.out "$out"/times.tsv
tclsh "$here/../spiceinit.tcl" "$out" || exit 1
for nl in $NETLIST; do
  if [ $nl = sch ]; then blk=$3; arr=$5; else blk=$4; arr=$6; fi
  [ -s "$blk" ] || { echo "run.sh: block netlist $blk missing" >&2; exit 1; }
  [ -s "$arr" ] || { echo "run.sh: array netlist $arr missing" >&2; exit 1; }
  tclsh "$here/wwl_load.tcl" "$arr" "$out/load_$nl.raw.spice" -row 0 >/dev/null || exit 1
  tclsh "$here/rmerge.tcl" "$out/load_$nl.raw.spice" "$out/load_$nl.spice" >/dev/null || exit 1
  tclsh "$here/rmerge.tcl" "$blk" "$out/block_$nl.spice" >/dev/null || exit 1
  sd=$([ $nl = sch ] && echo "$SCH_SEEDS" || echo "$SEEDS")
  # seed chunks of SEED_CHUNK (full form 10): short decks lose little when a run is interrupted (RESUME=1)
  chunks=$(echo $sd | tr ' ' '\n' | awk -v n=${SEED_CHUNK:-1000} '{c=int((NR-1)/n); a[c]=a[c] (a[c]==""?"":",") $1} END {for (i=0; i in a; i++) print a[i]}')
  for c in $CORNERS; do
    if [ $split = vdd ]; then groups=$(for t in $TEMPS; do for v in $VDDS; do echo "${t}_$v"; done; done); else groups="all"; fi
    for g in $groups; do
      if [ "$g" = all ]; then t=$TEMPS; v=$VDDS; else t=${g%_*}; v=${g#*_}; fi
      for ch in $chunks; do
        stem=${nl}_${c}_${g}_s${ch%%,*}
        if [ "${RESUME:-0}" = 1 ] && grep -q '^DONE' "$out/$stem.out" 2>/dev/null; then continue; fi
        tclsh "$here/deck.tcl" -block "$out/block_$nl.spice" -load "$out/load_$nl.spice" -corner $c \
          -temps "$t" -vdds "$v" -dats "0 1" -seeds "$(tr ',' ' ' <<<"$ch")" -tag $nl -out "$out/$stem.spice" \
          ${PAIRS:+-pairs "$PAIRS"} || exit 1
        echo $stem >> "$out/jobs.txt"
      done
    done
  done
done
# JOBS decks at a time, each one ngspice process (bash job control, no xargs)
run_one() { cd "$out" && local s=$(date +%s) && OMP_NUM_THREADS=1 ngspice -b "$1.spice" > "$1.out" 2> "$1.err"; echo "$1	$(( $(date +%s) - s ))" >> "$out/times.tsv"; }
while read -r stem; do
  while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do wait -n; done
  run_one "$stem" &
done < "$out/jobs.txt"
wait
tclsh "$here/collect.tcl" "$out" || exit 1
