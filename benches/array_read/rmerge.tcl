#!/usr/bin/env tclsh
# rmerge.tcl - C-only copy of an extracted (C + R) subcircuit netlist: the subnodes of each net that the extraction
# joins by resistors (NET.tN, NET.nN) are merged into one node, the resistors dropped, capacitors between merged
# nodes of one net dropped; devices and the other capacitors kept. The same merge as the pattern test's -rmerge
# (benches/pattern/pattern.tcl) for the array, applied to the read-path blocks. Before merging it prints the largest
# Elmore bound sum(R) x sum(C) of any signal net and of the supplies (VDD/VSS), the RC delay the merge removes at most.
# A group that holds two ports (two pins joined by resistors) keeps its resistors.
# usage: tclsh rmerge.tcl IN.spice OUT.spice   (prints "rmerge: CELL signal TAU_ps (NET) supply TAU_ps (NET) R kept/total")
proc die {m} { puts stderr "rmerge: $m"; exit 2 }
if {[llength $argv] != 2} { die "usage: rmerge.tcl IN.spice OUT.spice" }
lassign $argv in out
if {![file readable $in]} { die "no file '$in'" }
set f [open $in]; set txt [read $f]; close $f
set txt [regsub -all {\n\+} $txt " "]
set lines [split $txt \n]
set ports {}; set cell ""
foreach l $lines { if {[string match -nocase ".subckt *" $l]} { set cell [lindex $l 1]; set ports [lrange $l 2 end] } }
if {$cell eq ""} { die "no .subckt in $in" }
proc num {v} {
  set v [string tolower $v]
  if {![regexp {^([-+0-9.e]+?)(meg|[afpnumkgt])?[a-z]*$} $v -> n sfx]} { return 0 }
  set m [dict create a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
  return [expr {$n * ($sfx eq "" ? 1 : [dict get $m $sfx])}]
}
proc find {n} { global UF; while {[info exists UF($n)] && $UF($n) ne $n} { set n $UF($n) }; return $n }
foreach l $lines {
  if {[string toupper [string index $l 0]] ne "R"} continue
  set a [find [lindex $l 1]]; set b [find [lindex $l 2]]
  if {$a ne $b} { set UF($a) $b }
}
# ports per group; representative = the port, else the root
foreach p $ports { lappend GP([find $p]) $p }
set nr 0; set nk 0
foreach l $lines {
  set ty [string toupper [string index $l 0]]
  if {$ty eq "R"} { incr nr; set g [find [lindex $l 1]]; set RS($g) [expr {([info exists RS($g)] ? $RS($g) : 0) + [num [lindex $l 3]]}] }
  if {$ty eq "C"} { foreach i {1 2} { set g [find [lindex $l $i]]; set CS($g) [expr {([info exists CS($g)] ? $CS($g) : 0) + [num [lindex $l 3]]}] } }
}
set ws 0; set wsn -; set wp 0; set wpn -
foreach g [array names RS] {
  set tau [expr {$RS($g) * ([info exists CS($g)] ? $CS($g) : 0)}]
  set nm [expr {[info exists GP($g)] ? [lindex $GP($g) 0] : $g}]
  if {[string toupper $nm] in {VDD VSS}} { if {$tau > $wp} { set wp $tau; set wpn $nm } } elseif {$tau > $ws} { set ws $tau; set wsn $nm }
}
proc rep {n} {
  global GP
  set g [find $n]
  if {[info exists GP($g)]} { if {[llength $GP($g)] > 1} { return $n }; return [lindex $GP($g) 0] }
  return [string map {. _} $g]
}
set o [open $out.tmp w]
puts $o "* C-only copy of $in (benches/array_read/rmerge.tcl): resistor-joined subnodes merged; largest Elmore bound\
 signal [format %.2f [expr {$ws*1e12}]] ps ($wsn), supply [format %.2f [expr {$wp*1e12}]] ps ($wpn)"
foreach l $lines {
  set ty [string toupper [string index $l 0]]
  if {$ty eq "R"} {
    set g [find [lindex $l 1]]
    if {[info exists GP($g)] && [llength $GP($g)] > 1} { puts $o $l; incr nk }
    continue
  }
  if {$ty eq "C"} {
    set a [rep [lindex $l 1]]; set b [rep [lindex $l 2]]
    if {$a eq $b} continue
    puts $o "[lindex $l 0] $a $b [lindex $l 3]"; continue
  }
  if {$ty eq "X"} {
    set t $l
    for {set i 1} {$i <= 4} {incr i} { lset t $i [rep [lindex $l $i]] }
    puts $o [join $t]; continue
  }
  puts $o $l
}
close $o
file rename -force $out.tmp $out
puts "rmerge: $cell signal [format %.2f [expr {$ws*1e12}]] ps ($wsn) supply [format %.2f [expr {$wp*1e12}]] ps ($wpn) R kept $nk/$nr"
