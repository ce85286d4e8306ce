#!/usr/bin/env bash
# Gain-cell arrays (lib/gc2t.tcl + lib/gcarray.tcl): every gcarray cell of the sign-off set is DRC 0/0 and
# LVS-matched; pins sit on their edges (WWL left, RWL right, WBL/RBL bottom, VDD/VSS); the schematic holds
# two devices per cell including the dummy ring; the drawn pitch equals the generator frame and meets the
# area row; the extracted netlists carry devices, coupling C and line R.
cd "$(dirname "$0")/.."
mkdir -p build/test-logs
make -s -j"$JOBS" signoff build/reports/cell_pitch.txt extract >build/test-logs/t41.make.log 2>&1 || echo "FAIL: make signoff/cell-pitch/extract exited non-zero"
r=build/reports/signoff.tsv
n=0
while IFS=$'\t' read -r name fam params; do
  n=$((n+1))
  row=$(awk -F'\t' -v c="$name" '$1==c' $r)
  if [ "$(cut -f2-4 <<<"$row")" = $'0\t0\tmatch' ]; then echo "PASS: $name drc 0/0 lvs match (area $(cut -f5 <<<"$row") um2)"
  else echo "FAIL: $name - signoff row '$row'"; fi
  mag=build/cells/$name/$name.mag; sch=build/cells/$name/$name.sch
  [ -f "$mag" ] || { echo "FAIL: $name - no $mag"; continue; }
  R=$(sed -n 's/.*\brows \([0-9]*\).*/\1/p' <<<"$params"); C=$(sed -n 's/.*\bcols \([0-9]*\).*/\1/p' <<<"$params")
  awk -v R="$R" -v C="$C" -v nm="$name" '
    /^flabel/ { k=$NF; lab[k]=1; x0[k]=$3; y0[k]=$4; x1[k]=$5
      if (minx=="" || $3<minx) minx=$3; if (maxx=="" || $5>maxx) maxx=$5; if (miny=="" || $4<miny) miny=$4 }
    END { bad="";
      for (i=0;i<R;i++) { k="WWL" i; if (!(k in lab)) bad=bad " missing " k; else if (x0[k]!=minx) bad=bad " " k " not on the left edge"
                          k="RWL" i; if (!(k in lab)) bad=bad " missing " k; else if (x1[k]!=maxx) bad=bad " " k " not on the right edge" }
      for (j=0;j<C;j++) { k="WBL" j; if (!(k in lab)) bad=bad " missing " k; else if (y0[k]!=miny) bad=bad " " k " not on the bottom edge"
                          k="RBL" j; if (!(k in lab)) bad=bad " missing " k; else if (y0[k]!=miny) bad=bad " " k " not on the bottom edge" }
      if (!("VDD" in lab) || !("VSS" in lab)) bad=bad " missing VDD/VSS"
      if (bad=="") print "PASS: " nm " pins WWL left, RWL right, WBL/RBL bottom, VDD, VSS"; else print "FAIL: " nm " -" bad }' "$mag"
  want=$(( 2*(R+2)*(C+2) )); got=$(grep -c '^C {sky130_fd_pr/[np]fet' "$sch")
  [ "$got" = "$want" ] && echo "PASS: $name schematic has $want devices (2 per cell, dummy ring included)" || echo "FAIL: $name - schematic has $got devices, want $want"
done < <(awk -F'\t' 'FNR>1 && $1 !~ /^#/' signoff/cellsets/gcarray.tsv)
[ $n -ge 5 ] && echo "PASS: $n gain-cell arrays in the sign-off set" || echo "FAIL: only $n arrays in signoff/cellsets/gcarray.tsv"
for c in gca_1x1 gca_2x2 gca_4x4 gca_col16 gca_16x16; do
  grep -q "^$c	" signoff/cellsets/gcarray.tsv && echo "PASS: $c in the sign-off set" || echo "FAIL: $c missing from the sign-off set"
done
# pitch: the generated cell's .meta equals the frame, the area row passes, and the ratio is the reported one
p=build/reports/cell_pitch.txt
if grep -q "equals the frame" $p; then echo "PASS: gc2t cell pitch equals the generator frame ($(grep -o 'pitch [0-9.]* x [0-9.]* um' $p | head -1))"
else echo "FAIL: gc2t pitch check - $(tail -2 $p 2>/dev/null)"; fi
ratio=$(awk -F'\t' '$1=="bitcell_area_ratio"{print $4; exit}' build/measured/cell_area.tsv)
awk -v r="$ratio" 'BEGIN{exit !(r > 0.3 && r <= 0.60)}' && echo "PASS: bitcell_area_ratio $ratio <= 0.60 (brief)" || echo "FAIL: bitcell_area_ratio '$ratio'"
# planted: a write L of 1.0 um makes the drawn cell miss the area row
m=$(mktemp); tclsh analysis/cell_pitch.tcl -cell "lw 1.0 lr 1.0" -measured $m >/dev/null
r2=$(awk -F'\t' '$1=="bitcell_area_ratio"{print $4; exit}' $m); rm -f $m
awk -v r="$r2" 'BEGIN{exit !(r > 0.60)}' && echo "PASS: planted lw=lr=1.0 um gives ratio $r2 > 0.60 (the row would fail)" || echo "FAIL: planted large cell ratio '$r2'"
# extraction: devices, capacitors, resistors, the subckt pins
for c in gca_col16 gca_16x16; do
  f=build/extract/$c/${c}_rcx.spice
  [ -s $f ] || { echo "FAIL: $f missing"; continue; }
  nd=$(grep -c '^X' $f); nc=$(grep -c '^C' $f); nr=$(grep -c '^R' $f)
  R=$(grep -o "rows [0-9]*" signoff/cellsets/gcarray.tsv | head -0; awk -F'\t' -v c=$c '$1==c{print $3}' signoff/cellsets/gcarray.tsv)
  rr=$(sed -n 's/.*rows \([0-9]*\).*/\1/p' <<<"$R"); cc=$(sed -n 's/.*cols \([0-9]*\).*/\1/p' <<<"$R")
  want=$(( 2*(rr+2)*(cc+2) ))
  if [ "$nd" -eq "$want" ] && [ "$nc" -gt "$nd" ] && [ "$nr" -gt 0 ] && grep -q "^.subckt $c .*WBL0.*RBL0" $f; then
    echo "PASS: $c extracted: $nd devices, $nc capacitors, $nr resistors"
  else echo "FAIL: $c extraction: $nd devices (want $want), $nc C, $nr R"; fi
done
