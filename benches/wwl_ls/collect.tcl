#!/usr/bin/env tclsh
# collect.tcl OUTDIR - reads the RES lines of OUTDIR/*.out (deck.tcl) and writes
#   OUTDIR/runs.tsv     every run
#   OUTDIR/summary.tsv  per netlist x corner x temperature x VDD: runs, seeds, lowest / highest WWL level over
#                       the write window, the worst figure (the extreme farther from -300 mV), droop, settle,
#                       restore, energy
#   OUTDIR/measured.tsv the rows spec_check reads (parameter corner temp_C measured unit source vdd schematic
#                       runs detail): `measured` is the extracted (rcx) figure, `schematic` the schematic one
#                       beside it ("-" when that netlist was not run).
# Censoring: a run whose WWL never settles within 15 mV of its end level (or never restores) counts as
# ">window" (10 ns), never as the number.
set out [lindex $argv 0]
set runs {}
foreach f [lsort [glob -nocomplain -directory $out *.out]] {
  set h [open $f]
  foreach l [split [read $h] \n] {
    if {![string match "RES *" $l]} continue
    set w [lrange $l 1 end]
    if {[llength $w] != 13} continue
    lappend runs $w
  }
  close $h
}
if {![llength $runs]} { puts stderr "collect.tcl: no RES lines in $out/*.out"; exit 1 }
set fo [open $out/runs.tsv w]
puts $fo [join {netlist corner temp_C vdd dat seed vmin_V vmax_V vstart_V vend_V tset_ns trst_ns energy_fJ} \t]
foreach r $runs { puts $fo [join $r \t] }
close $fo
# groups
foreach r $runs {
  lassign $r nl c t v dat seed vmin vmax vst vend tset trst e
  set k [list $nl $c $t $v]
  lappend G($k) $r
}
proc fmt {x} { format %.1f $x }
set fs [open $out/summary.tsv w]
puts $fs [join {netlist corner temp_C vdd runs seeds vmin_mV vmax_mV worst_mV droop_mV settle_ns restore_ns energy_fJ} \t]
foreach k [lsort [array names G]] {
  set lo 1e9; set hi -1e9; set dr 0; set ts 0; set tr 0; set en 0; set seeds {}; set cens_s 0; set cens_r 0
  foreach r $G($k) {
    lassign $r nl c t v dat seed vmin vmax vst vend tset trst e
    lappend seeds $seed
    set lo [expr {min($lo, $vmin*1000)}]; set hi [expr {max($hi, $vmax*1000)}]
    if {abs($vend - $vst)*1000 > abs($dr)} { set dr [expr {($vend - $vst)*1000}] }
    if {$tset < 0} { set cens_s 1 } else { set ts [expr {max($ts, $tset)}] }
    if {$trst < 0} { set cens_r 1 } else { set tr [expr {max($tr, $trst)}] }
    set en [expr {max($en, $e)}]
  }
  set worst [expr {(-300.0 - $lo) > ($hi + 300.0) ? $lo : $hi}]
  set S($k) [dict create runs [llength $G($k)] seeds [llength [lsort -unique $seeds]] lo [fmt $lo] hi [fmt $hi] \
    worst [fmt $worst] droop [fmt $dr] settle [expr {$cens_s ? ">10" : [format %.3f $ts]}] \
    restore [expr {$cens_r ? ">3" : [format %.3f $tr]}] energy [format %.0f $en]]
  puts $fs [join [list {*}$k {*}[dict values $S($k)]] \t]
}
close $fs
# measured rows: one per corner x temperature x VDD, extracted figure with the schematic one beside it
set fm [open $out/measured.tsv w]
puts $fm [join {parameter corner temp_C measured unit source vdd schematic runs detail} \t]
set keys {}
foreach k [array names S] { lassign $k nl c t v; lappend keys [list $c $t $v] }
foreach ctv [lsort -unique $keys] {
  lassign $ctv c t v
  set kr [list rcx $c $t $v]; set ks [list sch $c $t $v]
  foreach {par key unit} {wwl_underdrive worst mV wwl_droop droop mV wwl_settle settle ns wwl_restore restore ns wwl_energy energy fJ} {
    set m [expr {[info exists S($kr)] ? [dict get $S($kr) $key] : "not run"}]
    set sc [expr {[info exists S($ks)] ? [dict get $S($ks) $key] : "-"}]
    set n [expr {[info exists S($kr)] ? [dict get $S($kr) runs] : 0}]
    set det ""
    if {$par eq "wwl_underdrive" && [info exists S($kr)]} {
      set det "rcx window [dict get $S($kr) lo]..[dict get $S($kr) hi] mV"
      if {[info exists S($ks)]} { append det "; sch [dict get $S($ks) lo]..[dict get $S($ks) hi] mV" }
    }
    if {$par eq "wwl_droop"} { set m [expr {[string is double -strict $m] ? abs($m) : $m}]; set sc [expr {[string is double -strict $sc] ? abs($sc) : $sc}] }
    puts $fm [join [list $par $c $t $m $unit "benches/wwl_ls (extracted block + extracted WWL0 load, worst of $n runs)" $v $sc $n $det] \t]
  }
}
close $fm
puts "collect.tcl: [llength $runs] runs -> $out/summary.tsv, $out/measured.tsv"
# markdown table for docs/wwl_ls.md: per corner x temperature x VDD, extracted (rcx) and schematic figures
set fr [open $out/report.md w]
puts $fr "| corner | T (C) | VDD (V) | wwl_underdrive rcx (mV) | rcx window (mV) | sch (mV) | droop (mV) | settle (ns) | restore (ns) | energy (fJ) | runs rcx/sch |"
puts $fr "|---|---|---|---|---|---|---|---|---|---|---|"
foreach ctv [lsort -unique $keys] {
  lassign $ctv c t v
  set kr [list rcx $c $t $v]; set ks [list sch $c $t $v]
  set g {apply {{S k f} { upvar 1 $S A; if {[info exists A($k)]} { dict get $A($k) $f } else { return - } }}}
  puts $fr "| $c | $t | $v | [{*}$g S $kr worst] | [{*}$g S $kr lo]..[{*}$g S $kr hi] | [{*}$g S $ks worst] | [{*}$g S $kr droop] | [{*}$g S $kr settle] | [{*}$g S $kr restore] | [{*}$g S $kr energy] | [{*}$g S $kr runs]/[{*}$g S $ks runs] |"
}
close $fr
