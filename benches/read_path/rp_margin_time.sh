#!/usr/bin/env bash
# rp_margin_time.sh - read margin over time since the write (issue #9 item 6; docs/read_path.md).
# 1. Storage-node trajectories SN(t) of the worst retention cell: the retention bench (benches/retention:
#    prep_netlist.tcl, rd_deck.tcl, ret_deck.tcl, unchanged) on the extracted column at CORNER/TEMP, the given
#    VDDs, one Monte Carlo seed (SEED: the worst-of-40 cell of docs/retention_seeds.tsv), active hold, with its
#    own time origin t0 per cell ('1': 39.8 ns, '0': 49.8 ns). The worst-bias cells are taken: XA row 10 ('0',
#    WBL at VDD) and XB row 5 ('1', WBL at 0).
# 2. The read bench (rp_run.tcl, extracted column and sense amplifier, the real precharge, reference, replica and
#    latch) with the selected cell's storage node at SN(t) for each time t of TIMES (us): '0' over a '0'
#    background (0.8 V), '1' over fresh '1's (VDD + 0.25 V), i.e. the worst states of the full form.
# 3. Table margin(t) (differential at the latch inputs at SAE, signed towards the right answer) and the crossing
#    with the sense amplifier's 3-sigma offset (OFFSET_MV) = read-limited retention (censored ">T" if not reached).
# usage: rp_margin_time.sh OUTDIR COL_FULL_RCX.spice COL_RCX_BENCH.spice SA_RCX.spice
#        env: CORNER (fs) TEMP (85) VDDS ("1.62 1.98") SEED (33) TIMES (us list) OFFSET_MV (from docs/sa.md) HOLD (us)
set -u
out=$1; src=$2; col=$3; sa=$4
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT OMP_NUM_THREADS=1
CORNER=${CORNER:-fs}; TEMP=${TEMP:-85}; VDDS=${VDDS:-1.62 1.98}; SEED=${SEED:-33}; HOLD=${HOLD:-100}
TIMES=${TIMES:-0 5 10 15 20 30 50 100}; OFFSET_MV=${OFFSET_MV:-8.6}
case $CORNER in tt|ss|ff|sf|fs) ;; *) echo "rp_margin_time: unknown corner '$CORNER' (tt ss ff sf fs)" >&2; exit 2;; esac
[[ "$SEED" =~ ^[1-9][0-9]*$ ]] || { echo "rp_margin_time: seed '$SEED' must be an integer >= 1 (seeds start at 1)" >&2; exit 2; }
for f in "$src" "$col" "$sa"; do [ -s "$f" ] || { echo "rp_margin_time: no netlist '$f'" >&2; exit 2; }; done
for t in $TIMES; do [[ "$t" =~ ^[0-9.]+$ ]] && awk -v t=$t -v h=$HOLD 'BEGIN{exit !(t<=h)}' || { echo "rp_margin_time: time '$t' not in 0..HOLD=$HOLD us" >&2; exit 2; }; done
rm -rf "$out.tmp"; mkdir -p "$out.tmp"; w=$out.tmp
tclsh "$root/benches/spiceinit.tcl" "$w" || exit 1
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
# read bench: one run per VDD, the states of every time (SN levels as numbers)
pids=()
for v in $VDDS; do
  st=$(awk -F'\t' -v v=$v '$1==v { printf "{0 %s 0.8} {1 %s vdd+0.25} ", $3, $4 }' "$w/sn.tsv")
  tclsh "$here/rp_run.tcl" -run "$w/read_$v" -views rcx -corners $CORNER -temps $TEMP -vdds $v -colrcx "$col" -sarcx "$sa" \
    -states "$st" -jobs 1 > "$w/read_$v.log" 2>&1 &
  pids+=($!)
done
for p in "${pids[@]}"; do wait $p || { echo "rp_margin_time: read bench failed (see $w/read_*.log)" >&2; exit 1; }; done
# margin table: vdd t_us data sn_V ok margin_mV
{
  printf 'corner\ttemp_C\tvdd\tt_us\tdata\tsn_V\tok\tmargin_mV\n'
  for v in $VDDS; do
    awk -F'\t' -v v=$v -v c=$CORNER -v T=$TEMP 'FNR==NR { if ($1==v) { n++; t[n]=$2; s0[n]=$3; s1[n]=$4 }; next }
      FNR>1 { key=$5 " " sprintf("%.4f", $6); m[key]=$9; ok[key]=$8 }
      END { for (i = 1; i <= n; i++) { k0 = "0 " s0[i]; k1 = "1 " s1[i];
        printf "%s\t%s\t%s\t%s\t0\t%s\t%s\t%s\n", c, T, v, t[i], s0[i], ok[k0], m[k0];
        printf "%s\t%s\t%s\t%s\t1\t%s\t%s\t%s\n", c, T, v, t[i], s1[i], ok[k1], m[k1] } }' "$w/sn.tsv" "$w/read_$v/rows.tsv"
  done
} > "$w/margin.tsv"
# crossing with the 3-sigma offset (linear interpolation between the times; censored if not reached)
awk -F'\t' -v off=$OFFSET_MV 'NR>1 { k=$3" "$5; n[k]++; t[k,n[k]]=$4; m[k,n[k]]=($7==1 ? $8 : -1e3) }
  END { printf "vdd\tdata\tread_limited_retention_us\n";
    for (k in n) { split(k, a, " "); r = ">" t[k,n[k]];
      for (i = 1; i <= n[k]; i++) if (m[k,i] < off) { r = (i == 1 ? "0" : sprintf("%.1f", t[k,i-1] + (t[k,i]-t[k,i-1])*(m[k,i-1]-off)/(m[k,i-1]-m[k,i]))); break }
      printf "%s\t%s\t%s\n", a[1], a[2], r } }' "$w/margin.tsv" | sort > "$w/crossing.tsv"
# the retention bench's own figures for the same cells (voltage criterion, us from t0; -1 = not reached)
awk '$1=="RET" && ($7=="a0" || $7=="b1") { printf "%s\t%s\t%s\n", $5, $7, ($11 > 0 ? sprintf("%.1f", $11*1e6) : ($11 == 0 ? "0" : ">'"$HOLD"'")) }' \
  "$w/ret.out" | sort > "$w/retention.tsv"
rm -rf "$out"; mv "$w" "$out"
echo "rp_margin_time: $out/margin.tsv $out/crossing.tsv"
