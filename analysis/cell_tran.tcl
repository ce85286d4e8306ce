#!/usr/bin/env tclsh
# cell_tran.tcl - checks analysis/size_write.tcl against an ngspice transient of the gain cell
# (benches/bench_cell.sch, chosen L/W, VDD 1.8 V, WWL -0.3 V, nominal devices) at tt and the two corners
# with the shortest predicted 85 C retention. Runs the corners in parallel, prints the script's
# prediction (same conditions: -wwl -0.3, no mismatch factor) beside the transient, and writes the
# measured-figures file for signoff/spec_check.tcl.
# usage: tclsh analysis/cell_tran.tcl NETLIST SIZE_REPORT WORKDIR OUT.tsv
lassign $argv netlist report work out
set here [file dirname [file normalize [info script]]]
source $here/size_write.tcl
set sw::P(wwl) -0.3; set sw::P(nomc) 1
sw::load $here
# chosen size and the two worst corners (lowest 85 C retention) from the sizing report
set f [open $report]; set txt [read $f]; close $f
regexp {chosen: L = (\S+) um, W = (\S+) um} $txt - L W
set worst {}
foreach line [split $txt \n] {
  set c [split $line \t]
  if {[llength $c] == 11 && [lindex $c 1] eq "85" && [lindex $c 0] ne "tt"} {
    set k [lindex $c 0]; set t [string trimleft [lindex $c 8] >]
    if {![dict exists $worst $k] || $t < [dict get $worst $k]} { dict set worst $k $t }
  }
}
set wc [lrange [lmap {k v} [lsort -stride 2 -index 1 -real $worst] {set k}] 0 1]
set corners [concat tt $wc]
# the schematic carries the chosen size; refuse to compare a different one
set nf [open $netlist]; set nl [read $nf]; close $nf
if {![regexp "XMWa \\S+ \\S+ \\S+ \\S+ \\S+ L=$L W=$W" $nl]} { puts "FAIL: bench_cell.sch is not at the chosen size L=$L W=$W"; exit 1 }
file mkdir $work
source [file join [file dirname $here] benches spiceinit.tcl]; spiceinit $work
set pids {}
foreach c $corners {
  set nf [open $netlist]; set d [read $nf]; close $nf
  set d [string map [list PDKROOT $env(PDK_ROOT) CORNER $c] $d]
  regsub {\n\.end\s*$} $d "\n" d
  set cf [open $here/../benches/cell.ctl]; append d [read $cf] "\n.end\n"; close $cf
  set o [open $work/cell_$c.spice w]; puts $o $d; close $o
  lappend pids [exec sh -c "cd $work && ngspice -b cell_$c.spice > cell_$c.out 2> cell_$c.err" &]
}
foreach p $pids { while {![catch {exec kill -0 $p}]} { after 200 } }
set o [open $out w]
puts $o [join {parameter corner temp_C measured unit source} \t]
puts "transient vs size_write.tcl (L=$L W=$W, VDD 1.8 V, WWL -0.3 V, no mismatch factor; t0 = end of WWL release)"
puts [join {corner temp_C V1w_tran V1w_script V0w_tran V0w_script dV0w_mV t1_tran_us t1_script_us t0_tran_us t0_script_us t0_diff_pct} \t]
set worstdiff 0
foreach c $corners {
  set m {}
  set f [open $work/cell_$c.out]
  foreach l [split [read $f] \n] {
    set l [string trim $l {" }]
    if {[lindex $l 0] eq "CELL" && [llength $l] == 4} { dict set m [lindex $l 1],[lindex $l 2] [lindex $l 3] }
  }
  close $f
  foreach tc {27 85} {
    if {![dict exists $m $tc,v0w]} { puts "FAIL: transient $c $tc C produced no levels (see $work/cell_$c.err)"; exit 1 }
    set p [sw::cell $c $tc 1.8 $L $W]
    set t1 [expr {[dict exists $m $tc,t1] ? [dict get $m $tc,t1] : 400e-6}]
    set t0 [expr {[dict exists $m $tc,t0] ? [dict get $m $tc,t0] : 400e-6}]
    set t1s [dict get $p t1v]; set t0s [dict get $p t0v]
    set t1txt [expr {[dict exists $m $tc,t1] ? [sw::us $t1] : ">400"}]
    set t0txt [expr {[dict exists $m $tc,t0] ? [sw::us $t0] : ">400"}]
    set diff [expr {[dict exists $m $tc,t0] ? [format %.0f [expr {100.0*($t0s-$t0)/$t0}]] : "-"}]
    if {$diff ne "-" && abs($diff) > abs($worstdiff)} { set worstdiff $diff }
    puts [join [list $c $tc [format %.3f [dict get $m $tc,v1w]] [format %.3f [dict get $p v1w]] \
      [format %.3f [dict get $m $tc,v0w]] [format %.3f [dict get $p v0w]] \
      [format %.0f [expr {1000*([dict get $p v0w]-[dict get $m $tc,v0w])}]] $t1txt [sw::us $t1s] $t0txt [sw::us $t0s] $diff] \t]
    puts $o [join [list write0_level_tran $c $tc [format %.4f [dict get $m $tc,v0w]] V "bench_cell tran, WWL -0.3 V, VDD 1.8"] \t]
    set tmin [expr {[dict exists $m $tc,t0] || [dict exists $m $tc,t1] ? [sw::us [expr {min($t0,$t1)}]] : ">400"}]
    puts $o [join [list retention_voltage_tran $c $tc $tmin us "bench_cell tran, voltage criterion, window 400 us ('>400' = not reached)"] \t]
  }
}
close $o
puts "largest retention difference script vs transient (85 C, '0'): $worstdiff %"
