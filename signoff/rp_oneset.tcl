#!/usr/bin/env tclsh
# rp_oneset.tcl - the read path has ONE parameter set (docs/read_path_layout.md): every row of
# signoff/cellsets/read_path.tsv equals its generator's defaults (blocks/rp_*.tcl `variable defaults`), so a cell
# generated with no parameters is the signed-off cell, and benches/read_path/rp_deck.tcl fills rp_blocks.spice from
# those rows. Prints one PASS/FAIL line per row. Pure Tcl (the generator files are sourced for their defaults only).
# usage: tclsh rp_oneset.tcl [CELLSET.tsv]
set root [file dirname [file dirname [file normalize [info script]]]]
set cs [expr {[llength $argv] ? [lindex $argv 0] : "$root/signoff/cellsets/read_path.tsv"}]
namespace eval ::uct {}; namespace eval ::uct::rules {}
set f [open $cs]; set rows [lrange [split [string trim [read $f]] \n] 1 end]; close $f
set n 0
foreach line $rows {
  lassign [split $line \t] name fam params
  if {$name ne $fam} { puts "FAIL: rp one parameter set - row $name is a variant of $fam (one cell per block)"; continue }
  if {![info exists loaded($fam)]} { namespace eval ::uct::$fam {}; source $root/blocks/$fam.tcl; set loaded($fam) 1 }
  set d [set ::uct::${fam}::defaults]
  set bad {}
  dict for {k v} $d { if {![dict exists $params $k] || [dict get $params $k] != $v} { lappend bad "$k: default $v, row [expr {[dict exists $params $k] ? [dict get $params $k] : {absent}}]" } }
  dict for {k v} $params { if {![dict exists $d $k]} { lappend bad "$k: not a parameter" } }
  if {[llength $bad]} { puts "FAIL: rp one parameter set - $name: [join $bad {; }]" } else { puts "PASS: rp one parameter set - $name row = generator defaults"; incr n }
}
