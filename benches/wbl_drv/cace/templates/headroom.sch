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
* follower DC sweep; top of the usable range = first VIN above VDD/2 with |VOUT-VIN| > 10 mV
Vdd vdd 0 CACE\{vdd\}
Ib vdd ib 5u
Vin vin 0 1
Xd vin out wbl ib 0 0 vdd 0 wbl_drv
Cw wbl 0 1f
.control
dc vin 0 CACE\{vdd\} 0.01
let e = abs(v(out)-v(vin))
meas dc top when e=0.01 rise=1 from=CACE[CACE\{vdd\}/2]
let hr = CACE\{vdd\} - top
echo $&hr > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
