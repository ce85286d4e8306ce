#!/usr/bin/env tclsh
# mk_template.tcl LOAD.spice OUT.sch [-seeds {1 2}] - the CACE testbench of the WWL level shifter: an xschem
# schematic holding one code block (devices/code_shown.sym) with the deck of benches/wwl_ls/deck.tcl for one
# CACE condition (corner, temperature, vdd): models CORNER_mm, mismatch seeds 1..N (setseed k; mc_source),
# both data patterns; it writes one line "wmin wmax droop tset trst efj" (V V V s s fJ, worst over the
# runs) to CACE{simpath}/CACE{filename}_CACE{N}.data; wwl_underdrive maps both wmin and wmax to its result.
lassign $argv load out
array set O {-seeds {1 2}}
array set O [lrange $argv 2 end]
set f [open $load]; set lt [read $f]; close $f
set far WWL
regexp -line {^\* far: (\S+)} $lt - far
set farv [expr {$far eq "WWL" ? "v(wwl)" : "v(xl.[string tolower $far])"}]
set pins {}
foreach l [split $lt \n] { if {[regexp {^\.subckt wwl_load (.*)$} $l - p]} { set pins $p } }
set lnodes [lmap p $pins { switch -regexp -- $p { {^WWL$} { set p } {^VDD$} { set x VDDA } {^VSS$} { set x 0 } default { set x WB } } }]
set d ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}_mm
.include CACE{DUT_path}
.include CACE{templates}/wwl_load.spice
.option gmin=1e-15 method=gear
.temp CACE{temperature}
VVDDB VDDB 0 CACE{vdd}
VVDDA VDDA 0 CACE{vdd}
VWE01 we01 0 pwl(0 0 0.95n 0 1.05n 1 6.95n 1 7.05n 0 9.95n 0 10.05n 1 19.95n 1 20.05n 0)
BWE WE 0 V = v(VDDB)*v(we01)
BSEL SEL 0 V = v(VDDB)
VDAT dat 0 1
VPH ph 0 pwl(0 0 7.95n 0 8.05n 1)
BWB WB 0 V = v(VDDA)*(v(dat)*v(ph) + (1-v(dat))*(1-v(ph)))
XD WE SEL WWL VDDB 0 wwl_ls
XL [join $lnodes { }] wwl_load
.control
let wmin = 9999
let wmax = -9999
let dr = 0
let ts = 0
let trs = 0
let ef = 0
"
foreach s $O(-seeds) {
  append d "setseed $s\nmc_source\n"
  foreach dt {0 1} {
    append d "alter vdat dc=$dt
tran 40p 22.5n
meas tran vmin min $farv from=11.5n to=20n
meas tran vmax max $farv from=11.5n to=20n
meas tran vst find $farv at=11.5n
meas tran vend find $farv at=20n
let vth = vend + 0.015
meas tran tb when $farv=\$&vth fall=1 from=10n
meas tran tr when $farv=CACE\[CACE{vdd}-0.1\] rise=1 from=20n
meas tran en integ i(vvddb) from=9.5n to=22.5n
if vmin*1000 < wmin
  let wmin = vmin*1000
end
if vmax*1000 > wmax
  let wmax = vmax*1000
end
if abs(vend - vst)*1000 > dr
  let dr = abs(vend - vst)*1000
end
if (tb - 10e-9)*1e9 > ts
  let ts = (tb - 10e-9)*1e9
end
if (tr - 20e-9)*1e9 > trs
  let trs = (tr - 20e-9)*1e9
end
if -en*CACE{vdd}*1e15 > ef
  let ef = -en*CACE{vdd}*1e15
end
destroy all
"
  }
}
# CACE scales each spec value by its unit (-360 mV -> -0.36): results are written in SI units, except the
# energy: CACE knows no joule, so "fJ" is not scaled and the energy is written in fJ
append d "let wmin = wmin*1e-3
let wmax = wmax*1e-3
let dr = dr*1e-3
let ts = ts*1e-9
let trs = trs*1e-9
echo \$&wmin \$&wmax \$&dr \$&ts \$&trs \$&ef > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc"
set f [open $out w]
puts $f "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
# xschem property text: braces and quotes escaped with a backslash
puts $f "C {devices/code_shown.sym} 0 0 0 0 {name=TESTBENCH only_toplevel=false value=\"[string map {\" \\\" \{ \\\{ \} \\\}} $d]\"}"
close $f
