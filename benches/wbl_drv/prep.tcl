#!/usr/bin/env tclsh
# prep.tcl - the WBL driver netlist (xschem schematic or Magic C+R extraction) made ready for the benches:
#   .subckt wbl_drv     as given (pins VIN VOUT WBL IBIAS SW0 SW1B VDD VSS, any order in the source)
#   .subckt wbl_drv_br  the same with the loop broken at the feedback device: every nfet_01v8_lvt whose gate
#                       is on the VOUT net (M1, the diode-side input device; VOUT.nK/VOUT.tK count as VOUT)
#                       has its gate moved to a new pin FB. The wiring R/C of VOUT stays on VOUT.
# Fault option -fault no_cc: every sky130_fd_pr__cap_mim_m3_1 is dropped (planted fault: Miller capacitor
# removed; its parasitic wiring stays).
# usage: tclsh prep.tcl IN.spice OUT.spice [-fault none|no_cc]
lassign $argv in out
array set O {-fault none}
array set O [lrange $argv 2 end]
set f [open $in]; set txt [read $f]; close $f
set ls {}
foreach l [split $txt \n] {
  set l [string trimright $l "\r"]
  if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
  regsub {\s\$.*$} $l "" l
  if {[regexp {^\s*\+(.*)$} $l - rest] && [llength $ls]} { lset ls end "[lindex $ls end] $rest"; continue }
  lappend ls [string trim $l]
}
set hdr ""; set body {}; set in_sub 0
foreach l $ls {
  set t [regexp -all -inline {\S+} $l]
  set k [string tolower [lindex $t 0]]
  if {$k eq ".subckt" && [lindex $t 1] eq "wbl_drv"} { set hdr $t; set in_sub 1; continue }
  if {$k eq ".ends"} { set in_sub 0; continue }
  if {$in_sub} { lappend body $t }
}
if {$hdr eq ""} { puts stderr "prep: no .subckt wbl_drv in $in"; exit 1 }
set pins [lrange $hdr 2 end]
foreach p {VIN VOUT WBL IBIAS SW0 SW1B VDD VSS} {
  if {$p ni $pins} { puts stderr "prep: pin $p missing from the .subckt line of $in"; exit 1 }
}
proc base {n} { if {[regexp {^(.+)\.[nt][0-9]+$} $n - b]} { return $b }; return $n }
set plain {}; set br {}; set nbreak 0; set ncap 0
foreach t $body {
  set name [lindex $t 0]
  if {[string match -nocase x* $name] && [lsearch -glob $t *cap_mim_m3_1] >= 0} {
    incr ncap
    if {$O(-fault) eq "no_cc"} continue
  }
  lappend plain [join $t " "]
  if {[string match -nocase x* $name] && [lsearch -exact $t sky130_fd_pr__nfet_01v8_lvt] == 5 && [base [lindex $t 2]] eq "VOUT"} {
    lset t 2 FB; incr nbreak
  }
  lappend br [join $t " "]
}
if {!$nbreak} { puts stderr "prep: no feedback device (nfet_01v8_lvt with gate on VOUT) in $in"; exit 1 }
if {!$ncap} { puts stderr "prep: no Miller capacitor (cap_mim_m3_1) in $in"; exit 1 }
set o [open $out.tmp w]
puts $o "* WBL driver for the benches, from [file tail $in] by benches/wbl_drv/prep.tcl (fault: $O(-fault))"
puts $o ".subckt wbl_drv [join $pins { }]"
foreach l $plain { puts $o $l }
puts $o ".ends wbl_drv"
puts $o "* loop broken: $nbreak feedback-device gate(s) on pin FB"
puts $o ".subckt wbl_drv_br [join $pins { }] FB"
foreach l $br { puts $o $l }
puts $o ".ends wbl_drv_br"
close $o
file rename -force $out.tmp $out
puts "prep: [llength $body] elements, $nbreak feedback gates broken, $ncap Miller cap device(s)[expr {$O(-fault) eq "no_cc" ? " REMOVED (fault)" : ""}]"
