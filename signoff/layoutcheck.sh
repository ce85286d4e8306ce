#!/usr/bin/env bash
# Layout-intent check (signoff/layoutcheck.tcl) over generated cells.
# Usage: layoutcheck.sh OUT.tsv WORKDIR CELLDIR...   (cells without `intent` in their .meta are skipped)
# Writes OUT.tsv (cell check result detail) atomically; prints a summary line. Exit 0 (the report holds
# the verdicts), 2 on a usage error or if Magic failed.
set -u
[ $# -ge 2 ] || { echo "usage: layoutcheck.sh OUT.tsv WORKDIR CELLDIR..." >&2; exit 2; }
out=$1; work=$2; shift 2
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$work" "$(dirname "$out")"
work=$(cd "$work" && pwd)
dirs=()
for d in "$@"; do
  d=${d%/}; n=$(basename "$d")
  [ -f "$d/$n.meta" ] && grep -q 'intent' "$d/$n.meta" && dirs+=("$(cd "$d" && pwd)")
done
rows=$work/rows.tsv; rm -f "$rows"; : >"$rows"
if [ ${#dirs[@]} -gt 0 ]; then
  # split over $JOBS Magic sessions
  j=${JOBS:-$(nproc)}; [ "$j" -gt ${#dirs[@]} ] && j=${#dirs[@]}
  pids=()
  for ((k=0; k<j; k++)); do
    part=(); for ((i=k; i<${#dirs[@]}; i+=j)); do part+=("${dirs[$i]}"); done
    UCT_LC_CELLS="${part[*]}" UCT_LC_WORK=$work/w$k UCT_LC_OUT=$work/rows.$k \
      magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
      "$here/layoutcheck.tcl" >"$work/magic.$k.log" 2>&1 &
    pids+=($!)
  done
  rc=0; for p in "${pids[@]}"; do wait "$p" || rc=1; done
  for ((k=0; k<j; k++)); do
    [ -f "$work/rows.$k" ] || { echo "layoutcheck: Magic session $k wrote nothing (see $work/magic.$k.log)" >&2; exit 2; }
    cat "$work/rows.$k" >>"$rows"
  done
fi
{ printf 'cell\tcheck\tresult\tdetail\n'; sort -t$'\t' -k1,1 -s "$rows"; } >"$out.tmp" && mv "$out.tmp" "$out"
awk -F'\t' 'NR>1 { n++; if ($3=="pass") p++; else f++; c[$1]=1 } END { printf "%s: %d cells, %d checks, %d pass, %d fail\n", FILENAME, length(c), n, p, f }' "$out"
