#!/usr/bin/env tclsh
# Evaluate pattern-test runs (docs/pattern_test.md).
#   tclsh benches/pattern/pattern_eval.tcl -dir RUNDIR -corner tt -netlist rcx -cell gca_16x16 ?-tsense 1e-9?
#        ?-thr 0.2? ?-detail FILE?
# Prints one TSV row (no header) per run_T_VDD_WWL.raw in RUNDIR; `-header 1` prints the header only.
#
# Read decision: readbits.tcl (shared with write_eval.tcl): RBL sampled at 3.0 ns into the read cycle and at
# 3.0 ns + tsense; the bit is '1' when the drop exceeds thr.
# Read margin = smallest '1' drop - largest '0' drop (worst '1' against worst '0' over all reads of the run);
# abs_gap = lowest RBL of a '0' - highest RBL of a '1' at the sense time (> 0: one absolute reference exists).
# Half-select loss per access, from storage-node voltages at the clamp reference points (plan.tsv type K: every
# line at its idle level and every RBL tied to one level, so reversible coupling cancels): a '1' loses
# min(SN_before, VDD) - SN_after (droop counted from VDD at most: the above-VDD kick of the write release is not
# retention, as in the retention benches) and a '0' loses SN_after - SN_before, divided by the accesses between
# the two points. wr = M+1 writes of row A (then of row B), every other row half-selected on its WBL;
# rd = the R reads of a pattern and one write of row B (each cell: 1 read of its row, R-1 reads of other rows
# on its RBL, 1 half-selected write; row B excluded). Plan: benches/pattern/pattern.tcl.
# Budget per access = 0.3 V x Tclk / Tret_spec (spec.tsv retention_voltage: 200 us at 27 C, 20 us at 85 C),
# so a cell half-selected in every cycle for the whole specified retention time stays within the 0.3 V droop.
# pass: every bit read as written, worst loss per access under budget, read margin >= 50 mV (spec sa_resolve).
source [file join [file dirname [info script]] rawread.tcl]
source [file join [file dirname [info script]] readbits.tcl]
set opt [dict create -tsense 1e-9 -thr 0.2 -detail "" -header 0 -corner ? -netlist ? -cell ?]
foreach {k v} $argv { dict set opt $k $v }
set cols {corner temp_C vdd_V wwl_V netlist cell fault bits_ok bits_total hs_wr_uV hs_rd_uV
  hs_worst_uV budget_uV read_margin_mV abs_gap_mV min_drop1_mV max_drop0_mV v1_min_V v0_max_V tsense_ns thr_V pass}
if {[dict get $opt -header]} { puts [join $cols \t]; exit 0 }
set dir [dict get $opt -dir]
set ts [dict get $opt -tsense]
set thr [dict get $opt -thr]
set f [open $dir/plan.tsv]
gets $f hdr
regexp {rows (\d+) cols (\d+) tclk (\S+) grid (\S+) ncyc (\d+) fault (\S+) m (\d+)} $hdr -> R C TCLK GRID NCYC FAULT M
gets $f
set plan {}
while {[gets $f l] >= 0} { lappend plan [split $l \t] }
close $f
set det [expr {[dict get $opt -detail] ne "" ? [open [dict get $opt -detail] a] : ""}]
set TRET [dict create 27 200e-6 85 20e-6]

