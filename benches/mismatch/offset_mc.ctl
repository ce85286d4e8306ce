* ngspice control for offset_bench (mismatch Monte Carlo, one layout per run, corner tt_mm).
* Filled in by analysis/mismatch_mc.tcl: the sample count, the first seed, the per-finger shift vectors
* shN (one value per sample, volts), the alters that zero every finger's gate source and the alters that
* set each to its value of sample k.
* Per sample k: setseed (first seed + k), mc_source (new kit mismatch draw for every finger instance), op with no
* layout shifts -> vkit; op with the finger shifts (gradient + edge) -> vtot. Vos = V(GA) - V(GB).
.control
set noaskquit
let n = NSAMP
let vkit = vector(n)
let vtot = vector(n)
@VECTORS@
let k = 0
while k < n
  let sd0 = k + SEED0
  setseed $&sd0
  mc_source
@ZERO@
  op
  let vkit[k] = v(ga) - v(gb)
  destroy all
@SAMPLE@
  op
  let vtot[k] = v(ga) - v(gb)
  destroy all
  let a = vkit[k]
  let b = vtot[k]
  echo SAMPLE $&k $&a $&b
  let k = k + 1
end
quit
.endc
