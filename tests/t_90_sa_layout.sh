#!/usr/bin/env bash
# Latch sense amplifier layout (blocks/sa.tcl, docs/sa.md): the sign-off cell sa_strongarm generated from
# signoff/cellsets/sa.tsv into build/test-sa: KLayout and Magic DRC 0, LVS match without property errors, the
# layout-intent check (guard ring present/closed/contacted/metal1, a dummy at both ends of every row, every
# matched group's centroid at one point), C+R extraction, the extracted finger positions equal to the
# generator's plan, and the point symmetry of the extracted parasitics (each net's total capacitance equals its
# partner's: XP/XM, OUTP/OUTM, QP/QM, INP/INN within 1 %).
# Planted faults: the symmetry check must fail on a copy of the extracted netlist with 2 fF added to XP; the
# layout-check faults (ring, dummy, finger removed) are planted by signoff/faults_sa.sh (tests/t_92).
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
T=build/test-sa; rm -rf $T; mkdir -p $T
name=sa_strongarm
params=$(awk -F'\t' -v n=$name '$1==n {print $3}' signoff/cellsets/sa.tsv)
[ -n "$params" ] || { echo "FAIL: $name not in signoff/cellsets/sa.tsv"; exit 0; }
signoff/gen_cell.sh sa $name "$params" $T/cells >$T/gen.log 2>&1 || { echo "FAIL: generate $name - $(tail -1 $T/gen.log)"; exit 0; }
r=$(signoff/check_cell.sh $T/cells/$name $name $T/work/$name)
read -r _ k m l a <<<"$r"
[ "$k" = 0 ] && echo "PASS: $name KLayout sky130A_mr.drc (feol beol offgrid): 0 errors" || echo "FAIL: $name KLayout DRC: $k"
[ "$m" = 0 ] && echo "PASS: $name Magic drc(full): 0 errors" || echo "FAIL: $name Magic DRC: $m"
[ "$l" = match ] && echo "PASS: $name LVS: circuits match uniquely, no property errors" || echo "FAIL: $name LVS: $l"
echo "INFO: $name area $a um^2"

JOBS=1 signoff/layoutcheck.sh $T/lc.tsv $T/lcw $T/cells/$name >/dev/null
for c in extract ring_present ring_closed ring_contacted ring_metal1 dummies_row_ends centroid; do
  line=$(awk -F'\t' -v c=$c '$2==c' $T/lc.tsv)
  if [ -z "$line" ]; then echo "FAIL: layout check $c: not run (intent missing?)"
  elif [ "$(cut -f3 <<<"$line")" = pass ]; then echo "PASS: layout check $c: $(cut -f4 <<<"$line" | cut -c1-120)"
  else echo "FAIL: layout check $c: $(cut -f4 <<<"$line" | cut -c1-200)"; fi
done

signoff/extract_rc.sh $T/cells/$name $name $T/ext >$T/ext.log 2>&1 && echo "PASS: C+R extraction written (${name}_rcx.spice)" \
  || { echo "FAIL: extraction - $(tail -1 $T/ext.log)"; exit 0; }
# extracted finger positions (analysis/sa_netlist.tcl reads them from the .res.ext/.ext records) = the plan
tclsh analysis/sa_netlist.tcl -in $T/ext/${name}_rcx.spice -cell $name -resext $T/ext/$name.res.ext \
  -out $T/dut_full.spice -fingers $T/fingers_full.tsv -rth 0 -merge 0 >$T/net.log 2>&1 || echo "FAIL: sa_netlist - $(tail -1 $T/net.log)"
cat >$T/fp.tcl <<EOF
namespace eval ::uct {}
foreach f {rules util xschem mos pattern pair guardring} { source lib/\$f.tcl }
source blocks/sa.tcl
set want [lsort [lmap f [uct::sa::finger_positions {$params}] {format "%.3f %.3f" [lindex \$f 1] [lindex \$f 2]}]]
set h [open $T/fingers_full.tsv]; gets \$h; set got {}
while {[gets \$h l] >= 0} { set c [split \$l \t]; lappend got [format "%.3f %.3f" [lindex \$c 5] [lindex \$c 6]] }
close \$h
set got [lsort \$got]
puts [expr {\$got eq \$want ? "same [llength \$got]" : "differ: got [llength \$got] want [llength \$want]; first got [lrange \$got 0 2] want [lrange \$want 0 2]"}]
EOF
fp=$(tclsh $T/fp.tcl 2>&1)
[[ "$fp" == same* ]] && echo "PASS: extracted finger positions = generator plan (${fp#same } fingers)" || echo "FAIL: finger positions $fp"

# parasitic symmetry: total extracted capacitance per net (C cards of the C+R netlist, subnodes by net)
sym() {  # sym NETLIST -> prints worst pair mismatch (%) and the pair
  awk '$1 ~ /^C/ { v=$4; u=1; if (v ~ /f$/) { u=1e-15 } else if (v ~ /p$/) { u=1e-12 }; sub(/[fp]$/, "", v)
        for (i=2; i<=3; i++) { n=$i; sub(/\.[tn][0-9]+$/, "", n); c[n]+=v*u } }
       END { split("XP XM OUTP OUTM QP QM INP INN", p, " "); w=0; wp="";
             for (i=1; i<=8; i+=2) { a=c[p[i]]; b=c[p[i+1]]; if (a+b == 0) { w=100; wp=p[i]; continue }
               d=200*(a-b)/(a+b); if (d<0) d=-d; if (d>w) { w=d; wp=p[i] "/" p[i+1] " " a*1e15 "/" b*1e15 " fF" } }
             printf "%.3f %s\n", w, wp }' "$1"
}
s=$(sym $T/ext/${name}_rcx.spice)
awk -v x="${s%% *}" 'BEGIN{exit !(x+0 < 1)}' && echo "PASS: extracted parasitics point-symmetric: worst pair mismatch ${s%% *} % (< 1 %)" \
  || echo "FAIL: extracted parasitics not symmetric: $s"
cp $T/ext/${name}_rcx.spice $T/planted_asym.spice
sed -i 's/^\.ends/Cplanted XP VSS 2f\n.ends/' $T/planted_asym.spice
s2=$(sym $T/planted_asym.spice)
awk -v x="${s2%% *}" 'BEGIN{exit !(x+0 < 1)}' && echo "FAIL: planted 2 fF on XP not caught by the symmetry check ($s2)" \
  || echo "PASS: planted 2 fF on XP caught by the symmetry check (${s2})"

# the CACE datasheet's limits equal the project's rows (benches/sa/cace/limits.tcl); planted: a copy with the
# offset limit at 31 mV must be reported different
if tclsh benches/sa/cace/limits.tcl benches/sa/cace/sa.yaml spec/spec.tsv spec/derived/sa.tsv >$T/limits.log 2>&1; then
  echo "PASS: CACE datasheet limits = spec rows ($(tail -1 $T/limits.log))"
else echo "FAIL: CACE datasheet limits differ: $(grep differ $T/limits.log | head -2)"; fi
sed 's/maximum: {value: 30, fail: true}/maximum: {value: 31, fail: true}/' benches/sa/cace/sa.yaml >$T/sa_planted.yaml
if tclsh benches/sa/cace/limits.tcl $T/sa_planted.yaml spec/spec.tsv spec/derived/sa.tsv >$T/limits_p.log 2>&1; then
  echo "FAIL: planted CACE limit 31 mV not caught"
else echo "PASS: planted CACE limit 31 mV caught ($(grep differ $T/limits_p.log | head -1))"; fi
