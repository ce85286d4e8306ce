v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=TESTBENCH only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}_mm
.include CACE\{DUT_path\}
.option method=gear
.temp CACE\{temperature\}
Vdd vdd 0 CACE\{vdd\}
Vclk clk 0 pulse(0 CACE\{vdd\} 0.1n 50p 50p 2n 20n)
Vp inp 0 CACE[CACE\{vdd\}-0.15]
Vn inn 0 CACE[CACE\{vdd\}-0.15]
Xd clk inp inn qp qm outp outm vdd 0 sa_strongarm
Cqp qp 0 5f
Cqm qm 0 5f
* offset Monte Carlo, seeds 1..40 (CORNER_mm), bisection at Vcm = VDD - 0.15 V: |mean| + 3 sigma in V (base unit: CACE scales the limit by the unit)
.control
let n = 40
let vos = vector(n)
let cens = 0
let k = 0
while k < n
  let sd = k + 1
  setseed $&sd
  mc_source
  let vcm = CACE\{vdd\} - 0.15
  let lo = -0.024
  let hi = 0.024
  let it = 0
  while it < 6
    let mid = (lo + hi) / 2
    let vpv = vcm + mid / 2
    let vnv = vcm - mid / 2
    alter Vp dc = $&vpv
    alter Vn dc = $&vnv
    tran 10p 1.6n 0 100p
    let dq = v(outp)[length(v(outp)) - 1] - v(outm)[length(v(outm)) - 1]
    if dq > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let it = it + 1
  end
  let vos[k] = (lo + hi) / 2
  * a sample whose bisection never left an end of the range has |Vos| beyond it: censored
  if lo eq -0.024
    let cens = 1
  end
  if hi eq 0.024
    let cens = 1
  end
  let k = k + 1
end
let m = mean(vos)
let s = sqrt(mean((vos - m) * (vos - m)) * n / (n - 1))
let off = abs(m) + 3 * s
* censored (a sample beyond the +/-24 mV range): written as 1 V, which fails the limit
if cens > 0
  let off = 1
end
echo $&off > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
