#!/usr/bin/env bash
# run.sh - retention benches of gca_col16 (see docs/retention.md).
# usage: benches/retention/run.sh full|short OUTDIR SCH_NETLIST RCX_NETLIST [FAULT_NETLIST]
#   NETLIST=sch|rcx|"sch rcx" (default both) picks the netlists; JOBS parallel ngspice processes (xargs -P).
#   full : corners tt ss ff sf fs, 27/85 C, VDD 1.62/1.8/1.98, seeds 1..40, disturbance window 20 cycles at
#          every condition;
#          two ngspice processes per netlist x corner x temperature (3 VDD x seeds 1..20 with the disturbance
#          windows, 3 VDD x seeds 21..40 without).
#   short: corners tt ss ff, 27/85 C, VDD 1.62/1.98, seeds 1..5, disturbance window 20 cycles at 85 C 1.98 V
#          only; one process per netlist x
#          corner; plus the planted fault at ff and fs, 85 C, VDD 1.98, seeds 1..5 (where the hand analysis
#          puts the L=0.15 failure; tt/ss 85 C and all 27 C figures stay above the limits): FAULT_NETLIST (the
#          layout-level column with write L 0.15, extracted) or, without it, write L 0.25 -> 0.15 substituted
#          in a copy of the RCX netlist.
# Writes OUTDIR/{flat_*.spice, rd_*.out, ret_*.out, times.tsv, summary.tsv, report.md, seeds.tsv, dist.png,
# measured.tsv} and, in short form, OUTDIR/fault_measured.tsv, fault_spec.tsv.
set -u
mode=$1; out=$2; src_sch=$3; src_rcx=$4; src_fault=${5:-}
here=$(cd "$(dirname "$0")" && pwd)
JOBS=${JOBS:-$(nproc)}
NETLIST=${NETLIST:-sch rcx}
HOLD=${RET_HOLD:-2000}
case $mode in
  full)  corners="tt ss ff sf fs"; temps="27 85"; vdds="1.62 1.8 1.98"; seeds=$(seq -s' ' 1 40); ncyc=20; split=temp; dist=() ;;
  short) corners="tt ss ff"; temps="27 85"; vdds="1.62 1.98"; seeds=$(seq -s' ' 1 5); ncyc=20; split=corner; dist=(-distconds "{85 1.98}") ;;
  *) echo "run.sh: mode full|short" >&2; exit 2 ;;
esac
mkdir -p "$out"; rm -f "$out"/*.out "$out"/jobs_*.txt
tclsh "$here/../spiceinit.tcl" "$out" || exit 1
for nl in $NETLIST; do
  src=$([ $nl = sch ] && echo "$src_sch" || echo "$src_rcx")
  [ -s "$src" ] || { echo "run.sh: netlist $src missing" >&2; exit 1; }
  tclsh "$here/prep_netlist.tcl" "$src" "$out/flat_$nl.spice" -rows "5 10" || exit 1
done
if [ $mode = short ]; then
  if [ -n "$src_fault" ]; then
    tclsh "$here/prep_netlist.tcl" "$src_fault" "$out/flat_fault.spice" -rows "5 10" || exit 1
  else
    tclsh "$here/prep_netlist.tcl" "$src_rcx" "$out/flat_fault.spice" -rows "5 10" -fault wl_min || exit 1
  fi
fi
conds() { local l=""; for t in $1; do for v in $2; do l="$l {$t $v}"; done; done; echo "$l"; }
# read-current thresholds: one deck per corner (shared by both netlists)
for c in $corners; do
  tclsh "$here/rd_deck.tcl" $c "$out/rd_$c.spice" -temps "$temps" -vdds "$vdds" -seeds "$seeds" || exit 1
  echo "rd_$c" >> "$out/jobs_rd.txt"
done
if [ $mode = short ]; then
  for c in ff fs; do
    tclsh "$here/rd_deck.tcl" $c "$out/rd_fault_$c.spice" -temps 85 -vdds 1.98 -seeds "$seeds" || exit 1
    echo "rd_fault_$c" >> "$out/jobs_rd.txt"
  done
fi
run_jobs() {  # file of deck stems; each runs as one ngspice process; times.tsv: stem, wall s, user CPU s
  xargs -P "$JOBS" -I{} sh -c 'cd "$1" && OMP_NUM_THREADS=1 /usr/bin/time -f "%e	%U" -o "$2.time" ngspice -b "$2.spice" > "$2.out" 2> "$2.err"; echo "$2	$(cat "$2.time")" >> times.tsv' sh "$out" {} < "$1"
}
: > "$out/times.tsv"
t0=$(date +%s.%N)
run_jobs "$out/jobs_rd.txt"
for j in $(cat "$out/jobs_rd.txt"); do grep -q '^RD' "$out/$j.out" || { echo "run.sh: $j produced no thresholds (see $out/$j.err)" >&2; exit 1; }; done
for nl in $(echo $NETLIST | tr " " "\n" | sort); do for c in $corners; do
  if [ $split = temp ]; then
    # two processes per netlist, corner and temperature, seeds 1..20 with the disturbance windows and 21..40
    # without: 40 jobs of ~40-80 s balance over 8 cores better than 20 of ~90-160 s (docs/benchmark.md)
    for t in $temps; do
      for g in a b; do
        if [ $g = a ]; then sd=$(echo $seeds | cut -d' ' -f1-20); dc=("-distconds" "$(conds "$t" "$vdds")")
        else sd=$(echo $seeds | cut -d' ' -f21-); dc=("-distconds" ""); fi
        [ -n "$sd" ] || continue
        tclsh "$here/ret_deck.tcl" "$out/flat_$nl.spice" $c "$out/ret_${nl}_${c}_${t}_$g.spice" -rd "$out/rd_$c.out" \
          -conds "$(conds "$t" "$vdds")" -seeds "$sd" -ncyc $ncyc -hold $HOLD -tag $nl "${dc[@]}" || exit 1
        echo "ret_${nl}_${c}_${t}_$g" >> "$out/jobs_ret.txt"
      done
    done
  else
    tclsh "$here/ret_deck.tcl" "$out/flat_$nl.spice" $c "$out/ret_${nl}_$c.spice" -rd "$out/rd_$c.out" \
      -conds "$(conds "$temps" "$vdds")" -seeds "$seeds" -ncyc $ncyc -hold $HOLD -tag $nl "${dist[@]}" || exit 1
    echo "ret_${nl}_$c" >> "$out/jobs_ret.txt"
  fi
done; done
if [ $mode = short ]; then
  for c in ff fs; do
    tclsh "$here/ret_deck.tcl" "$out/flat_fault.spice" $c "$out/fault_$c.spice" -rd "$out/rd_fault_$c.out" \
      -conds "{85 1.98}" -seeds "$seeds" -ncyc $ncyc -hold $HOLD -tag fault -distconds "" || exit 1
    echo "fault_$c" >> "$out/jobs_ret.txt"
  done
fi
# the longest jobs (rcx) were listed first
run_jobs "$out/jobs_ret.txt"
echo "total	$(echo "$(date +%s.%N) - $t0" | bc)	load $(cut -d' ' -f1-3 /proc/loadavg)" >> "$out/times.tsv"
for j in $(cat "$out/jobs_ret.txt"); do
  grep -q '^RET' "$out/$j.out" || { echo "run.sh: $j produced no results (see $out/$j.err, $out/$j.out)" >&2; exit 1; }
done
echo "run.sh: $mode done in $(awk -F'\t' '$1=="total"{printf "%.0f", $2}' "$out/times.tsv") s on $JOBS processes"
