#!/usr/bin/env bash
# collect.sh OUT.tsv ROW... : header + rows, written atomically.
out=$1; shift
{ printf 'cell\tklayout_drc\tmagic_drc\tlvs\tarea_um2\n'; cat "$@"; } >"$out.tmp" && mv "$out.tmp" "$out"
awk -F'\t' 'NR>1 { n++; if ($2=="0" && $3=="0" && $4=="match") ok++ } END { printf "%s: %d cells, %d clean, %d not clean\n", FILENAME, n, ok, n-ok }' "$out"
