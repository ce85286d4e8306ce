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
`lib/` primitive generators (Tcl, one file per family; rules in `lib/rules.tcl`; the 2T gain cell
`lib/gc2t.tcl` and its array tiler `lib/gcarray.tcl`, see `docs/gc2t_cell.md`), `blocks/` memory blocks,
`analysis/` hand analysis, `spec/` specification table, `benches/` xschem benches and ngspice scripts,
`signoff/` DRC/LVS/extraction/layout checks, `views/` LEF/Liberty/Verilog, `docs/` datasheet and reports
(`docs/conventions.md` for contributors), `tests/` the test suite (`tests/cases/` our own inputs,
`tests/fixtures/` files from elsewhere). Generated output goes under `build/` only.

## Main targets
`make signoff` (all cells of `signoff/cellsets/*.tsv`), `make fuzz` (50 fixed-seed random legal parameter
sets per generator family; `FUZZ_SEED=`, `FUZZ_N=`), `make faults` (planted faults), `make layoutcheck`,
`make device-table` / `size-write` / `spec-check` (hand analysis, `analysis/`), `make extract` (Magic C+R extraction of the gain-cell arrays -> `build/extract/NAME/NAME_rcx.spice`),
`make cell-pitch` (drawn gain-cell pitch, rule per dimension, area ratio), `make retention` / `retention-short`
(retention Monte Carlo on the extracted column, docs/retention.md), `make pattern` / `pattern-short`, `make write-test` /
`write-test-short` (write through the real level shifter and WBL driver, docs/write_test.md), `make read-path` /
`read-path-short` (read path, docs/read_path.md; not yet part of `make`), `make rp-extract` / `rp-ext-bench`
(read-path block layouts extracted and run in the read bench, docs/read_path_layout.md), `make datasheet-read-path`
(CACE datasheets of the read-path blocks on the extracted read bench: docs/rp_precharge_datasheet.md, docs/rp_sense_datasheet.md;
`make datasheet-sa`: docs/sa_datasheet.md; not part of `make`),
`make array-read` / `array-read-corners` / `array-read-short`
(the pattern test's patterns written into the extracted gca_16x2 and read through the extracted read path, right after
the write and after the retention hold, docs/array_read.md; not part of `make`), `make mismatch`
(N=200 offset Monte Carlo), `make area-table` (6T reference vs 2T floorplan).

## Benchmark
`make test` on a clean clone restricted to 2 cores (`taskset -c 0,1`, JOBS=2): see `docs/benchmark.md`.

## Reports
- `build/reports/signoff.tsv`: cell, klayout_drc, magic_drc, lvs, area_um2
- `build/reports/faults.tsv`: fault, expected_catcher, caught
- `build/reports/spec.tsv`: parameter, corner, temp_C, brief_limit, limit, measured, unit, pass
- `build/reports/layoutcheck.tsv`: cell, check, result, detail
- `build/reports/mismatch.tsv`: layout, n, sigma_vos_mV, mean_vos_mV
- `build/reports/size_write.txt`, `build/reports/area.txt`: hand-analysis results
