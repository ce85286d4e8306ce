#!/usr/bin/env bash
# Write test through the real write path (issue #8 item 3; docs/write_test.md).
# usage: benches/pattern/write_test.sh full|short|corners OUTDIR ARRAY.spice CELL WWL_LS.spice WBL_DRV.spice
#   ARRAY      the array netlist (.subckt CELL; extracted: build/extract/gca_4x4/gca_4x4_rcx.spice)
#   WWL_LS     the level-shifter netlist (.subckt wwl_ls; extracted: build/extract/wwl_ls/wwl_ls_rcx.spice)
#   WBL_DRV    the WBL-driver netlist (.subckt wbl_drv; extracted: build/extract/wbl_drv/wbl_drv_rcx.spice)
# Per corner two ngspice processes (models loaded once, the temperature/VDD runs looped inside):
#   real  the write phase driven by one level shifter per row and one WBL driver per column (pattern.tcl
#         -plan write -path real), the read phase as the pattern test's
#   ref   the same array, plan and conditions with ideal sources at the retention bench's write (WWL -0.24 V,
#         9.6 ns; '1' with WBL = VDD): the levels the retention benches assume, in the same netlist
# Forms (plans and tolerances: docs/write_test.md):
#   short: tt 27 C 1.8 V, ss 27 C 1.62 V, ff 85 C 1.98 V; plan write-short (cb, icb); CI tolerances
#          (abstol 1e-12 chgtol 1e-16 reltol 1e-3 trtol 40); and the planted fault in the same batch:
#          the level shifter with its coupling capacitor (cap_mim_m3_1) halved in a copy of its netlist (l x 0.5),
#          at $FAULT_RUN (default tt 27 C 1.8 V) -> OUTDIR/fault_rows.tsv
#   full : tt ss ff x 27/85 C x 1.62/1.8/1.98 V; plan write-short; abstol 1e-12 chgtol 1e-16 reltol 1e-3
#   corners: a large array (gca_16x16): the corner words (rows 0, R-1 x columns 0, C-1) through the real blocks,
#          plan write-corners; tt 27 C 1.8 V, ss 27 C 1.62 V, ff 85 C 1.98 V; tolerances as full
# Overrides: CORNERS, RUNS_<corner> (e.g. RUNS_tt="{27 1.8} {85 1.98}"), JOBS (parallel ngspice, default 2).
# Extracted block netlists: resistors below 10 ohm merged (benches/wwl_ls/rmerge.tcl), all others kept; the
# array's resistor-joined subnodes merged (pattern.tcl -rmerge 1, docs/pattern_test.md).
# Writes OUTDIR/{real,ref}_CORNER/, OUTDIR/rows.tsv (write_eval.tcl rows, header first). Exit 0 when every
# process ran; the figures are judged by tests/t_86_write_test.sh.
set -u
die() { echo "write_test.sh: $*" >&2; [ -n "${created:-}" ] && rm -rf "$out"; exit 2; }
[ $# -eq 6 ] || die "usage: write_test.sh full|short|corners OUTDIR ARRAY.spice CELL WWL_LS.spice WBL_DRV.spice"
mode=$1; out=$2; arr=$3; cell=$4; ls=$5; wd=$6
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
for f in "$arr" "$ls" "$wd"; do [ -s "$f" ] || die "netlist '$f' not found"; done
TOL="-abstol 1e-12 -chgtol 1e-16 -reltol 1e-3"
PLAN=write-short; DROWS=all; DCOLS=all
case $mode in
  short) d_c="tt ss ff"; d_tt="{27 1.8}"; d_ss="{27 1.62}"; d_ff="{85 1.98}"; TOL="$TOL -trtol 40" ;;
  full)  d_c="tt ss ff"; all="{27 1.62} {27 1.8} {27 1.98} {85 1.62} {85 1.8} {85 1.98}"; d_tt=$all; d_ss=$all; d_ff=$all ;;
  corners)
    # a large array (gca_16x16): corner words only - rows 0 and R-1 written by real level shifters, columns 0
    # and C-1 by real WBL drivers, the other columns by ideal sources (their cells are not counted in the levels)
    hdr=$(awk -v c="$cell" 'tolower($1)==".subckt" && $2==c {on=1; print; next} on && /^\+/ {print; next} {on=0}' "$arr")
    nr=$(grep -o 'WWL[0-9]*' <<<"$hdr" | sed 's/WWL//' | sort -n | tail -1)
    nc=$(grep -o 'WBL[0-9]*' <<<"$hdr" | sed 's/WBL//' | sort -n | tail -1)
    [ -n "$nr" ] && [ -n "$nc" ] || die "no WWL/WBL pins on the .subckt $cell line of $arr"
    PLAN=write-corners; DROWS="0 $nr"; DCOLS="0 $nc"
    d_c="tt ss ff"; d_tt="{27 1.8}"; d_ss="{27 1.62}"; d_ff="{85 1.98}" ;;
  *) die "mode full|short|corners, not '$mode'" ;;
