#!/usr/bin/env tclsh
# load_netlist.tcl - the WBL driver's load: one bit-line column cut out of the extracted 16x16 array.
# usage: tclsh load_netlist.tcl IN_rcx.spice OUT.spice [-col J] [-name wbl_load]
# Keeps, from the Magic C+R extraction (build/extract/gca_16x16/gca_16x16_rcx.spice), every element that
# touches WBL<J> or one of the storage nodes reached through a device on WBL<J> (the column's write devices,
# dummies included, their storage nodes with their R networks and the read devices on them), with every
# coupling capacitance of those nodes. Other nets are collapsed to their pin name (NET.nK / NET.tK -> NET:
# their resistive networks are driven by the bench's ideal sources, so their own R does not load WBL);
# internal nodes of other columns (neighbour storage nodes) reached only through a coupling capacitance go
# to VSS. Elements touching none of the kept nodes are dropped. Output: .subckt NAME with the same pin
# list as the source subckt (pins without elements stay unconnected inside).
lassign $argv in out
array set O {-col 0 -name wbl_load}
array set O [lrange $argv 2 end]
set f [open $in]; set txt [read $f]; close $f
set ls {}
foreach l [split $txt \n] {
  if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
  regsub {\s\$.*$} $l "" l
  if {[regexp {^\+(.*)$} $l - rest] && [llength $ls]} { lset ls end "[lindex $ls end] $rest"; continue }
  lappend ls $l
}
set pins {}; set body {}
foreach l $ls {
  set t [regexp -all -inline {\S+} $l]
  switch -glob -- [string tolower [lindex $t 0]] {
    .subckt { set top [lindex $t 1]; set pins [lrange $t 2 end] }
    .ends - .end - .option* - .include - .lib {}
    default { lappend body $t }
  }
}
if {$pins eq ""} { puts stderr "load_netlist: no .subckt line in $in"; exit 1 }
set wbl WBL$O(-col)
if {$wbl ni $pins} { puts stderr "load_netlist: pin $wbl not in the .subckt line of $in"; exit 1 }
proc base {n} { if {[regexp {^(.+)\.[nt][0-9]+$} $n - b]} { return $b }; return $n }
# element terminals: X d g s b model ... (4 nodes), R/C a b value
proc nodes {t} {
  switch -glob -- [string tolower [string index [lindex $t 0] 0]] {
    x { return [lrange $t 1 4] }
    r - c { return [lrange $t 1 2] }
    default { error "load_netlist: unknown element '[lindex $t 0]'" }
  }
}
# kept bases: WBL<J> and the non-pin nets one device channel away from it
set keep [dict create $wbl 1]
foreach t $body {
  if {![string match -nocase x* [lindex $t 0]]} continue
  lassign [nodes $t] d g s b
  foreach {x y} [list $d $s $s $d] {
    if {[base $x] eq $wbl && [base $y] ni $pins} { dict set keep [base $y] 1 }
  }
}
set out_l {}; set nkept 0
foreach t $body {
  set ns [nodes $t]
  set hit 0
  foreach n $ns { if {[dict exists $keep [base $n]]} { set hit 1 } }
  if {!$hit} continue
  set m {}
  foreach n $ns {
    set b [base $n]
    if {[dict exists $keep $b]} { lappend m $n } elseif {$b in $pins} { lappend m $b } else { lappend m VSS }
  }
  set k [string tolower [string index [lindex $t 0] 0]]
  if {$k ne "x" && [lindex $m 0] eq [lindex $m 1]} continue
  set n [expr {$k eq "x" ? 4 : 2}]
  lappend out_l [join [concat [lindex $t 0] $m [lrange $t [expr {$n+1}] end]] " "]
  incr nkept
}
set o [open $out.tmp w]
puts $o "* $O(-name): column $O(-col) (pin $wbl) of $top, cut from [file tail $in] by benches/wbl_drv/load_netlist.tcl"
puts $o "* kept nets: [join [lsort [dict keys $keep]] { }]"
puts $o ".subckt $O(-name) [join $pins { }]"
foreach l $out_l { puts $o $l }
puts $o ".ends $O(-name)"
close $o
file rename -force $out.tmp $out
puts "load_netlist: $nkept of [llength $body] elements kept, [dict size $keep] nets ($wbl + storage nodes)"
