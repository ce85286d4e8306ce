#!/usr/bin/env tclsh
# mk_bench.tcl - the read-path CACE datasheets' bench netlist: the extracted-block read bench of rp_ext.tcl
# (rp_deck.tcl's deck with every rp_* block extracted, the extracted 16-row columns and sense amplifier) as an
# include for the CACE templates (benches/read_path/cace/templates/*.sch): the model .lib line, the .control block
# and .end are dropped (the template brings its own .lib with CACE's corner and its own measurements), and so is
# the .include of the datasheet's own block (DUT), which CACE includes from its netlist/rcx folder (the same
# extracted file). Everything else - sources, the other blocks, the columns, .ic, .param, .option - is kept.
# usage: tclsh mk_bench.tcl DECK.spice DUT OUT.spice    (DUT: rp_pre rp_bleq rp_ref rp_sae rp_iso)
proc die {m} { puts stderr "mk_bench: $m"; exit 2 }
if {[llength $argv] != 3} { die "usage: mk_bench.tcl DECK.spice DUT OUT.spice" }
lassign $argv deck dut out
set cells {rp_pre rp_bleq rp_ref rp_sae rp_iso}
if {$dut ni $cells} { die "DUT '$dut' is not a read-path block with a datasheet ($cells)" }
if {[catch {open $deck} f]} { die "cannot read deck '$deck'" }
set L [split [read $f] \n]; close $f
set o {}; set nlib 0; set ndut 0; set inctl 0
foreach l $L {
  if {[string match -nocase ".control*" $l]} { set inctl 1; continue }
  if {$inctl} { if {[string match -nocase ".endc*" $l]} { set inctl 0 }; continue }
  if {[string match -nocase ".lib *" $l]} { incr nlib; continue }
  if {[string match -nocase ".end" [string trim $l]]} continue
  if {[regexp -nocase {^\.include\s+(\S+)$} $l - p] && [file tail $p] eq "${dut}_rcx.spice"} { incr ndut; continue }
  lappend o $l
}
if {$nlib != 1} { die "$deck: $nlib model .lib lines (1 expected): not an rp_deck.tcl deck" }
if {$ndut != 1} { die "$deck: no .include of the extracted $dut (${dut}_rcx.spice): make the deck with rp_ext.tcl -kinds ext" }
set h [open $out.tmp w]
puts $h "* read-path CACE bench (benches/read_path/cace/mk_bench.tcl from $deck; DUT $dut included by CACE)"
puts $h [join $o \n]
close $h
file rename -force $out.tmp $out
