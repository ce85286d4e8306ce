# Project conventions (for everyone adding to ucharge-tiles)

## Generators (lib/)
- One file per primitive family, namespace `::uct::FAMILY`, loaded by `lib/uct.tcl` (add the file name to
  its optional list). Each family has: `variable defaults` (documented in the file header), `check {user}`
  (validate + convert to nm; pure Tcl, no Magic calls, fails with a message naming the parameter and the
  rule via `uct::rules::cite`/`id`), `draw {p}` (paint), `schematic {p}` (netlist dict for `uct::xs::write`),
  `generate {name user outroot}` (check, draw, ports, `uct::cell_write`).
- Rule values only from `lib/rules.tcl` (`uct::rules::get NAME`); add missing rules there with their id.
- Geometry in integer nm, multiples of 5. Paint with `uct::paint LAYER x0 y0 x1 y1`, ports with
  `uct::port NAME LAYER x0 y0 x1 y1`. In procs, call Magic commands as `magic::cmd` (a `::cmd` call fails
  inside namespaces in this Magic build).
- `uct::cell_write` writes NAME.mag/.sym/.sch/.meta via a temp dir: nothing half-written on error.
  `.meta` is a Tcl dict: `family`, `params`, and for layout checks an `intent` dict (see layoutcheck).
- Child cells: a composite generator may generate sub-cells first (each written with cell_write into the
  same outroot) and place them with `getcell`; LVS flattens nothing of our own into black boxes.

## Sign-off
- `signoff/cellsets/FAMILY.tsv` (name, family, params dict) lists the cells `make` signs off; one file
  per family, so several people can add rows without conflicts.
- `signoff/gen_cell.sh FAMILY NAME PARAMS OUTROOT` generates one cell; `signoff/check_cell.sh DIR NAME WORK`
  prints `cell klayout_drc magic_drc lvs area_um2`.
- Magic sky130 facts learned: a lone cell needs its own taps (LU.2 / nwell tap rules in drc(full));
  metal1 pads need >= 0.083 um^2; tap contacts need 0.12 um tap enclosure along the row (licon.7);
  poly licon to p+ tap 0.235 um.

## Make and tests
- Root `Makefile` includes `mk/*.mk`; each fragment owns its targets and appends report targets to
  `ALL_EXTRA`. Build output only under `build/`.
- `make test` runs `tests/run.sh`, which runs every `tests/t_NN_*.sh`; a test prints `PASS: what` or
  `FAIL: what - why` lines. Keep all of `make test` under 15 minutes on 2 cores (ngspice in short form,
  fixed seeds). `$JOBS` holds the parallelism to use.
- Every folder ngspice runs in gets its `.spiceinit` from `benches/spiceinit.tcl` (`tclsh benches/spiceinit.tcl DIR`
  from a shell, `spiceinit DIR ?PDK_ROOT?` after sourcing it from Tcl), never a plain copy of the kit's spinit: it
  adds `set num_threads=1`. This ngspice otherwise starts a second OpenMP thread per process (OMP_NUM_THREADS
  does not stop it), and with one process per core the spinning threads slowed benches 10-80x
  (docs/benchmark.md, session 7). ngspice reads `.spiceinit` from its working directory: run it from that folder.

## Fuzz and illegal inputs
- Each family provides `proc fuzz_params {}` returning one random *legal* parameter dict using Tcl's
  `rand()` (the caller seeds with `srand`). `make fuzz` (50 per family) and the short form in `make test`
  generate and sign off such cells from a fixed seed.
- `tests/cases/illegal/FAMILY.tsv` (columns: params, expect): each row must be rejected by
  `uct::FAMILY::check` with an error containing `expect` (e.g. the rule id), and leave no file behind.

## Layout intent metadata (read by signoff/layoutcheck.tcl)
`.meta` may hold `intent` (a dict): `ringed 1` (guard ring must be present, closed, contacted),
`dummies row_ends|all_sides` (every row of the matched structure starts/ends with a dummy; all_sides also
top/bottom dummy rows), `pattern CC|ID|plain`, `array {rows R cols C dummy_edges 1}`. Pairs and mirrors
also record `rows` (the pattern, first row = top row as drawn), `nets` (letter -> terminal nets) and
`unit` (finger W/L) for reports; the check itself still derives devices, nets and positions from the
extracted layout. The check reads the
layout (extracted devices and their positions, ring geometry), never the generator's parameters.
