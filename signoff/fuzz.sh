#!/usr/bin/env bash
# fuzz.sh SEED N OUTDIR : N random legal parameter sets per generator family, signed off like `make signoff`.
# Writes OUTDIR/reports/signoff.tsv and prints a summary; exit 1 if any cell is not clean.
set -u
seed=$1; n=$2; out=$3
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out/signoff" "$out/reports"
tclsh "$here/fuzz.tcl" "$seed" "$n" "$out/cellset.tsv" || exit 1
names=$(awk -F'\t' 'NR>1{print $1}' "$out/cellset.tsv")
printf '%s\n' $names | xargs -P "${JOBS:-$(nproc)}" -I{} "$here/signoff_one.sh" "$out/cellset.tsv" {} "$out/signoff/{}.row"
rows=(); for c in $names; do rows+=("$out/signoff/$c.row"); done
"$here/collect.sh" "$out/reports/signoff.tsv" "${rows[@]}"
awk -F'\t' 'NR>1 && !($2=="0" && $3=="0" && $4=="match") {bad=1} END{exit bad}' "$out/reports/signoff.tsv"
