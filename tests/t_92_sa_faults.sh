#!/usr/bin/env bash
# Latch sense amplifier planted faults (signoff/faults_sa.sh; docs/sa.md): the control must be clean and every
# fault caught by its expected catcher:
#   sa_pair_halved    one sense-pair device at half W       -> sa_offset_3sigma exceeds its limit (< 30 mV)
#   sa_ring_removed   the guard ring erased                 -> layout check (ring_*)
#   sa_dummy_removed  the top row's left dummy erased       -> layout check (dummies_row_ends)
#   sa_finger_removed one INP finger erased                 -> layout check (centroid)
# The rows come from `make faults` (build/reports/faults.tsv, run by t_18 before this test) when that report is
# newer than the sources; otherwise faults_sa.sh runs here.
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
T=build/test-sa; mkdir -p $T
r=build/reports/faults.tsv
fresh=1
for s in signoff/faults_sa.sh blocks/sa.tcl analysis/sa_mc.tcl analysis/sa_netlist.tcl benches/sa/sa_mc.ctl signoff/cellsets/sa.tsv; do
  [ -f $r ] && [ $r -nt $s ] || fresh=0
done
if [ $fresh = 1 ] && grep -q '^sa_control_clean	' $r; then
  grep '^sa_' $r >$T/faults.tsv; echo "INFO: rows from $r"
else
  signoff/faults_sa.sh $T/faults >$T/faults.tsv 2>$T/faults.err; echo "INFO: rows from signoff/faults_sa.sh"
fi
cat $T/faults.tsv | sed 's/^/INFO: /'
for f in sa_control_clean:none sa_pair_halved:sa_offset_3sigma sa_ring_removed:layoutcheck \
         sa_dummy_removed:layoutcheck sa_finger_removed:layoutcheck; do
  n=${f%%:*}; c=${f#*:}
  line=$(awk -F'\t' -v n=$n '$1==n' $T/faults.tsv)
  if [ -z "$line" ]; then echo "FAIL: $n: no row"; continue; fi
  if [ "$(cut -f2 <<<"$line")" != "$c" ]; then echo "FAIL: $n: catcher $(cut -f2 <<<"$line"), expected $c"; continue; fi
  if [ "$(cut -f3 <<<"$line")" = yes ]; then
    [ $n = sa_control_clean ] && echo "PASS: control clean ($(cut -f4 <<<"$line"))" || echo "PASS: $n caught by $c ($(cut -f4 <<<"$line"))"
  else echo "FAIL: $n not caught by $c ($(cut -f4 <<<"$line"))"; fi
done