esac
FAULT_RUN=${FAULT_RUN:-tt 27 1.8}
read -r fc ft fv <<<"$FAULT_RUN"
case $fc in tt|ss|ff|sf|fs) ;; *) die "FAULT_RUN: unknown corner '$fc'" ;; esac
CORNERS=${CORNERS:-$d_c}
for c in $CORNERS; do case $c in tt|ss|ff|sf|fs) ;; *) die "unknown corner '$c' (tt ss ff sf fs)" ;; esac; done
rm -rf "$out"; mkdir -p "$out/net" || die "cannot create $out"
created=1
tclsh "$here/../wwl_ls/rmerge.tcl" "$ls" "$out/net/wwl_ls.spice" >/dev/null || die "rmerge $ls failed"
tclsh "$here/../wwl_ls/rmerge.tcl" "$wd" "$out/net/wbl_drv.spice" >/dev/null || die "rmerge $wd failed"
jobsf=$out/jobs.txt; : > "$jobsf"
if [ "$mode" = short ]; then
  # planted fault: every cap_mim_m3_1 of the level shifter (its coupling capacitor CC) with half its length
  n=$(grep -ci 'cap_mim_m3_1' "$out/net/wwl_ls.spice")
  [ "$n" -ge 1 ] || die "no cap_mim_m3_1 in $ls"
  awk 'tolower($0) ~ /cap_mim_m3_1/ { for (i=1;i<=NF;i++) if ($i ~ /^l=/) { v=substr($i,3); $i="l=" v/2 } } {print}' \
    "$out/net/wwl_ls.spice" > "$out/net/wwl_ls_cc_halved.spice"
  grep -i 'cap_mim_m3_1' "$out/net/wwl_ls_cc_halved.spice" > "$out/fault.txt"
  tclsh "$here/pattern.tcl" -net "$arr" -cell "$cell" -corner $fc -out "$out/fault_$fc" -runs "{$ft $fv -0.3}" -rmerge 1 \
    -plan write-cb -path real -wwldrv "$out/net/wwl_ls_cc_halved.spice" -wbldrv "$out/net/wbl_drv.spice" \
    -pdk "$PDK_ROOT" $TOL > "$out/fault_$fc.gen.log" 2>&1 || die "deck fault $fc: $(tail -1 "$out/fault_$fc.gen.log")"
  echo "fault_$fc" >> "$jobsf"
fi
refs=""
for c in $CORNERS; do
  v=RUNS_$c; d=d_$c; runs=${!v:-${!d:-}}
  [ -n "$runs" ] || die "no runs for corner $c"
  # one real process per corner and temperature (the VDD runs looped inside); one ref process per corner
  pairs=$(echo "$runs" | tr -d '{' | tr '}' '\n' | awk 'NF==2 {print $1 "_" $2}')
  for t in $(for x in $pairs; do echo ${x%_*}; done | sort -un); do
    # real: the WWL level comes from the level shifter (the -0.3 of the run triple only names the file)
    rr=$(for x in $pairs; do [ ${x%_*} = $t ] && echo -n "{$t ${x#*_} -0.3} "; done)
    tclsh "$here/pattern.tcl" -net "$arr" -cell "$cell" -corner $c -out "$out/real_${c}_$t" -runs "$rr" -rmerge 1 -plan $PLAN \
      -path real -wwldrv "$out/net/wwl_ls.spice" -wbldrv "$out/net/wbl_drv.spice" -drows "$DROWS" -dcols "$DCOLS" \
      -pdk "$PDK_ROOT" $TOL > "$out/real_${c}_$t.gen.log" 2>&1 || die "deck real $c $t: $(tail -1 "$out/real_${c}_$t.gen.log")"
    echo "real_${c}_$t" >> "$jobsf"
  done
  rf=$(for x in $pairs; do echo -n "{${x%_*} ${x#*_} -0.24} "; done)
  tclsh "$here/pattern.tcl" -net "$arr" -cell "$cell" -corner $c -out "$out/ref_$c" -runs "$rf" -rmerge 1 -plan $PLAN \
    -path ref -pdk "$PDK_ROOT" $TOL > "$out/ref_$c.gen.log" 2>&1 || die "deck ref $c: $(tail -1 "$out/ref_$c.gen.log")"
  refs="$refs ref_$c"
done
for j in $refs; do echo $j >> "$jobsf"; done
JOBS=${JOBS:-2}
run_one() { cd "$out/$1" && OMP_NUM_THREADS=1 /usr/bin/time -f '%e s wall %U s user' -o time.txt ngspice -b pattern_deck.spice > ngspice.out 2> ngspice.err; }
while read -r j; do
  while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do wait -n; done
  run_one "$j" &
done < "$jobsf"
wait
net=$(case "$arr" in *_rcx.spice) echo rcx ;; *) echo sch ;; esac)
{ tclsh "$here/write_eval.tcl" -header 1
  grep -v '^fault_' "$jobsf" | while read -r j; do
    c=$(cut -d_ -f2 <<<"$j")
    tclsh "$here/write_eval.tcl" -dir "$out/$j" -corner $c -netlist $net -cell "$cell" -detail "$out/$j/detail.txt" \
      || echo "write_test.sh: evaluation of $j failed" >&2
  done; } > "$out/rows.tsv.tmp" && mv "$out/rows.tsv.tmp" "$out/rows.tsv"
if [ "$mode" = short ]; then
  { tclsh "$here/write_eval.tcl" -header 1
    tclsh "$here/write_eval.tcl" -dir "$out/fault_$fc" -corner $fc -netlist $net -cell "$cell" -detail "$out/fault_$fc/detail.txt" \
      | awk -F'\t' -v OFS='\t' '{$8="cc_halved"; print}'
    awk -F'\t' -v c=$fc -v t="$ft" -v v="$fv" '$1==c && $2==t && $3==v && $5=="ref"' "$out/rows.tsv"
  } > "$out/fault_rows.tsv"
fi
echo "write_test.sh: $mode, $(($(wc -l < "$out/rows.tsv") - 1)) rows -> $out/rows.tsv"
