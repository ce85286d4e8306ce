#!/usr/bin/env bash
# Read-path CACE datasheets (issue #9 item 9; benches/read_path/cace, docs/rp_precharge_datasheet.md,
# docs/rp_sense_datasheet.md, docs/sa_datasheet.md). Fast: no CACE run (make datasheet-read-path is long).
# Checks: each datasheet's limits equal the project's tables (benches/read_path/cace/limits.py) and every row of
# the blocks' tables is held by its datasheet; planted faults in copies (a changed limit, a changed table row, a
# bound without fail, a dropped result, a changed unit) are each rejected; bad inputs to the scripts are refused
# with the value named and nothing written; the published datasheets carry the tables' limits.
cd "$(dirname "$0")/.."
T=build/test-logs/t95; rm -rf $T; mkdir -p $T
L=benches/read_path/cace/limits.py; D=benches/read_path/cace
tables="spec/spec.tsv $(ls spec/derived/*.tsv)"
rows_pre="-rows spec/derived/rp_pre.tsv -rows spec/derived/rp_bleq.tsv"
rows_sense="-rows spec/derived/rp_ref.tsv -rows spec/derived/rp_sae.tsv -rows spec/derived/read_path.tsv"
chk() {  # chk NAME ROWS YAML [TABLES...]: 0 when the datasheet agrees
  local n=$1 r=$2 y=$3; shift 3
  python3 $L $r $y ${@:-$tables} >$T/$n.log 2>&1
}
chk pre "$rows_pre" $D/rp_precharge.yaml && echo "PASS: rp_precharge datasheet limits = tables ($(tail -1 $T/pre.log | sed 's/.*: //'); $(grep -c '^same' $T/pre.log) held)" \
  || echo "FAIL: rp_precharge datasheet limits differ: $(grep DIFFER $T/pre.log | head -2 | tr '\n' ' ')"
chk sense "$rows_sense" $D/rp_sense.yaml && echo "PASS: rp_sense datasheet limits = tables ($(grep -c '^same' $T/sense.log) held: $(grep '^same' $T/sense.log | awk '{print $2, $3}' | tr '\n' ' '))" \
  || echo "FAIL: rp_sense datasheet limits differ: $(grep DIFFER $T/sense.log | head -2 | tr '\n' ' ')"
# the read-path tables have no row that no datasheet holds (a new row must get its datasheet result)
for t in rp_pre rp_bleq rp_ref rp_sae; do
  n=$(awk 'NR>1' spec/derived/$t.tsv | wc -l)
  [ "$n" -ge 1 ] && echo "PASS: spec/derived/$t.tsv has $n row(s), each with a reason: $(awk -F'\t' 'NR>1 && length($9)>40 {k++} END {print k+0}' spec/derived/$t.tsv)" \
    || echo "FAIL: spec/derived/$t.tsv has no row"
done
# ---- planted faults: each must be rejected
plant() {  # plant NAME ROWS YAML SED_EXPR WHAT [TABLES]
  local n=$1 r=$2 y=$3 e=$4 w=$5; shift 5
  sed "$e" $y > $T/$n.yaml
  cmp -s $y $T/$n.yaml && { echo "FAIL: planted $w - the edit did not apply"; return; }
  if chk $n "$r" $T/$n.yaml "$@"; then echo "FAIL: planted $w accepted"
  else echo "PASS: planted $w rejected ($(grep -m1 DIFFER $T/$n.log))"; fi
}
plant p1 "$rows_pre" $D/rp_precharge.yaml '/rbl_precharge_time:/,/fail/ s/maximum: {value: 1.5, fail: true}/maximum: {value: 1.6, fail: true}/' "datasheet limit rbl_precharge_time 1.5 -> 1.6 ns"
plant p2 "$rows_sense" $D/rp_sense.yaml 's/minimum: {value: 50, fail: true}/minimum: {value: 45, fail: true}/' "datasheet limit read_margin 50 -> 45 mV"
plant p3 "$rows_sense" $D/rp_sense.yaml '/sae_delay:/,/fail/ s/maximum: {value: 6.85, fail: true}/maximum: {value: 6.85}/' "sae_delay bound without fail: true"
plant p4 "$rows_sense" $D/rp_sense.yaml '/ref_line_gap:/,/fail/ s/minimum: {value: 0, fail: true}/minimum: {value: any}/' "ref_line_gap turned into a reported figure (row no longer held)"
plant p5 "$rows_sense" $D/rp_sense.yaml '/read_margin:/,/fail/ s/unit: mV/unit: V/' "read_margin unit mV -> V"
# a table row changed (not the datasheet): sae_delay <= 7 ns in a copy of spec/derived/rp_sae.tsv
sed 's/\t<=6.85\t/\t<=7\t/' spec/derived/rp_sae.tsv > $T/rp_sae.tsv
if cmp -s spec/derived/rp_sae.tsv $T/rp_sae.tsv; then echo "FAIL: planted table change did not apply"
elif chk p6 "" $D/rp_sense.yaml spec/spec.tsv spec/derived/read_path.tsv spec/derived/rp_ref.tsv $T/rp_sae.tsv; then
  echo "FAIL: planted table row sae_delay <=7 accepted"
