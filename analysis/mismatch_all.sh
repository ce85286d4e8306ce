#!/usr/bin/env bash
# Mismatch Monte Carlo of the three generated pairs (pair_mm_plain, pair_mm_id, pair_mm_cc; rows in
# signoff/cellsets/pair.tsv) at the assumed magnitudes (1x) and the sensitivity set.
# Usage: analysis/mismatch_all.sh BUILD N SEED   (cells already generated and extracted by the sign-off:
# BUILD/cells/NAME/NAME.ext, BUILD/work/NAME/NAME_lay.spice)
# Writes BUILD/reports/mismatch.tsv (1x) and BUILD/reports/mismatch_sensitivity.tsv.
set -eu
B=$1; N=${2:-200}; SEED=${3:-1}
here=$(cd "$(dirname "$0")" && pwd)
GRAD0=0.1   # 1x gradient: sigma per axis, mV/um (docs/mismatch.md)
cells="plain $B/cells/pair_mm_plain id $B/cells/pair_mm_id cc $B/cells/pair_mm_cc"
out=$B/mismatch; mkdir -p "$out" "$B/reports"
sens=$out/sensitivity.tsv.tmp
printf 'grad_scale\tedge_scale\tlayout\tn\tsigma_vos_mV\tmean_vos_mV\tsigma_sys_mV\tsigma_kit_mV\tgrad_mV_um\tedge_x_mV\tedge_y_mV\n' > "$sens"
for cfg in "1 1" "0.5 0.5" "2 2" "1 0" "0 1"; do
  set -- $cfg; g=$1; e=$2
  tag=g${g}_e${e}
  tclsh "$here/mismatch_mc.tcl" -cells "$cells" -workroot "$B/work" -n "$N" -seed "$SEED" \
    -grad "$(awk -v a=$g -v b=$GRAD0 'BEGIN{print a*b}')" -edge "$e" -jobs "${JOBS:-2}" \
    -run "$out/run_$tag" -out "$out/$tag.tsv" -samples "$out/${tag}_samples.tsv" > /dev/null
  awk -F'\t' -v g=$g -v e=$e 'NR>1 {print g"\t"e"\t"$1"\t"$2"\t"$3"\t"$4"\t"$5"\t"$6"\t"$7"\t"$8"\t"$9}' "$out/$tag.tsv" >> "$sens"
  echo "mismatch: grad x$g edge x$e done"
done
mv "$sens" "$B/reports/mismatch_sensitivity.tsv"
awk -F'\t' 'NR==1 {print "layout\tn\tsigma_vos_mV\tmean_vos_mV\tsigma_sys_mV\tsigma_kit_mV"; next}
            {print $1"\t"$2"\t"$3"\t"$4"\t"$5"\t"$6}' "$out/g1_e1.tsv" > "$B/reports/mismatch.tsv.tmp"
mv "$B/reports/mismatch.tsv.tmp" "$B/reports/mismatch.tsv"
cat "$B/reports/mismatch.tsv"
