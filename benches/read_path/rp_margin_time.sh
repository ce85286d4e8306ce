#!/usr/bin/env bash
# rp_margin_time.sh - read margin over time since the write (issue #9 item 6; docs/read_path.md).
# 1. Storage-node trajectories SN(t) of the worst retention cell: the retention bench (benches/retention:
#    prep_netlist.tcl, rd_deck.tcl, ret_deck.tcl, unchanged) on the extracted column at CORNER/TEMP, the given
#    VDDs, one Monte Carlo seed (SEED; default: the worst extracted (rcx) seed of CORNER TEMP in
#    docs/retention_seeds.tsv, i.e. the cell that sets the Release 2 retention figure), active hold, with its own
#    time origin t0 per cell ('1': 39.8 ns, '0': 49.8 ns). The worst-bias cells are taken: XA row 10 ('0', WBL at
#    VDD) and XB row 5 ('1', WBL at 0).
# 2. The read bench with the selected cell's storage node at SN(t) for each time t of TIMES (us): '0' over a '0'
#    background (0.8 V), '1' over fresh '1's (VDD + 0.25 V), i.e. the worst states of the full form. Run through
#    rp_ext.tcl on the extracted column and sense amplifier: KINDS "ext" (every read-path block extracted, the
#    figure held) and "blk" (the rp_blocks.spice schematic blocks, printed beside); one ngspice per VDD and kind,
#    at most JOBS at once.
# 3. Table margin(t) (differential at the latch inputs at SAE, signed towards the right answer) and the crossing
#    with the sense amplifier's 3-sigma offset (OFFSET_MV) = read-limited retention (censored ">T" if not
#    reached in the window; a wrong read counts as below the offset).
# usage: rp_margin_time.sh OUTDIR COL_FULL_RCX.spice COL_RCX_BENCH.spice SA_RCX.spice
#        env: CORNER (fs) TEMP (85) VDDS ("1.62 1.98") SEED (see 1.) TIMES (us list, each <= HOLD) HOLD (us, 500)
#             OFFSET_MV (15.1: the worst sa_offset_3sigma at the common mode of SAE, docs/sa.md session 8) KINDS ("ext blk") EXTDIR (build/extract: the rp_* block extractions) JOBS (2)
# Output OUTDIR/: margin.tsv (corner temp_C vdd t_us data sn_V ok margin_mV ok_sch margin_mV_sch vrbl_V vref_V),
#   crossing.tsv (vdd data read_limited_retention_us [ext] read_limited_retention_us_sch), retention.tsv (vdd cell
#   tv_us tr_us: the retention bench's voltage and read-current criteria for the same cells), sn.tsv.
# Bad input: a message naming the value and the rule, exit 2, nothing written.
set -u
[ $# -eq 4 ] || { echo "usage: rp_margin_time.sh OUTDIR COL_FULL_RCX.spice COL_RCX_BENCH.spice SA_RCX.spice" >&2; exit 2; }
out=$1; src=$2; col=$3; sa=$4
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT OMP_NUM_THREADS=1
CORNER=${CORNER:-fs}; TEMP=${TEMP:-85}; VDDS=${VDDS:-1.62 1.98}; HOLD=${HOLD:-500}
TIMES=${TIMES:-0 2 5 10 15 20 25 30 40 50 75 100 150 200 300 500}; OFFSET_MV=${OFFSET_MV:-15.1}; KINDS=${KINDS:-ext blk}
EXTDIR=${EXTDIR:-$root/build/extract}; JOBS=${JOBS:-2}
case $CORNER in tt|ss|ff|sf|fs) ;; *) echo "rp_margin_time: unknown corner '$CORNER' (tt ss ff sf fs)" >&2; exit 2;; esac
[[ "$TEMP" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "rp_margin_time: TEMP '$TEMP' must be a number of degrees C" >&2; exit 2; }
for v in $VDDS; do awk -v v="$v" 'BEGIN{exit !(v ~ /^[0-9.]+$/ && v >= 1.0 && v <= 2.2)}' || { echo "rp_margin_time: VDD '$v' must be a number in 1.0..2.2 V" >&2; exit 2; }; done
[[ "$HOLD" =~ ^[0-9]+$ && "$HOLD" -ge 1 ]] || { echo "rp_margin_time: HOLD '$HOLD' must be an integer number of us >= 1" >&2; exit 2; }
[[ "$JOBS" =~ ^[1-9][0-9]*$ ]] || { echo "rp_margin_time: JOBS '$JOBS' must be an integer >= 1" >&2; exit 2; }
awk -v o="$OFFSET_MV" 'BEGIN{exit !(o ~ /^[0-9.]+$/ && o > 0)}' || { echo "rp_margin_time: OFFSET_MV '$OFFSET_MV' must be a number > 0" >&2; exit 2; }
for k in $KINDS; do case $k in ext|blk) ;; *) echo "rp_margin_time: unknown KINDS entry '$k' (ext blk)" >&2; exit 2;; esac; done
case " $KINDS " in *" ext "*) ;; *) echo "rp_margin_time: KINDS '$KINDS' must contain ext (the extracted blocks are the figure held)" >&2; exit 2;; esac
if [ -z "${SEED:-}" ]; then
  SEED=$(awk -F'\t' -v c=$CORNER -v T=$TEMP '$1=="rcx" && $2==c && $3==T { x=$12; sub(/^>/, "", x); if (best=="" || x+0 < best+0) { best=x; s=$5 } } END { print s }' "$root/docs/retention_seeds.tsv")
  [ -n "$SEED" ] || { echo "rp_margin_time: no rcx row for $CORNER $TEMP C in docs/retention_seeds.tsv: give SEED" >&2; exit 2; }
