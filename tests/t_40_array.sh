#!/usr/bin/env bash
# Memory array (lib/array.tcl): every array cell of the sign-off set is DRC/LVS clean; ports sit on the
# edges (WLi left, BLj bottom); the schematic holds (R+2)x(C+2) devices.
cd "$(dirname "$0")/.."
make -s -j"$JOBS" signoff >build/test-logs/t40.make.log 2>&1 || echo "FAIL: make signoff exited non-zero"
r=build/reports/signoff.tsv
n=0
while IFS=$'\t' read -r name fam params; do
  [ "$fam" = array ] || continue; n=$((n+1))
  row=$(awk -F'\t' -v c="$name" '$1==c' $r)
  if [ "$(cut -f2-4 <<<"$row")" = $'0\t0\tmatch' ]; then echo "PASS: $name drc 0/0 lvs match"
  else echo "FAIL: $name - signoff row '$row'"; fi
  mag=build/cells/$name/$name.mag; sch=build/cells/$name/$name.sch
  [ -f "$mag" ] || { echo "FAIL: $name - no $mag"; continue; }
  R=$(sed -n 's/.*\brows \([0-9]*\).*/\1/p' <<<"$params"); C=$(sed -n 's/.*\bcols \([0-9]*\).*/\1/p' <<<"$params")
  d=1; grep -q 'dummy_edges 0' <<<"$params" && d=0
  # ports: WL on the left edge (smallest x0 of all labels), BL on the bottom edge (smallest y0), VSS
  awk -v R="$R" -v C="$C" -v nm="$name" '
    /^flabel/ { lab[$NF]=1; x0[$NF]=$3; y0[$NF]=$4; if (minx=="" || $3<minx) minx=$3; if (miny=="" || $4<miny) miny=$4 }
    END { bad="";
      for (i=0;i<R;i++) { k="WL" i; if (!(k in lab)) bad=bad " missing " k; else if (x0[k]!=minx) bad=bad " " k " not on the left edge" }
      for (j=0;j<C;j++) { k="BL" j; if (!(k in lab)) bad=bad " missing " k; else if (y0[k]!=miny) bad=bad " " k " not on the bottom edge" }
      if (!("VSS" in lab)) bad=bad " missing VSS"
      if (bad=="") print "PASS: " nm " ports WL0..WL" R-1 " left, BL0..BL" C-1 " bottom, VSS"; else print "FAIL: " nm " -" bad }' "$mag"
  want=$(( (R+2*d)*(C+2*d) )); got=$(grep -c '^C {sky130_fd_pr/nfet' "$sch")
  [ "$got" = "$want" ] && echo "PASS: $name schematic has $want devices (incl. dummies)" || echo "FAIL: $name - schematic has $got devices, want $want"
done < <(awk -F'\t' 'FNR>1 && $1 !~ /^#/' signoff/cellsets/array.tsv)
[ $n -ge 4 ] && echo "PASS: $n array cells in the sign-off set" || echo "FAIL: only $n array cells in signoff/cellsets/array.tsv"
# The 16x16 sign-off wall time is a benchmark (docs/benchmark.md), not a test: timings fail at random on
# a loaded machine. Its DRC/LVS result is asserted above (arr_nacc_16x16 is in the sign-off set).
