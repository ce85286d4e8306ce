v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=TESTBENCH only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{templates\}/wbl_col.spice
.option method=gear
.temp CACE\{temperature\}
* loop broken at the feedback device (subckt wbl_drv_br), WBL column attached through the pass switch
Vdd vdd 0 CACE\{vdd\}
Ib vdd ib 5u
Vin vin 0 CACE[CACE\{vdd\}-0.45]
Xd vin out wbl ib 0 0 vdd 0 fb wbl_drv_br
Rb out fb 1e9
Cb fb inj 1
Vac inj 0 dc 0 ac 1
Xl wbl vdd wbl_col
.control
ac dec 40 10 10g
let t = -v(out)/v(fb)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac phu find tp at=fu
let pm = 180 + phu
echo $&pm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
