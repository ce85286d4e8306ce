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
* follower, pass switch on: supply current with the bias branch (IBIAS 5 uA from VDD)
Vdd vdd 0 CACE\{vdd\}
Ib vdd ib 5u
Vin vin 0 CACE[CACE\{vdd\}-0.45]
Xd vin out wbl ib 0 0 vdd 0 wbl_drv
Xl wbl vdd wbl_col
.control
op
let iq = -i(vdd)
echo $&iq > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
