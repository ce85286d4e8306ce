# ucharge-tiles

A gain-cell eDRAM scratchpad for SKY130 built from a Tcl library of Magic layout primitives
(MOS, MIM caps, guard rings, matched pairs, mirrors, arrays), each with an xschem symbol and schematic,
signed off with KLayout's `sky130A_mr.drc`, Magic `drc(full)` and netgen LVS.

## Set up and run (two commands)

    make          # generate every cell, sign it off, plant faults, write build/reports/*.tsv
    make test     # the CI test suite; ends with "N passed, N failed"

`make setup` (run by CI first) checks the tools and installs anything missing from Debian's packages.
Use `make -j$(nproc)`: cells are signed off independently.

## Tools used
Magic 8.3.629, netgen 1.5.321, ngspice 45, xschem 3.4.7, KLayout 0.30.8, Icarus Verilog 13, the sky130A
kit under `$PDK_ROOT` (default `/opt/pdk`). Every package named in the brief is served here; none is replaced.

## Layout
`lib/` primitive generators (Tcl, one file per family; rules in `lib/rules.tcl`), `blocks/` memory blocks,
`analysis/` hand analysis, `spec/` specification table, `benches/` xschem benches and ngspice scripts,
`signoff/` DRC/LVS/extraction/layout checks, `views/` LEF/Liberty/Verilog, `docs/` datasheet and reports
(`docs/conventions.md` for contributors), `tests/` the test suite (`tests/cases/` our own inputs,
`tests/fixtures/` files from elsewhere). Generated output goes under `build/` only.

## Reports
- `build/reports/signoff.tsv`: cell, klayout_drc, magic_drc, lvs, area_um2
- `build/reports/faults.tsv`: fault, expected_catcher, caught
- `build/reports/spec.tsv`: parameter, corner, temp_C, brief_limit, limit, measured, unit, pass