foreach raw [lsort [glob -nocomplain $dir/run_*.raw]] {
  regexp {run_([^_]+)_([^_]+)_(.+)\.raw$} [file tail $raw] -> tc vdd vw
  set d [dict get [rawread $raw] data]
  set np [llength [dict get $d time]]
  if {$np < round($NCYC * $TCLK / $GRID) + 1} {
    puts [join [list [dict get $opt -corner] $tc $vdd $vw [dict get $opt -netlist] [dict get $opt -cell] $FAULT 0 0 - - - - - - - - - - - - no] \t]
    if {$det ne ""} { puts $det "[dict get $opt -corner] $tc $vdd $vw incomplete run: $np points" }
    continue
  }
  # storage-node probes: sn_R_C (a fault may replace one by the net it is shorted to)
  for {set r 0} {$r < $R} {incr r} { for {set c 0} {$c < $C} {incr c} {
    set sn($r,$c) v(sn_${r}_$c)
    if {![dict exists $d $sn($r,$c)]} { set sn($r,$c) v(wbl$c) }
  } }
  array unset state
  set ok 0; set tot 0
  set wr 0; set rd 0; catch {unset phase}
  set min1 1e9; set max0 -1e9; set lo0 1e9; set hi1 -1e9; set v1min 1e9; set v0max -1e9
  foreach row $plan {
    lassign $row cyc ty r p data
    set t0 [expr {$cyc * $TCLK}]; set t1 [expr {$t0 + $TCLK}]
    if {$ty eq "R"} {
      set c -1
      foreach bit [read_cycle $t0 $data $C $ts $thr] {
        incr c
        lassign $bit want got drop vs
        incr tot
        set vsn [at $sn($r,$c) [expr {$t0 + 2.9e-9}]]
        if {$want} {
          set min1 [expr {min($min1, $drop)}]; set hi1 [expr {max($hi1, $vs)}]; set v1min [expr {min($v1min, $vsn)}]
        } else {
          set max0 [expr {max($max0, $drop)}]; set lo0 [expr {min($lo0, $vs)}]; set v0max [expr {max($v0max, $vsn)}]
        }
        if {$got == $want} { incr ok } elseif {$det ne ""} {
          puts $det "[dict get $opt -corner] $tc $vdd $vw $p read row $r col $c wrote $want read $got drop [format %.4f $drop] sn [format %.3f $vsn]"
        }
      }
    }
    if {$ty eq "K"} {
      # storage nodes at the clamp reference point; compare with the previous one of this pattern
      set tk [expr {$t0 + 9.5e-9}]
      for {set rr_ 0} {$rr_ < $R} {incr rr_} { for {set c 0} {$c < $C} {incr c} { set vk($rr_,$c) [at $sn($rr_,$c) $tk] } }
      if {[info exists phase] && [info exists vref]} {
        lassign $phase kind skip n
        for {set rr_ 0} {$rr_ < $R} {incr rr_} {
          if {$rr_ in $skip} continue
          for {set c 0} {$c < $C} {incr c} {
            set a $vref($rr_,$c); set b $vk($rr_,$c)
            if {$state($rr_,$c)} { set loss [expr {min($a, $vdd) - $b}] } else { set loss [expr {$b - $a}] }
            set loss [expr {$loss / $n}]
            if {$loss > [set $kind]} { set $kind $loss; set where($kind) "$p before cycle $cyc, cell $rr_,$c ([expr {$state($rr_,$c)}]), $n accesses" }
          }
        }
      }
      array set vref [array get vk]
      set phase ""
      unset phase
    } elseif {$ty in {H C} && [info exists phase]} {
      # a write inside a measured span: its row is not a victim
      lset phase 1 [lsort -unique [concat [lindex $phase 1] $r]]
      lset phase 2 [expr {[lindex $phase 2] + 1}]
    } elseif {$ty eq "H"} {
      set phase [list wr $r 1]
    } elseif {$ty eq "R"} {
      if {![info exists phase]} { set phase [list rd {} 0] }
      lset phase 2 [expr {[lindex $phase 2] + 1}]
    }
    if {$ty in {W H C}} { for {set c 0} {$c < $C} {incr c} { set state($r,$c) [string index $data $c] } }
  }
  set worst [expr {max($wr, $rd)}]
  set budget [expr {0.3 * $TCLK / [dict get $TRET $tc]}]
  set pass [expr {$ok == $tot && $worst < $budget && $min1 - $max0 >= 0.05}]
  if {$det ne ""} { foreach k {wr rd} { if {[info exists where($k)]} { puts $det "[dict get $opt -corner] $tc $vdd $vw worst $k [format %.2f [expr {[set $k]*1e6}]] uV at $where($k)" } } }
  puts [join [list [dict get $opt -corner] $tc $vdd $vw [dict get $opt -netlist] [dict get $opt -cell] $FAULT $ok $tot \
    [format %.2f [expr {$wr*1e6}]] [format %.2f [expr {$rd*1e6}]] [format %.2f [expr {$worst*1e6}]] \
    [format %.1f [expr {$budget*1e6}]] [format %.1f [expr {($min1-$max0)*1e3}]] [format %.1f [expr {($lo0-$hi1)*1e3}]] \
    [format %.1f [expr {$min1*1e3}]] [format %.1f [expr {$max0*1e3}]] [format %.3f $v1min] [format %.3f $v0max] \
    [format %.2f [expr {$ts*1e9}]] $thr [expr {$pass ? "yes" : "no"}]] \t]
}
if {$det ne ""} { close $det }
