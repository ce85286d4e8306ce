#!/usr/bin/env bash
# Bit-cell area (issue #4 step 5): the logic-rule 6T reference cells are signed off clean, the 6T pitch box
# tiles (a 2x2 mirrored block is DRC clean in KLayout and Magic), the 2T floorplan script runs and matches
# a hand-computed case, and the committed analysis/area.tsv agrees with the script. (Illegal 6T parameter
# sets: t_15_illegal.sh.)
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
JOBS=${JOBS:-$(nproc)}
mkdir -p build/test-logs
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

# 1. sign-off rows of the sram6t cell set
make -s -j"$JOBS" signoff >build/test-logs/t70.signoff.log 2>&1 || echo "FAIL: make signoff exited non-zero"
r=build/reports/signoff.tsv
names=$(awk -F'\t' 'NR>1 && $1!~/^#/ && NF>=3 {print $1}' signoff/cellsets/sram6t.tsv)
[ "$(echo "$names" | wc -w)" -ge 2 ] && echo "PASS: sram6t cell set has >= 2 parameter sets" || echo "FAIL: sram6t cell set has < 2 sets"
for n in $names; do
  row=$(awk -F'\t' -v n="$n" '$1==n' "$r" 2>/dev/null)
  if [ -z "$row" ]; then echo "FAIL: $n - not in $r"; continue; fi
  echo "$row" | awk -F'\t' '{ if ($2=="0" && $3=="0" && $4=="match") print "PASS: " $1 " signed off (klayout 0, magic 0, lvs match, bbox " $5 " um2)"; else print "FAIL: " $1 " - klayout " $2 " magic " $3 " lvs " $4 }'
done
meta=build/cells/sram6t_ref/sram6t_ref.meta
if [ -f "$meta" ] && grep -q 'pitch_um {' "$meta"; then echo "PASS: sram6t_ref.meta records pitch_um"; else echo "FAIL: $meta lacks pitch_um"; fi

# 2. tiling: a 2x2 block of mirrored copies at the recorded pitch is DRC clean (LVS not meaningful: ports
#    are on copy (0,0) only)
if signoff/gen_cell.sh sram6t tile2x2 'wpd 0.64 wpg 0.42 wpu 0.42 l 0.15 nx 2 ny 2' "$tmp/cells" 2>"$tmp/gen.err"; then
  row=$(signoff/check_cell.sh "$tmp/cells/tile2x2" tile2x2 "$tmp/work")
  k=$(echo "$row" | cut -f2); m=$(echo "$row" | cut -f3)
  [ "$k" = 0 ] && [ "$m" = 0 ] && echo "PASS: 2x2 mirrored tiling of the 6T pitch box is DRC clean (klayout 0, magic 0)" \
    || echo "FAIL: 2x2 tiling DRC - klayout $k magic $m"
else
  echo "FAIL: 2x2 tiling generation - $(cat "$tmp/gen.err")"
fi

# 3. floorplan script: hand-computed case Lw 0.5 (Ww Wr 0.42, Lr 0.15)
#    x = 0.135 + 0.42 + max(0.52, 0.595) + 0.42 + max(0.135, 0.235) = 1.805
#    y = max(0.145+0.5+0.27+0.135, 0.145+0.5+0.075+0.27+0.15+0.145, 0.145+0.5+0.21+0.27+0.105) = 1.285
#    area = 1.805 * 1.285 = 2.3194 um2; 6T pitch 4.35 x 0.96 = 4.176 um2; ratio 0.5554
if tclsh analysis/floorplan_2t.tcl -Lw 0.5 -Ww 0.42 -Lr 0.15 -Wr 0.42 -tsv "$tmp/a.tsv" >"$tmp/a.txt" 2>&1; then
  got=$(awk -F'\t' '$1=="pitch_x_2t"{x=$2} $1=="pitch_y_2t"{y=$2} $1=="area_2t"{a=$2} $1=="area_6t"{s=$2} $1=="ratio_2t_6t"{r=$2} END{print x, y, a, s, r}' "$tmp/a.tsv")
  [ "$got" = "1.805 1.285 2.3194 4.1760 0.5554" ] && echo "PASS: floorplan Lw=0.5 matches the hand computation ($got)" \
    || echo "FAIL: floorplan Lw=0.5 - got '$got', want '1.805 1.285 2.3194 4.1760 0.5554'"
  grep -q '^  sum x = 1.805 um' "$tmp/a.txt" && grep -q 'y = max(1.050, 1.285, 1.230) = 1.285 um' "$tmp/a.txt" \
    && echo "PASS: floorplan prints the step sums" || echo "FAIL: floorplan step sums not printed as expected"
else
  echo "FAIL: floorplan_2t.tcl failed: $(tail -3 "$tmp/a.txt")"
fi
# committed table agrees with the script at the L/W it records
if [ -f analysis/area.tsv ]; then
  lw=$(awk -F'\t' '$1=="Lw"{print $2}' analysis/area.tsv); ww=$(awk -F'\t' '$1=="Ww"{print $2}' analysis/area.tsv)
  tclsh analysis/floorplan_2t.tcl -Lw "$lw" -Ww "$ww" -tsv "$tmp/b.tsv" >/dev/null 2>&1
  a=$(awk -F'\t' '$1 ~ /^(pitch|area|ratio)/{print $1, $2}' analysis/area.tsv); b=$(awk -F'\t' '$1 ~ /^(pitch|area|ratio)/{print $1, $2}' "$tmp/b.tsv")
  [ -n "$b" ] && [ "$a" = "$b" ] && echo "PASS: analysis/area.tsv agrees with floorplan_2t.tcl (Lw $lw)" || echo "FAIL: analysis/area.tsv stale vs the script"
  ratio=$(awk -F'\t' '$1=="ratio_2t_6t"{print $2}' analysis/area.tsv)
  awk -v r="$ratio" 'BEGIN{exit !(r <= 0.60)}' && echo "PASS: 2T/6T area ratio $ratio <= 0.60 (brief)" \
    || echo "FAIL: 2T/6T area ratio $ratio > 0.60 (brief) - see build/reports/area.txt"
else
  echo "FAIL: analysis/area.tsv missing"
fi

# 4. illegal parameter sets: tests/cases/illegal/sram6t.tsv runs in t_15_illegal.sh (signoff/illegal_check.tcl)
exit 0
