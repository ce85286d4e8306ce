#!/usr/bin/env tclsh
# Stand-in for the gain-cell array netlists (issue #7 item 5) until the drawn arrays exist.
#   tclsh benches/pattern/standin.tcl NAME ROWS COLS OUT.spice ?-rcx?
# Writes `.subckt NAME WWL0.. RWL0.. WBL0.. RBL0.. VDD VSS` with ROWS x COLS 2T cells plus one dummy row and
# one dummy column of real cells on every edge (as the tiler draws them). Storage nodes are named
# sn_R_C (array cells) and dsn_R_C (dummies), as a schematic would name them.
#   write: sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25, D=SN G=WWL S=WBL B=VDD
#   read:  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15, D=RBL G=SN S=RWL B=VSS
# Dummy rows: own WWL tied to VDD (write device off), own RWL tied to VDD; they sit on the column's WBL/RBL.
# Dummy columns: on the row's WWL/RWL, own WBL tied to VSS, own RBL tied to VDD. Corner dummies: all tied.
# -rcx adds estimated wiring capacitance (NOT extraction; a stand-in only): 0.2 fF per SN (the hand-analysis
# wiring estimate), 0.15 fF per cell pitch on WBL/RBL/WWL/RWL to VSS, 0.05 fF SN-WBL and SN-RBL coupling.
lassign $argv name R C out flag
set rcx [expr {$flag eq "-rcx"}]
set pins {}
for {set r 0} {$r < $R} {incr r} { lappend pins WWL$r }
for {set r 0} {$r < $R} {incr r} { lappend pins RWL$r }
for {set c 0} {$c < $C} {incr c} { lappend pins WBL$c }
for {set c 0} {$c < $C} {incr c} { lappend pins RBL$c }
lappend pins VDD VSS
set f [open $out w]
puts $f "* stand-in for $name (benches/pattern/standin.tcl, [expr {$rcx ? {with estimated wiring C} : {schematic-like}}])"
puts $f ".subckt $name [join $pins]"
set n 0
for {set r -1} {$r <= $R} {incr r} {
  for {set c -1} {$c <= $C} {incr c} {
    set drow [expr {$r < 0 || $r >= $R}]
    set dcol [expr {$c < 0 || $c >= $C}]
    set tag [string map {- m} ${r}_$c]
    if {$drow || $dcol} { set sn dsn_$tag } else { set sn sn_$tag }
    set wwl [expr {$drow ? "VDD" : "WWL$r"}]
    set rwl [expr {$drow ? "VDD" : "RWL$r"}]
    set wbl [expr {$dcol ? "VSS" : "WBL$c"}]
    set rbl [expr {$dcol ? "VDD" : "RBL$c"}]
    puts $f "XMW$tag $sn $wwl $wbl VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1"
    puts $f "XMR$tag $rbl $sn $rwl VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1"
    if {$rcx} {
      puts $f "C[incr n] $sn VSS 0.2f"
      puts $f "C[incr n] $sn $wbl 0.05f"
      puts $f "C[incr n] $sn $rbl 0.05f"
      foreach net [list $wwl $rwl $wbl $rbl] {
        if {$net ni {VDD VSS}} { puts $f "C[incr n] $net VSS 0.15f" }
      }
    }
  }
}
puts $f ".ends $name"
close $f