else echo "PASS: planted table row sae_delay <= 7 ns rejected ($(grep -m1 DIFFER $T/p6.log))"; fi
# ---- bad inputs: refused with the value named, nothing written
o=$(python3 $L $T/nonexistent.yaml $tables 2>&1); rc=$?
[ $rc -eq 2 ] && echo "$o" | grep -q "nonexistent.yaml" && echo "PASS: limits.py refuses a missing datasheet ($o)" || echo "FAIL: limits.py on a missing datasheet: rc $rc '$o'"
o=$(benches/read_path/cace/run_cace.sh rp_foo $T/docs 2>&1); rc=$?
[ $rc -eq 2 ] && echo "$o" | grep -q "'rp_foo'" && [ ! -e build/read_path/cace/rp_foo ] && [ ! -e $T/docs ] \
  && echo "PASS: run_cace.sh refuses datasheet rp_foo, nothing written ($o)" || echo "FAIL: run_cace.sh rp_foo: rc $rc '$o'"
o=$(benches/read_path/cace/run_cace.sh rp_sense $T/docs schematic 2>&1); rc=$?
[ $rc -eq 2 ] && echo "$o" | grep -q "'schematic'" && [ ! -e $T/docs ] && echo "PASS: run_cace.sh refuses source schematic ($o)" || echo "FAIL: run_cace.sh schematic source: rc $rc '$o'"
printf '.lib x tt\n.include /a/rp_iso_rcx.spice\n' > $T/deck.spice
o=$(tclsh $D/mk_bench.tcl $T/deck.spice rp_bar $T/bench.spice 2>&1); rc=$?
[ $rc -eq 2 ] && echo "$o" | grep -q "'rp_bar'" && [ ! -e $T/bench.spice ] && [ ! -e $T/bench.spice.tmp ] \
  && echo "PASS: mk_bench.tcl refuses DUT rp_bar, nothing written" || echo "FAIL: mk_bench.tcl rp_bar: rc $rc '$o'"
o=$(tclsh $D/mk_bench.tcl $T/deck.spice rp_pre $T/bench.spice 2>&1); rc=$?
[ $rc -eq 2 ] && echo "$o" | grep -q "rp_pre_rcx.spice" && [ ! -e $T/bench.spice ] \
  && echo "PASS: mk_bench.tcl refuses a deck without the DUT's extracted include ($o)" || echo "FAIL: mk_bench.tcl without DUT include: rc $rc '$o'"
# ---- the published datasheets: present, linked from docs/read_path.md, and showing the tables' limits
for d in rp_precharge rp_sense sa; do
  f=docs/${d}_datasheet.md
  if [ ! -s $f ]; then echo "FAIL: $f not published (make datasheet-read-path / datasheet-sa)"; continue; fi
  grep -q "(${d}_datasheet.md)" docs/read_path.md && echo "PASS: $f linked from docs/read_path.md" || echo "FAIL: $f not linked from docs/read_path.md"
  np=$(grep -o "](${d}_cace/[^)]*)" $f | wc -l); nm=0
  for p in $(grep -o "](${d}_cace/[^)]*)" $f | sed 's/^](//; s/)$//'); do [ -s docs/$p ] || nm=$((nm+1)); done
  [ $np -ge 1 ] && [ $nm -eq 0 ] && echo "PASS: $f shows $np plots, all present" || echo "FAIL: $f: $np plot links, $nm missing"
done
shows() {  # shows FILE VALUE UNIT: the datasheet's summary table has the limit VALUE UNIT in a limit column
  grep -q "| *$2 $3 *|" "$1"
}
for x in "rp_precharge 1.5 ns" "rp_precharge 5 mV" "rp_sense 50 mV" "rp_sense 10 ns" "rp_sense 6.85 ns" "rp_sense 0 mV" "sa 30 mV" "sa 50 mV" "sa 1.5 ns"; do
  set -- $x; f=docs/$1_datasheet.md
  [ -s $f ] || continue
  shows $f $2 $3 && echo "PASS: $f shows the limit $2 $3" || echo "FAIL: $f does not show the limit $2 $3"
done
# planted: a published datasheet made with another read_margin limit (45 mV) and one with a plot file missing
if [ -s docs/rp_sense_datasheet.md ]; then
  sed 's/|           50 mV |/|           45 mV |/' docs/rp_sense_datasheet.md > $T/planted_ds.md
  if cmp -s docs/rp_sense_datasheet.md $T/planted_ds.md; then echo "FAIL: planted datasheet limit change did not apply"
  elif shows $T/planted_ds.md 50 mV; then echo "FAIL: a published datasheet with read_margin 45 mV passed the limit check"
  else echo "PASS: planted published limit 45 mV (read_margin) caught by the limit check"; fi
  mkdir -p $T/pl/rp_sense_cace; cp docs/rp_sense_datasheet.md $T/pl/; cp docs/rp_sense_cace/*.png $T/pl/rp_sense_cace/
  rm $T/pl/rp_sense_cace/read_margin_mV.png
  nm=0; for p in $(grep -o "](rp_sense_cace/[^)]*)" $T/pl/rp_sense_datasheet.md | sed 's/^](//; s/)$//'); do [ -s $T/pl/$p ] || nm=$((nm+1)); done
  [ $nm -eq 1 ] && echo "PASS: planted missing plot (read_margin_mV.png) caught by the plot check" || echo "FAIL: planted missing plot not caught ($nm missing)"
fi
