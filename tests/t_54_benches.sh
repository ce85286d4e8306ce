#!/usr/bin/env bash
# Short form of the characterisation benches: xschem netlists every bench; the read-device bench at tt
# (one ngspice run) reproduces the committed read_table.tsv within 1 %.
cd "$(dirname "$0")/.."
w=build/test-logs/t54; rm -rf $w; mkdir -p $w
for b in bench_wdev bench_rdev bench_cell; do
  xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o $w benches/$b.sch >/dev/null 2>&1
  [ -s $w/$b.spice ] && grep -q 'sky130.lib.spice CORNER' $w/$b.spice && echo "PASS: $b netlists" || echo "FAIL: $b netlist"
done
tclsh benches/spiceinit.tcl $w
sed -e "s#PDKROOT#$PDK_ROOT#; s#CORNER#tt#; /^\.end$/d" $w/bench_rdev.spice > $w/r.spice
cat benches/rdev.ctl >> $w/r.spice; echo .end >> $w/r.spice
(cd $w && ngspice -b r.spice > r.out 2> r.err)
awk '{gsub(/"/,"")} $1=="CG" && $2==27 && $3==1.8 && $4==1.8 {print $5, $6}' $w/r.out > $w/cg.txt
ref=$(awk -F'\t' '$1=="tt" && $2==27 && $3==1.8 && $7=="hold" {print $8, $9, $10, $11}' analysis/read_table.tsv)
got=$(awk '{printf "%s ", $2}' $w/cg.txt)
awk -v a="$ref" -v b="$got" 'BEGIN{n=split(a,x," "); split(b,y," "); if(n!=4) exit 1; for(i=1;i<=n;i++) if ((y[i]-x[i])/x[i] > 0.01 || (x[i]-y[i])/x[i] > 0.01) exit 1}' \
  && echo "PASS: rdev tt rerun matches read_table.tsv (Cg hold $got)" || echo "FAIL: rdev rerun - got '$got' want '$ref'"
