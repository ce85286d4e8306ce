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
* write '1' (pull-down off at 3.0 ns, pass on at 3.1 ns) then write '0' (pass off 13.0 ns, pull-down on 13.1 ns)
Vdd vdd 0 CACE\{vdd\}
Ib vdd ib 5u
Vin vin 0 CACE[CACE\{vdd\}-0.45]
Vs0 sw0 0 pulse(CACE\{vdd\} 0 3n 0.1n 0.1n 10n 40n)
Vs1 sw1b 0 pulse(CACE\{vdd\} 0 3.1n 0.1n 0.1n 9.8n 40n)
Xd vin out wbl ib sw0 sw1b vdd 0 wbl_drv
Xl wbl vdd wbl_col
.control
tran 20p 25n
meas tran vref find v(out) at=2.9n
let e1 = abs(v(wbl) - vref)
let e0 = abs(v(wbl))
meas tran t1 when e1=0.01 cross=last from=3n to=12.5n
meas tran t0 when e0=0.01 cross=last from=13n to=22.5n
let ts = max(t1 - 3e-9, t0 - 13e-9)
echo $&ts > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
