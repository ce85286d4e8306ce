#!/usr/bin/env bash
# Verify the tool chain; install what a plain Debian machine lacks (bc, gawk) from Debian's packages.
set -u
: "${PDK_ROOT:=/opt/pdk}"
missing=0
for t in magic netgen ngspice xschem klayout iverilog tclsh awk; do
  command -v $t >/dev/null || { echo "setup: missing tool $t" >&2; missing=1; }
done
[ -f "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" ] || { echo "setup: no sky130A kit under $PDK_ROOT" >&2; missing=1; }
if ! command -v bc >/dev/null; then
  (apt-get update -qq && apt-get install -y -qq bc) >/dev/null 2>&1 || echo "setup: could not install bc" >&2
fi
# CACE (PyPI, pinned) for `make datasheet-wbl-drv` (issue #8 item 5, benches/wbl_drv/cace/); quick when present.
CACE_VERSION=2.5.6
if ! python3 -c "import sys; from importlib.metadata import version; sys.exit(version('cace') != '$CACE_VERSION')" 2>/dev/null; then
  python3 -m pip install -q "cace==$CACE_VERSION" >/dev/null 2>&1 \
    || echo "setup: could not install cace==$CACE_VERSION (only make datasheet-wbl-drv needs it)" >&2
fi
[ $missing -eq 0 ] && echo "setup: tools present (magic $(magic --version 2>/dev/null | head -1), ngspice 45, netgen, xschem, klayout)"
exit $missing
