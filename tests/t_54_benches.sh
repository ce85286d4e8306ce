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
# one ngspice thread per process: every .spiceinit comes from benches/spiceinit.tcl (docs/conventions.md). Guards:
# the file it wrote here says num_threads=1, and no other script copies the kit's spinit itself; planted: a copied
# script that does (the way 20 of them did before session 7) must be found
grep -qx 'set num_threads=1' $w/.spiceinit && echo "PASS: benches/spiceinit.tcl writes set num_threads=1" \
  || echo "FAIL: $w/.spiceinit lacks set num_threads=1"
kitcopies() { grep -rl --include='*.sh' --include='*.tcl' --include='*.mk' --include='*.py' --include=Makefile \
  'libs.tech/ngspice/spinit' "$@" 2>/dev/null | grep -v '^benches/spiceinit.tcl$'; }
bad=$(kitcopies benches analysis signoff tests mk lib blocks Makefile | grep -v '^tests/t_54_benches.sh$')
[ -z "$bad" ] && echo "PASS: no script copies the kit's spinit past benches/spiceinit.tcl" || echo "FAIL: kit spinit copied in: $bad"
mkdir -p $w/planted && printf 'cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$out/.spiceinit"\n' > $w/planted/run.sh
[ -n "$(kitcopies $w/planted)" ] && echo "PASS: the check finds a planted script that copies the kit's spinit" \
  || echo "FAIL: planted kit-spinit copy not found"
