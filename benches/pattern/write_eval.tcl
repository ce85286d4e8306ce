#!/usr/bin/env tclsh
# Evaluate write-test runs (pattern.tcl -plan write; docs/write_test.md).
#   tclsh benches/pattern/write_eval.tcl -dir RUNDIR -corner tt -netlist rcx -cell gca_4x4 ?-tsense 1e-9? ?-thr 0.2?
#        ?-detail FILE?
# Prints one TSV row (no header) per run_T_VDD_WWL.raw in RUNDIR; `-header 1` prints the header only.
#
# Read decision: readbits.tcl, shared with pattern_eval.tcl (an ideal sampling comparator, bench side): RBL sampled at 3.0 ns into the
# read cycle and 3.0 ns + tsense later; '1' when it dropped by more than thr. read_margin = smallest '1' drop -
# largest '0' drop.
# Written levels: the storage node of every cell written (on the real path: every cell whose row and column
# are both driven by the real blocks), at the end of its write cycle (t0 + 10 ns: the word
# line is back in hold, the next cycle's bit-line edge has not started). Criteria (docs/write_test.md):
#   '0' <= Vref - 0.2 V = VDD - 0.75 V   (spec retention_voltage: a '0' written above Vref - 0.2 V has retention 0)
#   '1' >= Vref + 0.2 V = VDD - 0.35 V   (the symmetric margin for the '1'; this bench's own criterion)
# Word line (rows with a saved WWL): per write, the lowest level over the window of the wwl_underdrive row
# (WE rise + 1.5 ns .. WE fall; ref: 0.5 .. 9.5 ns), the level at WE fall (-path real) or just before the
# release (9.5 ns), and the time below -0.2 V (the worst-case low end of the band is -0.24 V),
# linearly interpolated on the 0.25 ns output grid. Bit line: the WBL level of each '1' written, 0.25 ns before
# the word line starts to rise.
# pass: every bit read as written, every written level inside its criterion, read margin >= 50 mV.
source [file join [file dirname [info script]] rawread.tcl]
source [file join [file dirname [info script]] readbits.tcl]
set opt [dict create -tsense 1e-9 -thr 0.2 -detail "" -header 0 -corner ? -netlist ? -cell ?]
foreach {k v} $argv { dict set opt $k $v }
set cols {corner temp_C vdd_V wwl_V path netlist cell fault bits_ok bits_total v0_max_V v0_min_V v1_min_V v1_max_V
  crit0_V crit1_V wwl_end_max_V wwl_min_V t_ud_min_ns wbl1_min_V wbl1_max_V read_margin_mV worst0_cell worst1_cell pass}
if {[dict get $opt -header]} { puts [join $cols \t]; exit 0 }
if {![dict exists $opt -dir] || ![file readable [dict get $opt -dir]/plan.tsv]} {
  puts stderr "write_eval: no plan.tsv in '[expr {[dict exists $opt -dir] ? [dict get $opt -dir] : ""}]'"; exit 2
}
set dir [dict get $opt -dir]
set ts [dict get $opt -tsense]
set thr [dict get $opt -thr]
set f [open $dir/plan.tsv]
gets $f hdr
if {![regexp {rows (\d+) cols (\d+) tclk (\S+) grid (\S+) ncyc (\d+) fault (\S+) m (\d+) path (\S+) drows (\S+) dcols (\S+) we (\S+)} $hdr -> R C TCLK GRID NCYC FAULT M PATH DROWS DCOLS WE]} {
  puts stderr "write_eval: $dir/plan.tsv is not a write-path plan (pattern.tcl -plan write)"; exit 2
}
lassign [split $WE ,] WER WEF
set WEF [expr {$WEF * 1e-9}]
gets $f
set plan {}
while {[gets $f l] >= 0} { lappend plan [split $l \t] }
close $f
set det [expr {[dict get $opt -detail] ne "" ? [open [dict get $opt -detail] a] : ""}]
set raws [lsort [glob -nocomplain $dir/run_*.raw]]
if {![llength $raws]} { puts stderr "write_eval: no run_*.raw in $dir"; exit 1 }
proc fmt {x f} { if {$x eq "" || abs($x) > 1e8} { return - }; return [format $f $x] }

