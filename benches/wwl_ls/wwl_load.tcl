#!/usr/bin/env tclsh
# wwl_load.tcl - cuts the load of one write word line out of a gain-cell array netlist (Magic RC extraction
# or the xschem LVS netlist) for the level-shifter bench (docs/wwl_ls.md):
#   .subckt wwl_load WWL VDD VSS WBL0 .. WBL<C-1>
# Kept: every resistor between nodes of net WWL<r> (the poly line, extresist segments), every device with a
# terminal on WWL<r> (the row's write devices, dummy columns included) and every device touching the nets
# those devices reach (storage nodes -> the row's read devices), every capacitor touching a kept net.
# Nets are grouped by base name (Magic's NET.tN sub-nodes belong to NET). A kept net's sub-nodes stay distinct
# nodes (the RC ladder of WWL stays); every other net collapses to its base name and is tied by the bench's
# bias map: WBL<j> -> pin, VDD/VSS -> pin, RWL*/RBL*/WWL<k!=r> -> VDD (hold/idle), anything else -> VSS.
# usage: tclsh wwl_load.tcl IN.spice OUT.spice [-row 0] [-subckt gca_16x16]
lassign $argv in out
array set O {-row 0 -subckt gca_16x16}
array set O [lrange $argv 2 end]
set r $O(-row)
set f [open $in]; set txt [read $f]; close $f
set ls {}
foreach l [split $txt \n] {
  set l [string trimright $l "\r"]
  if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
  if {[regexp {^\s*\+(.*)$} $l - rest] && [llength $ls]} { lset ls end "[lindex $ls end] $rest"; continue }
  lappend ls [string trim $l]
}
set in_sub 0; set els {}; set ports {}
foreach l $ls {
  set t [regexp -all -inline {\S+} $l]
  set k [string tolower [lindex $t 0]]
  if {$k eq ".subckt" && [lindex $t 1] eq $O(-subckt)} { set in_sub 1; set ports [lrange $t 2 end]; continue }
  if {$k eq ".ends"} { set in_sub 0; continue }
  if {$in_sub && ![string match .* $k]} { lappend els $t }
}
if {$ports eq ""} { puts stderr "wwl_load: no .subckt $O(-subckt) in $in"; exit 1 }
if {"WWL$r" ni $ports} { puts stderr "wwl_load: pin WWL$r not on .subckt $O(-subckt) ($in)"; exit 1 }
proc base {n} { regsub {\.[tn][0-9]+$} $n "" n; return $n }
proc nodes_of {t} {
  switch -- [string tolower [string index [lindex $t 0] 0]] {
    r - c { return [lrange $t 1 2] }
    m { return [lrange $t 1 4] }
    x { set n 0
        for {set i 1} {$i < [llength $t]} {incr i} { if {![string match *=* [lindex $t $i]]} { set n $i } }
        return [lrange $t 1 [expr {$n-1}]] }
    default { error "wwl_load: element not handled: [lindex $t 0]" }
  }
}
proc is_dev {t} { expr {[string tolower [string index [lindex $t 0] 0]] in {m x}} }
# kept nets: WWL<r>; then every net of a device on it (storage nodes, dummy-cell nodes); then the nets of
# devices on those (the read devices' gates are the storage nodes). Array pins (VDD VSS WBL* RBL* RWL* WWL*)
# are never kept: they are tied by the bias map.
proc pinnet {n} { regexp {^(VDD|VSS|WBL[0-9]+|RBL[0-9]+|RWL[0-9]+|WWL[0-9]+)$} $n }
set keep [dict create WWL$r 1]
foreach pass {1 2} {
  set add {}
  foreach t $els {
    if {![is_dev $t]} continue
    set b [lmap n [nodes_of $t] {base $n}]
    set hit [expr {$pass == 1 ? ("WWL$r" in $b) : 0}]
    if {$pass == 2} { foreach n $b { if {[dict exists $keep $n]} { set hit 1 } } }
    if {$hit} { lappend add {*}$b }
  }
  foreach n $add { if {![pinnet $n]} { dict set keep $n 1 } }
}
proc mapnode {n} {
  global keep r
  set b [base $n]
  if {[dict exists $keep $b]} { if {$b eq "WWL$r" && $n eq $b} { return WWL }; return [string map {# _ . _} $n] }
  if {$b in {VDD VSS} || [regexp {^WBL[0-9]+$} $b]} { return $b }
  if {[regexp {^(RBL|RWL|WWL)[0-9]+$} $b]} { return VDD }
  if {$b in {0 gnd GND VSUBS SUB}} { return VSS }
  return VSS
}
set wbl [lsort -dictionary [lmap p $ports { if {[regexp {^WBL[0-9]+$} $p]} { set p } else continue }]]
set o [open $out.tmp w]
puts $o "* WWL$r load cut from $in by benches/wwl_ls/wwl_load.tcl (row $r)"
puts $o ".subckt wwl_load WWL VDD VSS [join $wbl { }]"
set n 0; set nd 0; set nr 0; set nc 0; set edges {}
foreach t $els {
  set nn [nodes_of $t]
  set b [lmap x $nn {base $x}]
  set hit 0; foreach x $b { if {[dict exists $keep $x]} { set hit 1 } }
  if {!$hit} continue
  set c [string tolower [string index [lindex $t 0] 0]]
  if {$c eq "r" && !([dict exists $keep [lindex $b 0]] && [dict exists $keep [lindex $b 1]])} continue
  set mm [lmap x $nn {mapnode $x}]
  if {$c in {r c} && [lindex $mm 0] eq [lindex $mm 1]} continue
  set rest [lrange $t [expr {[llength $nn]+1}] end]
  if {$c eq "r" && [lindex $b 0] eq "WWL$r" && [lindex $b 1] eq "WWL$r"} {
    set rv [lindex $rest 0]; regsub -nocase {[a-z]+$} $rv "" rv
    lappend edges [list {*}$mm $rv]
  }
  puts $o "[lindex $t 0] [join $mm { }] [join $rest { }]"
  switch $c { r { incr nr } c { incr nc } default { incr nd } }
}
puts $o ".ends wwl_load"
# far end of the line: the WWL sub-node with the largest resistance from the pin (shortest-path sum of R)
set dist [dict create WWL 0.0]
set todo [list WWL]
while {[llength $todo]} {
  set u [lindex $todo 0]; set todo [lrange $todo 1 end]
  foreach e $edges {
    lassign $e a b rv
    foreach {x y} [list $a $b $b $a] {
      if {$x ne $u} continue
      set d [expr {[dict get $dist $u] + $rv}]
      if {![dict exists $dist $y] || $d < [dict get $dist $y] - 1e-9} { dict set dist $y $d; lappend todo $y }
    }
  }
}
set far WWL; set fr 0.0
dict for {k v} $dist { if {$v > $fr} { set far $k; set fr $v } }
puts $o "* far: $far [format %.1f $fr] ohm"
close $o
file rename -force $out.tmp $out
puts "wwl_load: WWL$r: $nd devices, $nr resistors, $nc capacitors, far end $far ([format %.0f $fr] ohm) -> $out"
