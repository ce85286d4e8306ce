#!/usr/bin/env bash
# Short fixed-seed mismatch Monte Carlo on generated pairs (docs/mismatch.md): N=40, seed 1, 1x magnitudes.
# Generates and extracts the three pairs itself (build/test-mismatch); the bench reads every finger's
# position and role from the extraction. Checks the layout-induced offset sigma_sys = sigma(Vos - Vos_kit):
#   plain >= 4 x interdigitated-with-dummies   and   interdigitated-with-dummies >= 4 x common-centroid
# (measured at N=40 seed 1: ratios ~13 and ~15, see docs/mismatch.md). Planted faults must break them:
#   - no systematics (gradient 0, edge 0): plain is not worse -> the plain/ID check must fail
#   - CC cell with the roles split (A = left half, B = right half) -> the ID/CC check must fail
#   - ID cell with its dummies removed -> the plain/ID check must fail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
T=build/test-mismatch; rm -rf $T; mkdir -p $T
t0=$(date +%s)
N=40; SEED=1; RATIO=4
for s in plain id cc; do
  name=pair_mm_$s
  params=$(awk -F'\t' -v n=$name '$1==n {print $3}' signoff/cellsets/pair.tsv)
  [ -n "$params" ] || { echo "FAIL: $name not in signoff/cellsets/pair.tsv"; exit 0; }
  signoff/gen_cell.sh pair $name "$params" $T/cells >$T/gen_$s.log 2>&1 || { echo "FAIL: generate $name - $(tail -1 $T/gen_$s.log)"; exit 0; }
  r=$(signoff/check_cell.sh $T/cells/$name $name $T/work/$name)
  [ "$(echo "$r" | cut -f4)" = match ] && echo "PASS: $name extracted (LVS match)" || echo "FAIL: $name LVS - $r"
done
cells="plain $T/cells/pair_mm_plain id $T/cells/pair_mm_id cc $T/cells/pair_mm_cc"
run() { # tag cells extra-args...
  local tag=$1 c=$2; shift 2
  tclsh analysis/mismatch_mc.tcl -cells "$c" -workroot $T/work -n $N -seed $SEED -jobs "${JOBS:-2}" \
    -run $T/run_$tag -out $T/$tag.tsv "$@" >$T/$tag.log 2>&1 || echo "FAIL: mismatch_mc $tag - $(tail -1 $T/$tag.log)"
}
col() { awk -F'\t' -v l=$2 -v c=$3 '$1==l {print $c}' $T/$1.tsv; }   # file layout column (3 total, 5 sys)
ratio_ok() { awk -v a="$1" -v b="$2" -v r=$RATIO 'BEGIN{exit !(a+0 > 0 && a+0 >= r*(b+0))}'; }
check() { # name sys_big sys_small -> prints PASS/FAIL, returns 0 if the relation holds
  if ratio_ok "$2" "$3"; then echo "PASS: $1: sigma_sys $2 >= $RATIO x $3 mV"; return 0
  else echo "FAIL: $1: sigma_sys $2 not >= $RATIO x $3 mV"; return 1; fi
}

run base "$cells"
[ -f $T/base.tsv ] || exit 0
cat $T/base.tsv
for l in plain id cc; do
  n=$(col base $l 2); [ "$n" = $N ] && echo "PASS: $l: $N samples" || echo "FAIL: $l: $n samples of $N"
done
check "plain > ID+dummies" "$(col base plain 5)" "$(col base id 5)"
check "ID+dummies >= CC+dummies" "$(col base id 5)" "$(col base cc 5)"
echo "INFO: total sigma_vos plain $(col base plain 3) id $(col base id 3) cc $(col base cc 3) mV (kit $(col base plain 6) mV; total is kit-dominated at 1x, not asserted)"

# extracted finger roles/positions agree with the generator's plan (uct::pair::finger_positions)
if tclsh >$T/positions.log 2>&1 <<'EOF'
namespace eval ::uct {}
foreach f {rules util xschem mos pattern pair} { source lib/$f.tcl }
set bad 0
foreach s {plain id cc} {
    set p {}
    set f [open signoff/cellsets/pair.tsv]
    foreach line [split [read $f] \n] { set c [split $line \t]; if {[lindex $c 0] eq "pair_mm_$s"} { set p [lindex $c 2] } }
    close $f
    set want [lsort [uct::pair::finger_positions $p]]
    set ff [open build/test-mismatch/run_base/$s/fingers.tsv]; gets $ff; set got {}
    while {[gets $ff line] >= 0} { lassign [split $line \t] r x y; lappend got [list $r [format %.4f $x] [format %.4f $y]] }
    close $ff
    if {[lsort $got] ne $want} { puts "$s: extracted [lsort $got]\n   plan $want"; set bad 1 }
}
exit $bad
EOF
then echo "PASS: extracted finger roles/positions match uct::pair::finger_positions"
else echo "FAIL: extracted fingers differ from uct::pair::finger_positions ($T/positions.log)"; fi

# planted faults: each must make its check fail
run nosys "plain $T/cells/pair_mm_plain id $T/cells/pair_mm_id" -grad 0 -edge 0
if check "planted: no gradient/edge" "$(col nosys plain 5)" "$(col nosys id 5)" >/dev/null; then
  echo "FAIL: planted no-systematics run still passes plain > ID"
else echo "PASS: planted no-systematics (plain $(col nosys plain 5), id $(col nosys id 5) mV) fails plain > ID"; fi
run split "cc $T/cells/pair_mm_cc" -fault cc_split
if check "planted: CC split" "$(col base id 5)" "$(col split cc 5)" >/dev/null; then
  echo "FAIL: planted CC role split still passes ID >= CC"
else echo "PASS: planted CC role split (cc $(col split cc 5) mV vs id $(col base id 5) mV) fails ID >= CC"; fi
run nodum "id $T/cells/pair_mm_id" -fault nodummy
if check "planted: ID without dummies" "$(col base plain 5)" "$(col nodum id 5)" >/dev/null; then
  echo "FAIL: planted dummy removal still passes plain > ID"
else echo "PASS: planted dummy removal (id $(col nodum id 5) mV vs plain $(col base plain 5) mV) fails plain > ID"; fi

# wall time is not asserted (a loaded CI machine is no fault of the design): docs/benchmark.md records it
echo "info: short mismatch MC took $(( $(date +%s) - t0 )) s"
