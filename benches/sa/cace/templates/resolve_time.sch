v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=TESTBENCH only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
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
* nominal (no mismatch): +/-50 mV at Vcm = VDD - 0.15 and VDD - 0.72 V, CLK at VDD/2 to the correct output at VDD/2, worst (s, written in base units: CACE scales the limit by the unit; 1 us = not resolved)
.control
let worst = 0
foreach pol 1 -1
  foreach cmo 0.15 0.72
    let vcm = CACE\{vdd\} - $cmo
    let vpv = vcm + $pol * 0.025
    let vnv = vcm - $pol * 0.025
    alter Vp dc = $&vpv
    alter Vn dc = $&vnv
    tran 5p 3.1n 0 50p
    let half = CACE\{vdd\} / 2
    let hiwin = (time lt 2.125e-9)
    if $pol > 0
      let tq = minimum(time + (1 - (v(qp) gt half) * hiwin) * 1)
      let wrong = maximum(v(qm))
    else
      let tq = minimum(time + (1 - (v(qm) gt half) * hiwin) * 1)
      let wrong = maximum(v(qp))
    end
    let tr = tq - 0.125e-9
    if wrong gt half
      let tr = 1e-6
    end
    if tr gt worst
      let worst = tr
    end
    destroy all
  end
end
echo $&worst > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