foreach raw $raws {
  regexp {run_([^_]+)_([^_]+)_(.+)\.raw$} [file tail $raw] -> tc vdd vw
  set d [dict get [rawread $raw] data]
  set np [llength [dict get $d time]]
  if {$PATH eq "real" && $DCOLS ne "-"} { set vw ls }
  set id [list [dict get $opt -corner] $tc $vdd $vw $PATH [dict get $opt -netlist] [dict get $opt -cell] $FAULT]
  if {$np < round($NCYC * $TCLK / $GRID) + 1} {
    puts [join [concat $id 0 0 [lrepeat [expr {[llength $cols] - 11}] -] no] \t]
    if {$det ne ""} { puts $det "$id incomplete run: $np points" }
    continue
  }
  # time below vth of a waveform between t0 and t1, crossings interpolated
  proc tbelow {name t0 t1 vth} {
    upvar d d
    global GRID
    set w [dict get $d [string tolower $name]]
    set k0 [expr {round($t0 / $GRID)}]; set k1 [expr {round($t1 / $GRID)}]
    set tot 0.0
    for {set k $k0} {$k < $k1} {incr k} {
      set a [lindex $w $k]; set b [lindex $w [expr {$k + 1}]]
      if {$a < $vth && $b < $vth} { set tot [expr {$tot + $GRID}] } elseif {($a < $vth) != ($b < $vth)} {
        set x [expr {($vth - $a) / ($b - $a)}]
        set tot [expr {$tot + ($a < $vth ? $x : 1 - $x) * $GRID}]
      }
    }
    return $tot
  }
  proc wmin {name t0 t1} {
    upvar d d
    global GRID
    set w [dict get $d [string tolower $name]]
    return [tcl::mathfunc::min {*}[lrange $w [expr {round($t0 / $GRID)}] [expr {round($t1 / $GRID)}]]]
  }
  set ok 0; set tot 0
  set min1 1e9; set max0 -1e9
  set v0max -1e9; set v0min 1e9; set v1min 1e9; set v1max -1e9; set w0 -; set w1 -
  set wendmax -1e9; set wmin 1e9; set tudmin 1e9; set b1min 1e9; set b1max -1e9
  set crit0 [expr {$vdd - 0.75}]; set crit1 [expr {$vdd - 0.35}]
  set lvbad 0
  foreach row $plan {
    lassign $row cyc ty r p data
    set t0 [expr {$cyc * $TCLK}]
    if {$ty eq "W"} {
      set trel [expr {$PATH eq "real" && $r in [split $DROWS ,] ? $t0 + $WEF : $t0 + 9.5e-9}]
      for {set c 0} {$c < $C} {incr c} {
        # levels: on the real path only the cells written by a real level shifter and a real WBL driver
        if {$PATH eq "real" && ($r ni [split $DROWS ,] || $c ni [split $DCOLS ,])} continue
        set want [string index $data $c]
        set v [at v(sn_${r}_$c) [expr {$t0 + $TCLK}]]
        if {$want} {
          if {$v < $v1min} { set v1min $v; set w1 "$p r$r c$c" }
          set v1max [expr {max($v1max, $v)}]
          set b [at v(wbl$c) [expr {$trel - 0.25e-9}]]
          set b1min [expr {min($b1min, $b)}]; set b1max [expr {max($b1max, $b)}]
          if {$v < $crit1} { incr lvbad; if {$det ne ""} { puts $det "$id $p write row $r col $c: '1' written [format %.3f $v] V < [format %.3f $crit1]" } }
        } else {
          if {$v > $v0max} { set v0max $v; set w0 "$p r$r c$c" }
          set v0min [expr {min($v0min, $v)}]
          if {$v > $crit0} { incr lvbad; if {$det ne ""} { puts $det "$id $p write row $r col $c: '0' written [format %.3f $v] V > [format %.3f $crit0]" } }
        }
      }
      if {[dict exists $d v(wwl$r)]} {
        # lowest level over the underdrive window of the spec row (WE rise (50 %) + 1.5 ns .. WE fall; ref: the pulse)
        set tw0 [expr {$PATH eq "real" && $r in [split $DROWS ,] ? $t0 + $WER*1e-9 + 1.55e-9 : $t0 + 0.5e-9}]
        set wmin [expr {min($wmin, [wmin v(wwl$r) $tw0 $trel])}]
        set wendmax [expr {max($wendmax, [at v(wwl$r) [expr {$trel - 0.25e-9}]])}]
        set tudmin [expr {min($tudmin, [tbelow v(wwl$r) $t0 [expr {$t0 + $TCLK}] -0.2])}]
      }
    }
    if {$ty eq "R"} {
      set c -1
      foreach bit [read_cycle $t0 $data $C $ts $thr] {
        incr c
        lassign $bit want got drop vs
        incr tot
        if {$want} { set min1 [expr {min($min1, $drop)}] } else { set max0 [expr {max($max0, $drop)}] }
        if {$got == $want} { incr ok } elseif {$det ne ""} {
          puts $det "$id $p read row $r col $c wrote $want read $got drop [format %.4f $drop]"
        }
      }
    }
  }
  set margin [expr {$min1 - $max0}]
  set pass [expr {$ok == $tot && $tot > 0 && $lvbad == 0 && $margin >= 0.05}]
  puts [join [concat $id $ok $tot [fmt $v0max %.4f] [fmt $v0min %.4f] [fmt $v1min %.4f] [fmt $v1max %.4f] \
    [format %.3f $crit0] [format %.3f $crit1] [fmt $wendmax %.4f] [fmt $wmin %.4f] [fmt [expr {$tudmin*1e9}] %.2f] \
    [fmt $b1min %.4f] [fmt $b1max %.4f] [fmt [expr {$margin*1e3}] %.1f] [list $w0] [list $w1] [expr {$pass ? "yes" : "no"}]] \t]
}
if {$det ne ""} { close $det }
