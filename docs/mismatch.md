# Mismatch Monte Carlo on generated pairs (issue #4, step 6)

Proof item from the brief: "a mismatch Monte Carlo on a generated pair shows dummies and common centroid
lowering sigma(Vos) against a plain pair". This file explains what the bench does, what it assumes and where
each assumption comes from, and what it measured.

## Devices and layouts

There are three cells from `uct::pair`, listed in `signoff/cellsets/pair.tsv` and signed off by `make`
(DRC 0/0, LVS match). All three use the same unit finger: nfet_01v8, W = 1 um, L = 0.5 um, 4 fingers for each
device. Each finger is its own diffusion island (SA = SB = 0.29 um), and the finger pitch is 1.35 um.

| cell | pattern (top row first) | dummies |
|---|---|---|
| pair_mm_plain | `AAAA BBBB` | none |
| pair_mm_id    | `D ABABABAB D` | row ends |
| pair_mm_cc    | `DDDDDD / DABBAD / DBAABD / DDDDDD` | all sides |

## Bench

- **Schematic.** `benches/mismatch/offset_bench.sch` uses the symbol `dut_pair.sym`. Both halves are
  diode-connected (D = G) and each is fed `IBIAS` = 4 x 10 uA. S and B are at ground.
  **Vos = V(GA) - V(GB)**: the difference in gate-source voltage at equal drain current. This is the input
  offset of the pair used as a differential pair with an ideal matched load. The bias is 10 uA per finger,
  with Vgs of about 0.84 V at tt.
- **Control script.** `benches/mismatch/offset_mc.ctl` runs one ngspice session per layout. For each sample
  k it does `setseed 1+k` and `mc_source`, runs an op point with no layout shifts (giving `vkit`), then
  alters the finger shifts and runs a second op point (giving `vtot`).
- **Driver.** `analysis/mismatch_mc.tcl` reads everything from the *extracted* layout:
  - Finger position and role come from the `device` records in `NAME.ext`. The record's point is the
    lower-left corner of the channel, so the finger centre is that point plus (L/2, W/2). The .ext unit
    is fixed by comparing with the `l=` value in `NAME_lay.spice`.
  - The role comes from the gate net: GA means A, GB means B, a gate on S means dummy. The drain net is
    checked against the role.
  - SA comes from the extracted `ad/w`.
  - The driver writes `dut_pair` with one kit device per finger. Dummies are real devices with G = D = S.
    Each active finger sits behind a 0 V gate source, and that source carries the finger's shift.
  - The test checks the extracted positions and roles against `uct::pair::finger_positions`, and they
    agree exactly.
- **Kit mismatch.** Corner `tt_mm`. Each finger is its own instance, so each finger gets its own AGAUSS
  draw. Instances are written in the order A, B, dummies in every layout. The k-th A finger therefore gets
  the same kit draw in all three layouts (common random numbers). I checked that appending dummies leaves
  the earlier draws unchanged. Each layout's statistics are unaffected; only the layout-to-layout
  comparison becomes less noisy.
- **Reported sigmas.** `sigma_vos` is the sample standard deviation (n-1) of vtot. `sigma_sys` is the
  standard deviation of vtot - vkit, which is the part of the offset caused by the layout. `sigma_kit` is
  the standard deviation of vkit.

## Assumptions and sources

### (a) Random mismatch

The random mismatch is the kit's own model: tt_mm, `sw_mm_vth0 * AGAUSS / sqrt(l*w*mult)` for each
instance. It depends only on W, L and mult, not on position (toolnotes).

- Measured: sigma_kit = 5.0 mV for this pair, 2 um^2 per device. That corresponds to about 7 mV·um per
  device-pair difference.

### (b) Linear gradient

The model is dVth(x, y) = gx (x - xc) + gy (y - yc), with gx and gy drawn from N(0, G) for each sample.
That gives a random direction and a Rayleigh-distributed magnitude. **1x: G = 0.1 mV/um per axis** (mean
|g| of about 0.125 mV/um).

