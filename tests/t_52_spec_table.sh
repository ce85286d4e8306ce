#!/usr/bin/env bash
# spec/spec.tsv: content held by checksum; every row of the brief present; required columns.
cd "$(dirname "$0")/.."
s=spec/spec.tsv
[ "$(sha256sum $s | cut -d' ' -f1)" = "$(cat tests/cases/spec.sha256)" ] && echo "PASS: spec.tsv matches tests/cases/spec.sha256" \
  || echo "FAIL: spec.tsv changed - a limit is fixed after Release 1; revise only with a reason and update the checksum in review"
h=$(head -1 $s); bad=0
for c in parameter brief_limit limit unit conditions bench reason; do
  [[ $'\t'"$h"$'\t' == *$'\t'$c$'\t'* ]] || { echo "FAIL: spec.tsv column $c missing"; bad=1; }
done
[ $bad = 0 ] && echo "PASS: spec.tsv has the required columns"
for p in vdd_nominal vdd_range retention_voltage retention_read sa_resolve sa_offset_3sigma read_cycle wwl_underdrive bitcell_area_ratio; do
  grep -q "^$p"$'\t' $s && echo "PASS: brief row $p present" || echo "FAIL: brief row $p missing"
done
# a limit differing from the brief's figure must carry a reason
awk -F'\t' 'NR>1 {l=$4; sub(/^(>=|<=|=|<|>)/,"",l); b=$3; sub(/^(>=|<=|=|<|>)/,"",b)} NR>1 && $9=="-" && b!=l && $3 !~ /to|of|formula|resolves|\+\/-/ {print "FAIL: " $1 " limit differs from brief without reason"; bad=1} END {if(!bad) print "PASS: no limit revised without a reason"}' $s
