#!/usr/bin/env bash
# analysis/size_write.tcl: hand-computed cases; the search chooses a size outside the non-physical bins
# that meets retention at every corner/temp/VDD; the planted fault (L forced to 0.15) predicts failure.
cd "$(dirname "$0")/.."
mkdir -p build/test-logs build/measured
tclsh tests/cases/size_write_hand.tcl
out=build/test-logs/t51_size.txt
tclsh analysis/size_write.tcl -measured build/test-logs/t51_meas.tsv > $out; rc=$?
L=$(sed -n 's/^chosen: L = \([0-9.]*\) um.*/\1/p' $out)
[ $rc = 0 ] && [ -n "$L" ] && echo "PASS: size_write chooses L=$L um and meets retention everywhere" || echo "FAIL: size_write search - rc $rc: $(grep RESULT $out)"
if [ -n "$L" ]; then
  awk -v L=$L 'BEGIN{exit !(L<0.35 || L>0.5)}' && echo "PASS: chosen L=$L outside the flagged 0.35..0.5 um range" || echo "FAIL: chosen L=$L inside non-physical range"
fi
[ "$(grep -c $'^[a-z][a-z]\t[0-9]*\t.*\tpass$' $out)" = 30 ] && echo "PASS: 30 corner/temp/VDD rows pass" || echo "FAIL: not all 30 rows pass"
grep -q '^availability' build/test-logs/t51_meas.tsv && echo "PASS: measured file has availability" || echo "FAIL: no availability in measured file"
f=build/test-logs/t51_fault.txt
tclsh analysis/size_write.tcl -L 0.15 -W 0.42 > $f; rc=$?
[ $rc = 2 ] && grep -q 'RESULT: FAIL' $f && echo "PASS: planted fault L=0.15 predicts retention failure ($(grep -c $'\tFAIL$' $f) rows fail)" \
  || echo "FAIL: planted fault L=0.15 - not caught (rc $rc)"
