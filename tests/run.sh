#!/usr/bin/env bash
# Test runner for `make test`. Runs every tests/t_*.sh in name order. Each test script prints lines
# "PASS: what" or "FAIL: what - why"; a script that exits non-zero without printing a FAIL counts as one
# failure. Ends with the line "N passed, N failed" and exits non-zero if anything failed.
set -u
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export JOBS=${JOBS:-$(nproc)}
pass=0; fail=0
mkdir -p build/test-logs
t_start=$(date +%s)
for t in tests/t_*.sh; do
  [ -n "${TESTS:-}" ] && [[ "$t" != *${TESTS}* ]] && continue
  log=build/test-logs/$(basename "$t" .sh).log
  s=$(date +%s)
  bash "$t" >"$log" 2>&1; rc=$?
  p=$(grep -c '^PASS:' "$log"); f=$(grep -c '^FAIL:' "$log")
  if [ $rc -ne 0 ] && [ "$f" -eq 0 ]; then f=1; echo "FAIL: $t exited $rc" >>"$log"; fi
  pass=$((pass+p)); fail=$((fail+f))
  printf '%-32s %3d passed %3d failed  %4d s\n' "$(basename "$t")" "$p" "$f" $(( $(date +%s) - s ))
  grep '^FAIL:' "$log" | head -20 | sed 's/^/    /'
done
echo "make test wall time: $(( $(date +%s) - t_start )) s"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
