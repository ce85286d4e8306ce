#!/usr/bin/env bash
# Spec check at tt and extreme corners: short cell transient (tt + two worst corners, 27/85 C), the
# sizing figures, exact report header; a planted bad figure must make the check fail.
cd "$(dirname "$0")/.."
rm -f build/measured/cell_tran.tsv
# the CI form: every block's short-form figures (make spec-short); `make` writes the full build/reports/spec.tsv
make -s spec-short > build/test-logs/t53_make.log 2>&1 && echo "PASS: make spec-short passes" || echo "FAIL: make spec-short - $(grep -m1 FAIL build/test-logs/t53_make.log)"
r=build/reports/spec_short.tsv
head -1 $r | grep -qx $'parameter\tcorner\ttemp_C\tbrief_limit\tlimit\tmeasured\tunit\tpass' && echo "PASS: spec.tsv report header" || echo "FAIL: report header"
for c in tt ss ff; do grep -qP "^retention_voltage\t$c\t85\t" $r && echo "PASS: retention_voltage checked at $c 85 C" || echo "FAIL: retention_voltage not checked at $c"; done
grep -q 'not measured (Release 3)' $r && echo "PASS: later-release rows print not measured" || echo "FAIL: no not-measured rows"
grep -q "largest retention difference" build/test-logs/t53_make.log && echo "PASS: transient vs script compared: $(grep -m1 'largest retention' build/test-logs/t53_make.log)" || echo "FAIL: no transient comparison"
# planted bad figure: retention at 85 C below 20 us
bad=build/test-logs/t53_bad.tsv
printf 'parameter\tcorner\ttemp_C\tmeasured\tunit\tsource\nretention_voltage\tss\t85\t12.0\tus\tplanted\n' > $bad
tclsh signoff/spec_check.tcl -out build/test-logs/t53_bad_report.tsv build/measured/size_write.tsv build/measured/cell_tran.tsv $bad > build/test-logs/t53_bad.log 2>&1
[ $? -ne 0 ] && grep -qP '^retention_voltage\tss\t85\t.*\t12.0\tus\tFAIL' build/test-logs/t53_bad_report.tsv \
  && echo "PASS: planted bad figure (12 us at ss 85 C) fails the spec check" || echo "FAIL: planted bad figure not caught"