- The kit gives no figure for this: it has no position-dependent terms.
- Literature on wafer-scale process gradients (Pelgrom, Duinmaijer, Welbers, "Matching properties of MOS
  transistors", IEEE JSSC 24(5), 1989: the distance term S_VT) puts them at a few uV/um. That is 20 to 100
  times smaller than the 1x value.
- Thermal gradients near a hot spot are the usual larger source (Hastings, *The Art of Analog Layout*,
  2nd ed., ch. 7). Measured with the kit at this bias, dVgs/dT = -0.25 mV/K (Vgs falls from 0.8349 to
  0.8323 V between 27 and 37 C). So even 0.1 K/um, which is about 35 um from a 0.1 W source, gives only
  0.025 mV/um.
- **The 1x value is therefore a deliberately pessimistic envelope, not a typical sky130 figure.** It was
  chosen so that the gradient term is visible at all. At realistic gradients the gradient term is
  negligible for a pair this small.

### (c) Edge (LOD / neighbour) shift

A finger side is *exposed* if no other device (finger or dummy) lies within the window on that side:

- x sides (along L): within the kit's `saref` for the bin, which is 2.75 um.
- y sides (along W): within 5 um (assumed).

Each exposed side shifts Vth by E·u, with u drawn from U(0, 1) for each sample:

- u reflects that the neighbour beyond an undummied edge is whatever the placer puts there. It can be
  anything from diffusion at minimum spacing (u = 0, as if nested) to open field oxide (u = 1).
- x sides draw u separately for each finger side, because each exposed side is a different place.
- y sides draw u once for each row side, because one structure lies above or below a whole row. A y-edge
  therefore shifts A and B of that row equally and cancels.

**Do the sky130 models use sa/sb/sd? Yes.** `sky130_fd_pr__nfet_01v8` passes `sa sb sd` (default 0) to
BSIM4 bins that carry the stress/LOD model:

- For the L 0.5-1 um, W 1-3 um bin: `saref 2.75e-6 sbref 2.74e-6 ku0 -2.7e-8 kvth0 9.8e-9 kvsat 0.2 wlod 0 lodk2 1 lodeta0 1 stk2 0 steta0 0`.
- sa = 0 disables the model, and Vgs with sa = sb = 3 um equals Vgs with sa = 0 to 0.4 mV. So the kit's
  nominal device is the SA ~ saref device.
- Magic's ext2spice writes no sa/sb, so extracted netlists simulate without LOD.
- The models have no well-proximity parameters (no web/wec/kvth0we/scref).

**E_x is calibrated from the kit's own LOD model** (`build/mismatch/run_*/calibration.txt`). The calibration
uses one finger at 10 uA, corner tt. For the neighbour side, the island beyond minimum STI is read as
continued diffusion, SA_nest = SA + pitch = 1.64 um.

| sa / sb (um) | Vgs (V) |
|---|---|
| 1.64 / 1.64 (nested both sides) | 0.83797 |
| 0.29 / 1.64 (one side exposed) | 0.84856 |
| 0.29 / 0.29 (isolated island) | 0.85917 |
| 0 (model off = kit nominal) | 0.83485 |

- **E_x = 10.6 mV per exposed x side.** This is a Vgs shift at equal current, so it includes the mobility
  (ku0) part of LOD.
- **E_y = 0.5 E_x = 5.3 mV.** This is my assumption: the kit has no width-direction term (wlod = 0).
- The shifts are applied as gate-voltage shifts. They are small, so Vgs-equivalent is adequate.

Side effect worth knowing: every one of our single-finger islands (SA = 0.29 um) needs about 24 mV more Vgs (at equal current) than the
kit's nominal device. This is real LOD, and the extracted netlist does not show it. It is common to A and B,
so it does not affect Vos, but it does affect absolute Vth and current.

## Results (make: N = 200, seed 1, 1x)

`build/reports/mismatch.tsv`

| layout | n | sigma_vos (mV) | mean_vos (mV) | sigma_sys (mV) | sigma_kit (mV) |
|---|---|---|---|---|---|
| plain | 200 | 5.231 | -0.178 | 1.338 | 5.012 |
| interdigitated + dummies | 200 | 5.016 | -0.167 | 0.136 | 5.012 |
| common centroid + dummies | 200 | 5.011 | -0.166 | 0.006 | 5.012 |

- **The layout-induced offset behaves as intended: plain >> ID >> CC**, with ratios of 9.8 and 21.
- The plain pair's 1.34 mV splits into two parts:
  - Gradient: 0.54 mV, from the 5.4 um centroid separation.
  - Undummied edges: 1.02 mV.
- ID keeps only the gradient term of its 1.35 um centroid separation (0.136 mV).
- CC cancels the linear gradient. Its 0.006 mV residual comes from the gradient weighted by the
  finger-to-finger gm mismatch; it scales linearly with G.
- **The total sigma(Vos) is dominated by the kit's random mismatch (5.0 mV).** At 1x, plain is 4 % worse
  than CC (5.23 vs 5.01 mV). The total is ordered plain > ID >= CC at N = 200, but ID vs CC differs by
  0.004 mV, which is not resolvable. For a pair this small, **dummies and common centroid do not noticeably
  lower the total sigma unless the systematic terms are large.** The way to lower the total is device area:
  sigma_kit goes as 1/sqrt(WL).

### Sensitivity (N = 200, `build/reports/mismatch_sensitivity.tsv`)

| gradient x / edge x | plain sigma_vos / sys | ID sigma_vos / sys | CC sigma_vos / sys (mV) |
|---|---|---|---|
| 0.5 / 0.5 | 5.079 / 0.674 | 5.013 / 0.068 | 5.011 / 0.003 |
| 1 / 1     | 5.231 / 1.338 | 5.016 / 0.136 | 5.011 / 0.006 |
| 2 / 2     | 5.741 / 2.637 | 5.023 / 0.273 | 5.011 / 0.013 |
| 1 / 0 (gradient only) | 5.049 / 0.538 | 5.015 / 0.136 | 5.011 / 0.006 |
| 0 / 1 (edge only)     | 5.150 / 1.019 | 5.012 / 0.000 | 5.012 / 0.000 |

sigma_sys scales linearly with both magnitudes, so the ratios between layouts do not depend on them.
sigma_vos adds to the kit part in quadrature: at 2x, plain is 15 % worse than CC.

## Test (make test: tests/t_60_mismatch.sh, N = 40, seed 1)

The test generates and extracts the three cells itself and runs the driver. It asserts on sigma_sys, not on
the total. At this N the total differs between layouts by less than its sampling noise; at N = 40, seed 1, it
even came out plain 5.05 < ID 5.08 < CC 5.10. The test prints the total as INFO.

- **Checks.** sigma_sys(plain) >= 4 x sigma_sys(ID), and sigma_sys(ID) >= 4 x sigma_sys(CC).
- **Margin.** Measured at N = 40: plain 1.271, ID 0.0995, CC 0.0068 mV. That gives ratios of 12.8 and
  14.6 against the required 4.
- **Planted faults**, each of which must make its check fail:
  - *No systematics* (gradient 0, edge 0: plain is not worse). plain = ID = 0, so the plain > ID check
    fails.
  - *CC with roles split* (A = left half, B = right half, same geometry). CC gives 0.199 mV against ID
    0.0995, so the ID >= CC check fails.
    - Swapping A and B in ABBA/BAAB would not be a fault: the pattern is symmetric and sigma_sys is
      unchanged. That is why the split is used instead.
  - *ID with its dummies removed*. ID gives 1.092 mV against plain 1.271, so the plain > ID check fails.
- **Runtime.** The test also checks the extracted finger positions and roles against
  `uct::pair::finger_positions`. The whole test took 71 s on 2 cores (limit 120 s). Each ngspice run costs
  about 4 s to load the models plus about 0.1 s per sample (mc_source plus two op points); the other runs
  each add the calibration run and xschem netlisting, about 6 s.
