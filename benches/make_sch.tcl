#!/usr/bin/env tclsh
# Writes the device-characterisation bench schematics (xschem 3.4 format) under benches/.
# The .sch files are committed; run this only to change a bench's topology:  tclsh benches/make_sch.tcl
# Each bench: kit devices (sky130_fd_pr symbols), ideal sources as stimuli (benches only), and a code block
# carrying the model line (CORNER is replaced per run by mk/analysis.mk) and the simulator options.
set dir [file dirname [file normalize [info script]]]

# pin offsets of the symbols used (from the symbol files)
array set pins {
  pmos {D {20 30} G {-20 0} S {20 -30} B {20 0}}
  nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
  vsrc {p {0 -30} m {0 30}}
}
proc hdr {} { return "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n" }
proc labels {kind x y conn} {
  global pins; set s ""; set i 0
  foreach {pin net} $conn {
    lassign [dict get $pins($kind) $pin] dx dy
    append s "C {lab_pin.sym} [expr {$x+$dx}] [expr {$y+$dy}] 0 0 {name=l[incr ::labn] sig_type=std_logic lab=$net}\n"
  }
  return $s
}
set ::labn 0
proc fet {kind model name x y W L conn} {
  set s "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name\nL=$L\nW=$W\nnf=1\nmult=1\nmodel=$model\nspiceprefix=X\n}\n"
  append s [labels [expr {$kind eq "p" ? "pmos" : "nmos"}] $x $y $conn]
}
proc vsrc {name x y value p m} {
  set s "C {vsource.sym} $x $y 0 0 {name=$name value=\"$value\" savecurrent=false}\n"
  append s [labels vsrc $x $y [list p $p m $m]]
}
proc code {x y value} {
  return "C {code_shown.sym} $x $y 0 0 {name=MODELS only_toplevel=false value=\"$value\"}\n"
}
set models {.lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-18 chgtol=1e-20
.temp 27}

# --- bench_wdev: write device pfet_01v8_hvt W=0.42 at 13 lengths, SN terminal of each through a 0 V sense
# source from the common node snx; gate wwl, other terminal wbl, body nw (= VDD).
set Ls {0.15 0.18 0.19 0.2 0.25 0.35 0.45 0.5 0.75 1 1.5 2 4}
set s [hdr]; set x 0; set k 0
foreach L $Ls {
  incr k
  append s [fet p pfet_01v8_hvt M$k $x 0 0.42 $L [list D sn$k G wwl S wbl B nw]]
  append s [vsrc VM$k [expr {$x+20}] 160 0 snx sn$k]
  incr x 200
}
append s [vsrc VSNX 0 400 "dc 0 ac 1" snx 0]
append s [vsrc VWWL 200 400 "dc 1.8 pulse(-0.3 1.8 1n 200p 200p 10n 20n)" wwl 0]
append s [vsrc VWBL 400 400 "dc 0" wbl 0]
append s [vsrc VNW 600 400 "dc 1.8" nw 0]
append s [code 0 600 $models]
set f [open $dir/bench_wdev.sch w]; puts -nonewline $f $s; close $f

# --- bench_rdev: read device nfet_01v8_lvt W=0.42 L=0.15; gate = storage node sn, drain rbl, source rwl.
set s [hdr]
append s [fet n nfet_01v8_lvt M1 0 0 0.42 0.15 [list D rbl G sn S rwl B 0]]
append s [vsrc VSN -200 200 "dc 0 ac 1" sn 0]
append s [vsrc VRBL 0 200 "dc 1.8" rbl 0]
append s [vsrc VRWL 200 200 "dc 1.8" rwl 0]
append s [code 0 400 $models]
set f [open $dir/bench_rdev.sch w]; puts -nonewline $f $s; close $f

# --- bench_cell: two gain cells with the chosen write device (L=0.19 W=0.42, analysis/size_write.tcl);
# cell A is written '1' and then holds with WBL = 0, cell B is written '1' then '0' and holds with WBL = VDD
# (the worst-case write disturb of the hand analysis). RWL = RBL = VDD (hold). Cw: wiring estimate 0.2 fF.
set s [hdr]
foreach {c x} {a 0 b 400} {
  append s [fet p pfet_01v8_hvt MW$c $x 0 0.42 0.19 [list D sn$c G wwl S wbl$c B vdd]]
  append s [fet n nfet_01v8_lvt MR$c [expr {$x+200}] 0 0.42 0.15 [list D vdd G sn$c S vdd B 0]]
  append s "C {capa.sym} [expr {$x+100}] 200 0 0 {name=CW$c m=1 value=0.2f footprint=1206 device=\"ceramic capacitor\"}\n"
  append s [labels vsrc [expr {$x+100}] 200 [list p sn$c m 0]]
}
append s [vsrc VDD 0 400 "dc 1.8" vdd 0]
append s [vsrc VWWL 200 400 "pwl(0 1.8 0.8n 1.8 1n -0.3 10.6n -0.3 10.8n 1.8 20.8n 1.8 21n -0.3 30.6n -0.3 30.8n 1.8)" wwl 0]
append s [vsrc VWBLA 400 400 "pwl(0 1.8 31n 1.8 31.2n 0)" wbla 0]
append s [vsrc VWBLB 600 400 "pwl(0 1.8 11n 1.8 11.2n 0 31n 0 31.2n 1.8)" wblb 0]
append s [code 0 600 $models]
set f [open $dir/bench_cell.sch w]; puts -nonewline $f $s; close $f
