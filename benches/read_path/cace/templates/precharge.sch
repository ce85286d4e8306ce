v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=TESTBENCH only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{templates\}/rp_bench.spice
* The read bench of read.sch up to the end of the precharge that follows cycle 1 (cycle 1: row 10, a stored '1',
* read for 7 ns - RWL low 0.4..7.0 ns - so every line is discharged as far as a read takes it; restore: PC/PCB,
* EQ/EQB from 7.1 ns; the precharge phase ends when PC falls at 8.7 ns = 7.2 + TPRE 1.5 ns). Two backgrounds
* (the two held states' columns: 0.8 V '0's and VDD+0.25 V '1's). Worst of the two, base units (V, s):
*  tpre    restore start (7.1 ns) to the moment from which RBL, RBL_ref and RBL_rep all stay within 50 mV of VDD
*          (the last time any of them is outside the band; 1 s written when a line is still outside at 8.7 ns:
*          censored, >1.6 ns). A line that first reaches the band and then leaves it again counts until it is back.
*  vdev    the largest |V(line) - VDD| at 8.7 ns (end of the precharge phase)
*  vover   the highest line level over VDD during the precharge (7.1 .. 8.7 ns)
*  vstart  the lowest of the three lines at 7.1 ns (what the precharge starts from)
*  res     |V(RBL) - V(RBL_ref)| at 8.7 ns (the equalizer's residual: a differential offset at the latch inputs)
*  resp    |V(RBL_rep) - V(RBL_ref)| at 8.7 ns
.control
set noaskquit
* ---- background of state '0'
alterparam vdd=CACE\{vdd\}
alterparam vsel=0.9
alterparam vbg=0.8
reset
option temp=CACE\{temperature\}
tran 5p 8.75n 0 20p
meas tran a1 find v(rbl) at=8.7n
meas tran a2 find v(rblref) at=8.7n
meas tran a3 find v(rblrep) at=8.7n
meas tran b1 find v(rbl) at=7.1n
meas tran b2 find v(rblref) at=7.1n
meas tran b3 find v(rblrep) at=7.1n
let win = (time ge 7.1e-9) * (time le 8.7e-9)
let out = (((abs(v(rbl) - CACE\{vdd\}) gt 0.05) + (abs(v(rblref) - CACE\{vdd\}) gt 0.05) + (abs(v(rblrep) - CACE\{vdd\}) gt 0.05)) gt 0) * win
let tp = maximum(out * time) - 7.1e-9
if tp lt 0
  let tp = 0
end
let oe = abs(a1 - CACE\{vdd\})
if abs(a2 - CACE\{vdd\}) gt oe
  let oe = abs(a2 - CACE\{vdd\})
end
if abs(a3 - CACE\{vdd\}) gt oe
  let oe = abs(a3 - CACE\{vdd\})
end
if oe gt 0.05
  let tp = 1
end
let hi = maximum(v(rbl) * win)
if maximum(v(rblref) * win) gt hi
  let hi = maximum(v(rblref) * win)
end
if maximum(v(rblrep) * win) gt hi
  let hi = maximum(v(rblrep) * win)
end
let ov = hi - CACE\{vdd\}
let st = b1
if b2 lt st
  let st = b2
end
if b3 lt st
  let st = b3
end
let r = abs(a1 - a2)
let rp = abs(a3 - a2)
echo background 0: tpre $&tp vdev $&oe over $&ov vstart $&st res $&r resp $&rp lines $&a1 $&a2 $&a3
set tp0 = $&tp
set oe0 = $&oe
set ov0 = $&ov
set st0 = $&st
set r0 = $&r
set rp0 = $&rp
destroy all
* ---- background of state '1'
alterparam vdd=CACE\{vdd\}
alterparam vsel=CACE\{vdd\}
alterparam vbg=CACE[CACE\{vdd\}+0.25]
reset
option temp=CACE\{temperature\}
tran 5p 8.75n 0 20p
meas tran a1 find v(rbl) at=8.7n
meas tran a2 find v(rblref) at=8.7n
meas tran a3 find v(rblrep) at=8.7n
meas tran b1 find v(rbl) at=7.1n
meas tran b2 find v(rblref) at=7.1n
meas tran b3 find v(rblrep) at=7.1n
let win = (time ge 7.1e-9) * (time le 8.7e-9)
let out = (((abs(v(rbl) - CACE\{vdd\}) gt 0.05) + (abs(v(rblref) - CACE\{vdd\}) gt 0.05) + (abs(v(rblrep) - CACE\{vdd\}) gt 0.05)) gt 0) * win
let tp = maximum(out * time) - 7.1e-9
if tp lt 0
  let tp = 0
end
let oe = abs(a1 - CACE\{vdd\})
if abs(a2 - CACE\{vdd\}) gt oe
  let oe = abs(a2 - CACE\{vdd\})
end
if abs(a3 - CACE\{vdd\}) gt oe
  let oe = abs(a3 - CACE\{vdd\})
end
if oe gt 0.05
  let tp = 1
end
let hi = maximum(v(rbl) * win)
if maximum(v(rblref) * win) gt hi
  let hi = maximum(v(rblref) * win)
end
if maximum(v(rblrep) * win) gt hi
  let hi = maximum(v(rblrep) * win)
end
let ov = hi - CACE\{vdd\}
let st = b1
if b2 lt st
  let st = b2
end
if b3 lt st
  let st = b3
end
let r = abs(a1 - a2)
let rp = abs(a3 - a2)
echo background 1: tpre $&tp vdev $&oe over $&ov vstart $&st res $&r resp $&rp lines $&a1 $&a2 $&a3
set tp1 = $&tp
set oe1 = $&oe
set ov1 = $&ov
set st1 = $&st
set r1 = $&r
set rp1 = $&rp
destroy all
* ---- worst of the two
let tpre = $tp0
if $tp1 gt tpre
  let tpre = $tp1
end
let vdev = $oe0
if $oe1 gt vdev
  let vdev = $oe1
end
let vover = $ov0
if $ov1 gt vover
  let vover = $ov1
end
let vstart = $st0
if $st1 lt vstart
  let vstart = $st1
end
let res = $r0
if $r1 gt res
  let res = $r1
end
let resp = $rp0
if $rp1 gt resp
  let resp = $rp1
end
echo $&tpre $&vdev $&vover $&vstart $&res $&resp > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
