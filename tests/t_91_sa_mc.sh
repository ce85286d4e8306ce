#!/usr/bin/env bash
# Latch sense amplifier, CI short form on the EXTRACTED netlist (docs/sa.md; the full form is `make sa-mc`):
#  offset Monte Carlo at tt ss ff, 27 and 85 C, VDD 1.98 V (the supply with the largest offset), N = 40 fixed
#  seeds from 1, bisection on the differential input, kit mismatch + layout-induced shifts from the extracted
#  finger positions; the resolve check (+/-50 mV on the extreme samples at two input common modes) there and at
#  VDD 1.62 V (the slowest supply; N = 8). Every figure is held against spec/spec.tsv (sa_offset_3sigma,
#  sa_resolve) and spec/derived/sa.tsv (sa_resolve_time) by signoff/spec_check.tcl on these rows only.
# Planted fault: a resolve run asking for 0.5 mV (instead of 50 mV) at tt 27 C 1.62 V must fail its rows; the
# offset fault (one sense-pair device halved) is planted by signoff/faults_sa.sh (tests/t_92).
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
T=build/test-sa; name=sa_strongarm
J=${JOBS:-2}
if [ ! -s $T/ext/${name}_rcx.spice ]; then   # t_90 not run before: make the cell and its extraction
  mkdir -p $T
  params=$(awk -F'\t' -v n=$name '$1==n {print $3}' signoff/cellsets/sa.tsv)
  signoff/gen_cell.sh sa $name "$params" $T/cells >$T/gen.log 2>&1 || { echo "FAIL: generate $name"; exit 0; }
  signoff/extract_rc.sh $T/cells/$name $name $T/ext >$T/ext.log 2>&1 || { echo "FAIL: extract $name"; exit 0; }
fi
mc() {  # mc TAG ARGS...
  local tag=$1; shift
  tclsh analysis/sa_mc.tcl -cell $name -celldir $T/cells/$name -extdir $T/ext -run $T/mc_$tag -views ext \
    -seed 1 -jobs $J -out $T/mc_$tag.tsv -measured $T/meas_$tag.tsv "$@" >$T/mc_$tag.log 2>&1 \
    || echo "FAIL: sa_mc $tag - $(tail -1 $T/mc_$tag.log)"
}
mc off -corners "tt ss ff" -temps "27 85" -vdds 1.98 -n 40
mc res -corners "tt ss ff" -temps "27 85" -vdds 1.62 -n 8 -nbis 5
mc plant -corners tt -temps 27 -vdds 1.62 -n 4 -nbis 4 -vres 0.0005
for f in off res; do [ -s $T/mc_$f.tsv ] && column -t -s$'\t' $T/mc_$f.tsv | cut -c1-150 | sed 's/^/INFO: /'; done
# every condition: all samples, none censored
awk -F'\t' -v n=40 'NR>1 { if ($5==n && $11==0) print "PASS: " $2 " " $3 " C " $4 " V: " n " samples, none censored (mean " $6 " sigma " $7 " mV, |mean|+3 sigma " $9 " mV)";
  else print "FAIL: " $2 " " $3 " C " $4 " V: n=" $5 " censored " $11 }' $T/mc_off.tsv
n=$(awk 'END{print NR-1}' $T/mc_off.tsv 2>/dev/null); [ "$n" = 6 ] && echo "PASS: 6 offset conditions (tt ss ff x 27 85 C)" || echo "FAIL: $n offset conditions of 6"
n=$(awk 'END{print NR-1}' $T/mc_res.tsv 2>/dev/null); [ "$n" = 6 ] && echo "PASS: 6 resolve conditions at 1.62 V" || echo "FAIL: $n resolve conditions of 6"
# hold the rows against the specification (only the sense-amplifier rows of the tables); the 1.62 V run gives
# the resolve rows only (its N = 8 is too small for an offset figure)
awk -F'\t' '$1 != "sa_offset_3sigma"' $T/meas_res.tsv >$T/meas_res1.tsv && mv $T/meas_res1.tsv $T/meas_res.tsv
# hold the rows against the specification (only the sense-amplifier rows of the tables)
awk -F'\t' 'NR==1 || $1 ~ /^sa_/' spec/spec.tsv >$T/spec_sa.tsv
if tclsh signoff/spec_check.tcl -spec $T/spec_sa.tsv -derived spec/derived/sa.tsv -out $T/spec_check.tsv \
     $T/meas_off.tsv $T/meas_res.tsv >$T/spec_check.log 2>&1; then
  echo "PASS: spec_check: every sense-amplifier row within its limit"
else
  echo "FAIL: spec_check: $(grep -v 'pass$' $T/spec_check.tsv | tail -n +2 | head -3 | tr '\t' ' ')"
fi
awk -F'\t' 'NR>1 { print ($8=="pass" ? "PASS: " : "FAIL: ") $1 " " $2 " " $3 " C: " $6 " " $7 " (limit " $5 ", brief " $4 ")" }' $T/spec_check.tsv
nrows=$(awk -F'\t' 'NR>1' $T/spec_check.tsv | wc -l)
[ "$nrows" -ge 30 ] && echo "PASS: $nrows rows checked (offset at 1.98 V; resolve and resolve time at 1.98 and 1.62 V; tt ss ff x 27 85 C)" || echo "FAIL: only $nrows rows checked"
# planted: 0.5 mV is not resolved by the extreme samples -> its sa_resolve row must fail its limit
tclsh signoff/spec_check.tcl -spec $T/spec_sa.tsv -derived spec/derived/sa.tsv -out $T/spec_plant.tsv \
  $T/meas_plant.tsv >$T/spec_plant.log 2>&1
pl=$(awk -F'\t' '$1=="sa_resolve" {print $6 " " $8}' $T/spec_plant.tsv)
[ "${pl##* }" = FAIL ] && echo "PASS: planted 0.5 mV resolve request fails sa_resolve (${pl% *} mV)" \
  || echo "FAIL: planted 0.5 mV resolve request not caught: '$pl'"
