#!/usr/bin/env tclsh
# rp_mc_sum.tcl - summarises rp_mc.tcl outputs: per corner, reference path (number of equalizers; 4x = the extracted
# blocks) and sample time, mean and sample sigma (n-1) of the reference storage node and of RBL_ref (mV).
# usage: tclsh rp_mc_sum.tcl MC_CORNER.tsv ... > summary.tsv
if {![llength $argv]} { puts stderr "rp_mc_sum: no input files"; exit 2 }
puts [join {corner neq ts_ns n snref_mean_V snref_sigma_mV rblref_mean_V rblref_sigma_mV} \t]
foreach file $argv {
  if {![file readable $file]} { puts stderr "rp_mc_sum: no file '$file'"; exit 2 }
  set f [open $file]; set h [gets $f]
  if {[split $h \t] ne {corner seed neq ts_ns vsnref vrblref}} { puts stderr "rp_mc_sum: '$file' is not an rp_mc.tcl table (header '$h')"; exit 2 }
  set D {}
  while {[gets $f l] >= 0} { lassign [split $l \t] c sd n ts s b; dict lappend D [list $c $n $ts] [list $s $b] }
  close $f
  dict for {k v} $D {
    set N [llength $v]
    foreach i {0 1} {
      set m 0.0; foreach x $v { set m [expr {$m + [lindex $x $i]}] }; set m [expr {$m/$N}]
      set q 0.0; foreach x $v { set q [expr {$q + ([lindex $x $i]-$m)**2}] }
      set mean($i) $m; set sg($i) [expr {$N > 1 ? sqrt($q/($N-1))*1e3 : 0}]
    }
    puts [join [list {*}$k $N [format %.4f $mean(0)] [format %.2f $sg(0)] [format %.4f $mean(1)] [format %.2f $sg(1)]] \t]
  }
}
