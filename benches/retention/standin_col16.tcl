#!/usr/bin/env tclsh
# standin_col16.tcl - stand-in for the gca_col16 netlist until the layout's schematic/extracted netlists
# exist: 16 active rows x 1 column of 2T gain cells plus a dummy row top and bottom and a dummy column on
# each side (18 x 3 cells), devices as the kit's subckt instances, 0.2 fF wiring estimate on every
# storage node (the hand analysis' Cwire). Dummy cells: WWL = RWL = VDD (off), dummy WBL/RBL tied to VDD;
# dummy-column cells share the active rows' WWL/RWL as drawn in a tiled array.
# usage: tclsh benches/retention/standin_col16.tcl OUT.spice [-wl 0.25] [-ww 0.42] [-rl 0.15] [-rw 0.42]
set out [lindex $argv 0]
array set P {-wl 0.25 -ww 0.42 -rl 0.15 -rw 0.42}
array set P [lrange $argv 1 end]
set pins {}
for {set i 0} {$i < 16} {incr i} { lappend pins WWL$i }
for {set i 0} {$i < 16} {incr i} { lappend pins RWL$i }
lappend pins WBL0 RBL0 VDD VSS
set o [open $out.tmp w]
puts $o "* gca_col16 stand-in written by benches/retention/standin_col16.tcl (not the layout)"
puts $o ".subckt gca_col16 [join $pins]"
set n 0
for {set r -1} {$r <= 16} {incr r} {
  foreach c {-1 0 1} {
    set act [expr {$r >= 0 && $r < 16}]
    set wwl [expr {$act ? "WWL$r" : "VDD"}]; set rwl [expr {$act ? "RWL$r" : "VDD"}]
    set wbl [expr {$c == 0 && $act ? "WBL0" : "VDD"}]; set rbl [expr {$c == 0 && $act ? "RBL0" : "VDD"}]
    set sn sn_r[expr {$r+1}]_c[expr {$c+1}]
    puts $o "XW$n $sn $wwl $wbl VDD sky130_fd_pr__pfet_01v8_hvt L=$P(-wl) W=$P(-ww) nf=1 mult=1 m=1"
    puts $o "XR$n $rbl $sn $rwl VSS sky130_fd_pr__nfet_01v8_lvt L=$P(-rl) W=$P(-rw) nf=1 mult=1 m=1"
    puts $o "CW$n $sn VSS 0.2f"
    incr n
  }
}
puts $o ".ends gca_col16"
close $o; file rename -force $out.tmp $out