fi
[[ "$SEED" =~ ^[1-9][0-9]*$ ]] || { echo "rp_margin_time: seed '$SEED' must be an integer >= 1 (seeds start at 1)" >&2; exit 2; }
for f in "$src" "$col" "$sa"; do [ -s "$f" ] || { echo "rp_margin_time: no netlist '$f'" >&2; exit 2; }; done
for c in rp_pre rp_bleq rp_ref rp_rep rp_sae rp_iso; do [ -s "$EXTDIR/$c/${c}_rcx.spice" ] || { echo "rp_margin_time: no extracted block '$EXTDIR/$c/${c}_rcx.spice' (make rp-extract)" >&2; exit 2; }; done
for t in $TIMES; do [[ "$t" =~ ^[0-9.]+$ ]] && awk -v t=$t -v h=$HOLD 'BEGIN{exit !(t<=h)}' || { echo "rp_margin_time: time '$t' not in 0..HOLD=$HOLD us" >&2; exit 2; }; done
echo "rp_margin_time: $CORNER $TEMP C, VDD $VDDS, seed $SEED, hold $HOLD us, times $TIMES, kinds $KINDS"
rm -rf "$out.tmp"; mkdir -p "$out.tmp"; w=$out.tmp
tclsh "$root/benches/spiceinit.tcl" "$w" || exit 1
echo "$SEED" > "$w/seed.txt"
tclsh "$root/benches/retention/prep_netlist.tcl" "$src" "$w/flat.spice" -rows "5 10" >/dev/null || exit 1
conds=""; for v in $VDDS; do conds="$conds {$TEMP $v}"; done
tclsh "$root/benches/retention/rd_deck.tcl" $CORNER "$w/rd.spice" -temps "$TEMP" -vdds "$VDDS" -seeds "$SEED" || exit 1
(cd "$w" && ngspice -b rd.spice > rd.out 2> rd.err) || { echo "rp_margin_time: rd deck failed" >&2; exit 1; }
tclsh "$root/benches/retention/ret_deck.tcl" "$w/flat.spice" $CORNER "$w/ret.spice" -rd "$w/rd.out" -conds "$conds" \
  -seeds "$SEED" -hold $HOLD -distconds "" -tag mt || exit 1
# write the two worst-bias storage nodes after each transient (k = condition index)
awk '/^tran 1n/ {sub(/ 0 20u$/, " 0 1u"); print; k++; print "wrdata sn_" k ".txt v(sna0) v(snb1)"; next} {print}' "$w/ret.spice" > "$w/ret2.spice"
(cd "$w" && ngspice -b ret2.spice > ret.out 2> ret.err) || { echo "rp_margin_time: retention deck failed" >&2; exit 1; }
# SN at t0 + t for each time and VDD; states for the read bench
k=0; : > "$w/sn.tsv"
for v in $VDDS; do
  k=$((k+1))
  [ -s "$w/sn_$k.txt" ] || { echo "rp_margin_time: no SN waveform for VDD $v" >&2; exit 1; }
  for t in $TIMES; do
    awk -v t=$t -v v=$v '
      function at(tt, col,   i) { for (i = 2; i <= n; i++) if (T[i] >= tt) return V[col,i-1] + (V[col,i]-V[col,i-1])*(tt-T[i-1])/(T[i]-T[i-1]); return V[col,n] }
      { n++; T[n] = $1; V[0,n] = $2; V[1,n] = $4 }
      END { printf "%s\t%s\t%.4f\t%.4f\n", v, t, at(49.8e-9 + t*1e-6, 0), at(39.8e-9 + t*1e-6, 1) }' "$w/sn_$k.txt" >> "$w/sn.tsv"
  done
done
# read bench (rp_ext.tcl): one deck per VDD and kind (the states of every time, SN levels as numbers), JOBS at once,
# the extracted-block decks (the longest) first
jobs=(); for k in $KINDS; do for v in $VDDS; do jobs+=("$k $v"); done; done
running=0; fail=0
for j in "${jobs[@]}"; do
  set -- $j; k=$1; v=$2
  st=$(awk -F'\t' -v v=$v '$1==v { printf "{0 %s 0.8} {1 %s vdd+0.25} ", $3, $4 }' "$w/sn.tsv")
  tclsh "$here/rp_ext.tcl" -run "$w/read_${k}_$v" -kinds $k -extdir "$EXTDIR" -corners $CORNER -temps $TEMP -vdds $v \
    -colrcx "$col" -sarcx "$sa" -states "$st" -jobs 1 -out "$w/read_${k}_$v/report.tsv" > "$w/read_${k}_$v.log" 2>&1 &
  running=$((running+1))
  if [ $running -ge $JOBS ]; then wait -n || fail=1; running=$((running-1)); fi
