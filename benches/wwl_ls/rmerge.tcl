#!/usr/bin/env tclsh
# rmerge.tcl IN OUT [-rmin 10] - merges the nodes of every resistor below rmin ohm (extresist leaves many
# milliohm contact/strap segments; with femtofarad node caps they make picosecond-and-below time constants
# that only slow the transient down: 10 ohm x 100 fF = 1 ps). Caps shorted by a merge are dropped; the
# surviving name of a merged group is a subckt pin if one is in it. Comment and dot lines are kept.
lassign $argv in out
array set O {-rmin 10}
array set O [lrange $argv 2 end]
set f [open $in]; set txt [read $f]; close $f
set ls {}
foreach l [split $txt \n] {
  if {[regexp {^\s*\+(.*)$} $l - rest] && [llength $ls]} { lset ls end "[lindex $ls end] $rest"; continue }
  lappend ls $l
}
proc find {n} { global P; while {[info exists P($n)] && $P($n) ne $n} { set n $P($n) }; return $n }
set pins {}
foreach l $ls { if {[regexp -nocase {^\s*\.subckt\s+\S+\s+(.*)$} $l - p]} { foreach x $p { if {![string match *=* $x]} { dict set pins $x 1 } } } }
set nm 0
foreach l $ls {
  set t [regexp -all -inline {\S+} $l]
  if {[string match -nocase r* [lindex $t 0]] && [llength $t] >= 4} {
    set v [lindex $t 3]; regsub -nocase {[a-z]+$} $v "" v
    if {[string is double -strict $v] && $v < $O(-rmin)} {
      set a [find [lindex $t 1]]; set b [find [lindex $t 2]]
      if {$a ne $b} {
        if {[dict exists $pins $b] && ![dict exists $pins $a]} { set P($a) $b } else { set P($b) $a }
        incr nm
      }
    }
  }
}
set o [open $out.tmp w]
set dropped 0
foreach l $ls {
  set t [regexp -all -inline {\S+} $l]
  set c [string tolower [string index [lindex $t 0] 0]]
  if {$c in {r c}} {
    set a [find [lindex $t 1]]; set b [find [lindex $t 2]]
    if {$a eq $b} { incr dropped; continue }
    puts $o [join [list [lindex $t 0] $a $b {*}[lrange $t 3 end]] " "]
  } elseif {$c in {x m}} {
    # device: map every node token (tokens before the model name; params contain '=')
    set n 0
    for {set i 1} {$i < [llength $t]} {incr i} { if {![string match *=* [lindex $t $i]]} { set n $i } }
    set nodes [lmap x [lrange $t 1 [expr {$n-1}]] {find $x}]
    puts $o [join [list [lindex $t 0] {*}$nodes {*}[lrange $t $n end]] " "]
  } else {
    puts $o $l
  }
}
close $o
file rename -force $out.tmp $out
puts "rmerge: $nm resistors below $O(-rmin) ohm merged, $dropped elements dropped -> $out"
