#!/usr/bin/env bash
# Generate and sign off one cell listed in a cell-set TSV (name family params).
# Usage: signoff_one.sh SET.tsv NAME ROWFILE ; prints a progress line, writes the TSV row to ROWFILE.
set -u
set_tsv=$1; name=$2; row=$3
here=$(cd "$(dirname "$0")" && pwd)
line=$(awk -F'\t' -v n="$name" '$1==n' "$set_tsv")
[ -n "$line" ] || { echo "signoff_one: cell '$name' not in $set_tsv" >&2; exit 2; }
family=$(printf '%s' "$line" | cut -f2); params=$(printf '%s' "$line" | cut -f3)
idx=$(awk -F'\t' -v n="$name" 'NR>1 && $1!~/^#/ {i++} $1==n {print i}' "$set_tsv")
tot=$(awk -F'\t' 'NR>1 && $1!~/^#/ {i++} END{print i}' "$set_tsv")
b=$(dirname "$row")/..
t0=$(date +%s.%N)
if ! "$here/gen_cell.sh" "$family" "$name" "$params" "$b/cells"; then
  printf '%s\tERR\tERR\tgen-fail\t0\n' "$name" >"$row.tmp"; mv "$row.tmp" "$row"
  echo "[$idx/$tot] $name  GENERATION FAILED"; exit 0
fi
r=$("$here/check_cell.sh" "$b/cells/$name" "$name" "$b/work/$name")
printf '%s\n' "$r" >"$row.tmp"; mv "$row.tmp" "$row"
t1=$(date +%s.%N)
printf '[%s/%s] %-34s drc %s/%s  lvs %s  %.1f s\n' "$idx" "$tot" "$name" \
  "$(echo "$r" | cut -f2)" "$(echo "$r" | cut -f3)" "$(echo "$r" | cut -f4)" "$(awk -v a="$t0" -v b="$t1" 'BEGIN{print b-a}')"
