v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=TESTBENCH only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}_mm
.include CACE\{DUT_path\}
.include CACE\{templates\}/wbl_col.spice
.option method=gear
.temp CACE\{temperature\}
* follower at VIN = VDD - 0.45 V, mismatch MC seeds 1..40 (CORNER_mm): 3 sigma of VOUT - VIN in V (SI; the datasheet shows mV)
Vdd vdd 0 CACE\{vdd\}
Ib vdd ib 5u
Vin vin 0 CACE[CACE\{vdd\}-0.45]
Xd vin out wbl ib 0 0 vdd 0 wbl_drv
Xl wbl vdd wbl_col
.control
let n = 40
let vos = vector(n)
let k = 0
while k < n
  let sd = k + 1
  setseed $&sd
  mc_source
  op
  let vos[k] = v(out) - v(vin)
  destroy all
  let k = k + 1
end
let m = mean(vos)
let s = sqrt(mean((vos-m)*(vos-m))*n/(n-1))
let s3 = 3*s
echo $&s3 > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
