#!/usr/bin/env bash
# Illegal parameter sets (tests/cases/illegal/*.tsv) are rejected with a clear message naming the value and
# the rule, and leave no cell behind; bad inputs to the sign-off scripts fail cleanly too.
cd "$(dirname "$0")/.."
out=$(mktemp -d)
UCT_OUTROOT=$out magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
  signoff/illegal_check.tcl 2>&1 | grep -E '^(PASS|FAIL):'
# the shell entry point: non-zero exit, message on stderr, no directory
if signoff/gen_cell.sh mos badcli 'model nfet_01v8 w 0.1' "$out" 2>"$out.err"; then
  echo "FAIL: gen_cell.sh accepted w=0.1"
elif grep -q "model.wmin" "$out.err" && [ ! -e "$out/badcli" ]; then echo "PASS: gen_cell.sh rejects w=0.1 cleanly"
else echo "FAIL: gen_cell.sh message/cleanup: $(cat $out.err)"; fi
if signoff/check_cell.sh "$out/nonexistent" x "$out/w" 2>"$out.err"; then echo "FAIL: check_cell.sh on missing dir"
else grep -q "no cell directory" "$out.err" && echo "PASS: check_cell.sh names the missing directory" || echo "FAIL: check_cell.sh message: $(cat $out.err)"; fi
rm -rf "$out" "$out.err"