done
while [ $running -gt 0 ]; do wait -n || fail=1; running=$((running-1)); done
[ $fail = 0 ] || { echo "rp_margin_time: read bench failed (see $w/read_*.log)" >&2; exit 1; }
# margin table (ext kind, the blk kind beside when run)
{
  printf 'corner\ttemp_C\tvdd\tt_us\tdata\tsn_V\tok\tmargin_mV\tok_sch\tmargin_mV_sch\tvrbl_V\tvref_V\n'
  for v in $VDDS; do
    b=$w/read_blk_$v/blk/rows.tsv; [ -s "$b" ] || b=/dev/null
    awk -F'\t' -v v=$v -v c=$CORNER -v T=$TEMP 'FILENAME==ARGV[1] { if ($1==v) { n++; t[n]=$2; s0[n]=$3; s1[n]=$4 }; next }
      FNR==1 { f++; next }
      { key=$5 " " sprintf("%.4f", $6); if (f==1) { m[key]=$9; ok[key]=$8; vr[key]=$11; vf[key]=$12 } else { ms[key]=$9; oks[key]=$8 } }
      function g(a, k) { return (k in a) ? a[k] : "-" }
      END { for (i = 1; i <= n; i++) { k0 = "0 " s0[i]; k1 = "1 " s1[i];
        printf "%s\t%s\t%s\t%s\t0\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n", c, T, v, t[i], s0[i], g(ok,k0), g(m,k0), g(oks,k0), g(ms,k0), g(vr,k0), g(vf,k0);
        printf "%s\t%s\t%s\t%s\t1\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n", c, T, v, t[i], s1[i], g(ok,k1), g(m,k1), g(oks,k1), g(ms,k1), g(vr,k1), g(vf,k1) } }' \
      "$w/sn.tsv" "$w/read_ext_$v/ext/rows.tsv" "$b"
  done
} > "$w/margin.tsv"
# every time x state of the ext kind must have a result
awk -F'\t' 'NR>1 && ($7=="-" || $8=="-") { print "rp_margin_time: no extracted-block result for VDD " $3 " t " $4 " us data " $5 > "/dev/stderr"; bad=1 } END { exit bad }' "$w/margin.tsv" || exit 1
# crossing with the 3-sigma offset (linear interpolation between the times; censored if not reached; a wrong
# read counts with its own differential if that is <= 0, else as 0; a missing figure as -1 V)
cross() {  # $1 = ok column, $2 = margin column
  awk -F'\t' -v off=$OFFSET_MV -v oc=$1 -v mc=$2 'NR>1 { k=$3" "$5; n[k]++; t[k,n[k]]=$4; m[k,n[k]]=($mc ~ /^-?[0-9.]+$/ ? ($oc==1 ? $mc : ($mc < 0 ? $mc : 0)) : -1e3) }
    END { for (k in n) { split(k, a, " "); r = ">" t[k,n[k]];
        for (i = 1; i <= n[k]; i++) if (m[k,i] < off) { r = (i == 1 ? "0" : sprintf("%.1f", t[k,i-1] + (t[k,i]-t[k,i-1])*(m[k,i-1]-off)/(m[k,i-1]-m[k,i]))); break }
        printf "%s\t%s\t%s\n", a[1], a[2], r } }' "$w/margin.tsv" | sort
}
cross 7 8 > "$w/cr_ext.tsv"
case " $KINDS " in *" blk "*) cross 9 10 > "$w/cr_sch.tsv";; *) awk -F'\t' '{print $1"\t"$2"\t-"}' "$w/cr_ext.tsv" > "$w/cr_sch.tsv";; esac
{ printf 'vdd\tdata\tread_limited_retention_us\tread_limited_retention_us_sch\n'; join -t $'\t' <(awk -F'\t' '{print $1"_"$2"\t"$3}' "$w/cr_ext.tsv") <(awk -F'\t' '{print $1"_"$2"\t"$3}' "$w/cr_sch.tsv") | tr '_' '\t'; } > "$w/crossing.tsv"
# the retention bench's own figures for the same cells (voltage and read-current criteria, us from t0; censored
# ">HOLD" if not reached, 0 = the written level already past the criterion)
fmt() { awk -v x="$1" -v h="$HOLD" 'BEGIN { if (x > 0) printf "%.1f", x*1e6; else if (x == 0) print "0"; else print ">" h }'; }
{ printf 'vdd\tcell\ttv_us\ttr_us\n'
  awk '$1=="RET" && ($7=="a0" || $7=="b1") { print $5, $7, $11, $13 }' "$w/ret.out" | sort | while read v c tv tr; do
    printf '%s\t%s\t%s\t%s\n' "$v" "$c" "$(fmt $tv)" "$(fmt $tr)"; done; } > "$w/retention.tsv"
rm -rf "$out"; mv "$w" "$out"
echo "rp_margin_time: $out/margin.tsv $out/crossing.tsv $out/retention.tsv"
