#!/usr/bin/env tclsh
# collect.tcl - reads the RET/DIST lines of the retention runs and writes
#   -measured FILE  rows for signoff/spec_check.tcl (retention_voltage, retention_read, availability per
#                   corner/temp: worst over VDD and seeds of the held netlist (rcx; sch if rcx was not run),
#                   with the schematic figure, the hand prediction and their difference in extra columns);
#   -summary FILE   per netlist/corner/temp/VDD: worst and median of both criteria, written levels,
#                   disturbance, sorted (tsv);
#   -report FILE    readable tables (markdown) for docs/retention.md;
#   -seeds FILE     per-seed table of the worst corner/temp/VDD (both netlists);
#   -png FILE       retention distribution plot (per-seed Tret, CDF per corner, 27 and 85 C).
# Censored figures (no crossing within the window) print as ">HOLD", never as the number.
# usage: tclsh collect.tcl -hold 2000 -hand size_write.tsv [outputs] RUN.out...
set here [file dirname [file normalize [info script]]]
array set O {-hold 2000 -hand {} -measured {} -summary {} -report {} -seeds {} -png {} -label {}}
set files {}
for {set i 0} {$i < [llength $argv]} {incr i} {
  set a [lindex $argv $i]
  if {[string match -* $a]} { set O($a) [lindex $argv [incr i]] } else { lappend files $a }
}
set INF 1e99
proc tm {x} { expr {$x < 0 ? $::INF : $x*1e6} }   ;# seconds (-1 = censored) -> us
proc fmt {x} { if {$x >= $::INF} { return ">$::O(-hold)" }; format %.1f $x }
# median, printed: with an even count whose upper middle value is censored (> window) and the lower one not, the
# median is only bounded below, by (lower + window)/2: printed as ">that" (never the mean of a number and 1e99)
proc fmed {l} {
  set l [lsort -real $l]; set n [llength $l]
  if {$n % 2} { return [fmt [lindex $l [expr {$n/2}]]] }
  set lo [lindex $l [expr {$n/2-1}]]; set hi [lindex $l [expr {$n/2}]]
  if {$hi < $::INF} { return [fmt [expr {($lo + $hi)/2.0}]] }
  if {$lo >= $::INF} { return [fmt $hi] }
  return ">[format %.1f [expr {($lo + $::O(-hold))/2.0}]]"
}
proc avail {t} { if {$t >= $::INF} { return ">[format %.5f [expr {1 - 10e-9*128/($::O(-hold)*1e-6)}]]" }; if {$t <= 0} { return -inf }; format %.5f [expr {1 - 10e-9*128/($t*1e-6)}] }

# RET tag corner tc vd sd cell w W tv X tr X vr X iref X
set nls {}; set corners {}; set temps {}; set vdds {}
foreach f $files {
  set h [open $f]
  foreach l [split [read $h] \n] {
    set l [string trim $l {" }]
    if {[lindex $l 0] eq "RET" && [llength $l] == 17} {
      lassign $l - nl c tc vd sd cell
      foreach {k v} [lrange $l 7 end] { set R($nl,$c,$tc,$vd,$sd,$cell,$k) $v }
      lappend S($nl,$c,$tc,$vd) $sd
      foreach {var x} [list nls $nl corners $c temps $tc vdds $vd] { if {$x ni [set $var]} { lappend $var $x } }
    } elseif {[lindex $l 0] eq "DIST"} {
      lassign $l - nl c tc vd sd cell
      foreach {k v} [lrange $l 7 end] { set D($nl,$c,$tc,$vd,$cell,$k) $v }
    }
  }
  close $h
}
if {![llength $nls]} { puts stderr "collect: no RET lines in $files"; exit 1 }
set corners [lsort -command {apply {{a b} {expr {[lsearch {tt ss ff sf fs} $a] - [lsearch {tt ss ff sf fs} $b]}}}} $corners]
set temps [lsort -integer $temps]; set vdds [lsort -real $vdds]
set nls [lsort $nls]
set held [expr {"rcx" in $nls ? "rcx" : [lindex $nls 0]}]

# per seed: retention of the column = worst cell (both data, both columns)
foreach key [array names S] {
  lassign [split $key ,] nl c tc vd
  set S($key) [lsort -integer -unique $S($key)]
  foreach q {tv tr} { set L($key,$q) {} }
  set L($key,v1w) {}; set L($key,v0w) {}
  foreach sd $S($key) {
    foreach q {tv tr} {
      set t $INF
      foreach cell {a1 b1 a0 b0} { set t [expr {min($t, [tm $R($nl,$c,$tc,$vd,$sd,$cell,$q)])}] }
      set T($key,$sd,$q) $t; lappend L($key,$q) $t
    }
    # data-resolved worst: '1' cells (a1 b1), '0' cells (a0 b0)
    foreach d {1 0} { foreach q {tv tr} {
      set t $INF; foreach x {a b} { set t [expr {min($t, [tm $R($nl,$c,$tc,$vd,$sd,$x$d,$q)])}] }
      set T($key,$sd,$q$d) $t
    }}
    lappend L($key,v1w) {*}[lmap x {a1 b1} { set R($nl,$c,$tc,$vd,$sd,$x,w) }]
    lappend L($key,v0w) {*}[lmap x {a0 b0} { set R($nl,$c,$tc,$vd,$sd,$x,w) }]
    set T($key,$sd,tret) [expr {min($T($key,$sd,tv), $T($key,$sd,tr))}]
  }
}
proc worst {nl c tc q} {
  global L vdds
  set t $::INF
  foreach vd $vdds { if {[info exists L($nl,$c,$tc,$vd,$q)]} { set t [expr {min($t, [::tcl::mathfunc::min {*}$L($nl,$c,$tc,$vd,$q)])}] } }
  return $t
}
# hand prediction (size_write.tsv): parameter corner temp_C measured
set H {}
if {$O(-hand) ne "" && [file exists $O(-hand)]} {
  set h [open $O(-hand)]; set hdr {}
  foreach l [split [read $h] \n] {
    if {$l eq ""} continue
    set cc [split $l \t]
    if {$hdr eq ""} { set hdr $cc; continue }
    dict set H [lindex $cc 0],[lindex $cc 1],[lindex $cc 2] [lindex $cc 3]
  }
  close $h
}
proc hnum {x} { if {[string match >* $x]} { return $::INF }; return $x }
proc diffpct {m h} {
  if {$h eq "" || ![string is double -strict [hnum $h]]} { return - }
  set h [hnum $h]
  if {$m >= $::INF && $h >= $::INF} { return "both censored" }
  if {$m >= $::INF || $h >= $::INF} { return "one censored" }
  format %+.0f [expr {100.0*($m-$h)/$h}]
}

set nseed [llength $S([lindex [array names S] 0])]
if {$O(-measured) ne ""} {
  set o [open $O(-measured).tmp w]
  puts $o [join {parameter corner temp_C measured unit source schematic hand diff_pct replaces} \t]
  foreach c $corners { foreach tc $temps {
    foreach {p q} {retention_voltage tv retention_read tr} {
      set m [worst $held $c $tc $q]
      set sch [expr {"sch" in $nls && $held ne "sch" ? [fmt [worst sch $c $tc $q]] : "-"}]
      set hv [expr {[dict exists $H $p,$c,$tc] ? [dict get $H $p,$c,$tc] : ""}]
      set hd [expr {$hv eq "" ? "-" : ($hv eq "2000.0" ? ">2000" : $hv)}]
      puts $o [join [list $p $c $tc [fmt $m] us "retention bench $held $O(-label) worst of $nseed seeds x VDD [join $vdds /]" $sch $hd [diffpct $m $hv] "size_write.tcl*"] \t]
    }
    set m [expr {min([worst $held $c $tc tv], [worst $held $c $tc tr])}]
    set sch [expr {"sch" in $nls && $held ne "sch" ? [avail [expr {min([worst sch $c $tc tv], [worst sch $c $tc tr])}]] : "-"}]
    set hv [expr {[dict exists $H availability,$c,$tc] ? [dict get $H availability,$c,$tc] : "-"}]
    puts $o [join [list availability $c $tc [avail $m] - "1-10ns*128/Tret, Tret = min(retention_voltage, retention_read) of the $held retention bench" $sch $hv - "size_write.tcl*"] \t]
  }}
  close $o; file rename -force $O(-measured).tmp $O(-measured)
}
# summary per netlist/corner/temp/VDD
set rows {}
foreach nl $nls { foreach c $corners { foreach tc $temps { foreach vd $vdds {
  set key $nl,$c,$tc,$vd
  if {![info exists L($key,tv)]} continue
  set dv {}
  foreach n {b1 a0} { foreach q {step dnbr dtog} { lappend dv [expr {[info exists D($key,$n,$q)] ? [format %.3g $D($key,$n,$q)] : "-"}] } }
  lappend rows [list $nl $c $tc $vd [llength $S($key)] \
    [fmt [::tcl::mathfunc::min {*}$L($key,tv)]] [fmed $L($key,tv)] \
    [fmt [::tcl::mathfunc::min {*}$L($key,tr)]] [fmed $L($key,tr)] \
    [format %.3f [::tcl::mathfunc::min {*}$L($key,v1w)]] [format %.3f [::tcl::mathfunc::max {*}$L($key,v0w)]] {*}$dv]
}}}}
set shdr {netlist corner temp_C vdd_V seeds tv_worst_us tv_median_us tr_worst_us tr_median_us V1w_min_V V0w_max_V step1_V rate1_nbr_V rate1_tog_V step0_V rate0_nbr_V rate0_tog_V}
if {$O(-summary) ne ""} {
  set o [open $O(-summary) w]; puts $o [join $shdr \t]
  foreach r $rows { puts $o [join $r \t] }
  close $o
}
# worst conditions of the held netlist: smallest worst-of-seeds Tret overall, and at each temperature
proc tret_min {key} { global L; expr {min([::tcl::mathfunc::min {*}$L($key,tv)], [::tcl::mathfunc::min {*}$L($key,tr)])} }
set wkeys {}; set wk ""
foreach sel [concat all $temps] {
  set best ""; set bt 0
  foreach key [lsort [array names S $held,*]] {
    lassign [split $key ,] nl c tc vd
    if {$sel ne "all" && $tc != $sel} continue
    set t [tret_min $key]
    if {$best eq "" || $t < $bt} { set best $key; set bt $t }
  }
  if {$sel eq "all"} { set wk $best }
  if {$best ne "" && $best ni $wkeys} { lappend wkeys $best }
}
if {$O(-seeds) ne ""} {
  set o [open $O(-seeds) w]
  puts $o "# per-seed retention at the worst conditions of $held (smallest worst-of-seeds Tret overall and per temperature: [join [lmap k $wkeys {string map {, " "} [join [lrange [split $k ,] 1 end] ,]}] {; }]); us, '>$O(-hold)' = not reached in the window, 0 = written level already past the criterion"
  puts $o [join {netlist corner temp_C vdd_V seed V1w_min_V V0w_max_V tv_1_us tv_0_us tr_1_us tr_0_us Tret_us} \t]
  foreach k $wkeys {
    lassign [split $k ,] - c tc vd
    foreach nl $nls {
      set key $nl,$c,$tc,$vd
      if {![info exists S($key)]} continue
      foreach sd $S($key) {
        set v1 [expr {min($R($nl,$c,$tc,$vd,$sd,a1,w), $R($nl,$c,$tc,$vd,$sd,b1,w))}]
        set v0 [expr {max($R($nl,$c,$tc,$vd,$sd,a0,w), $R($nl,$c,$tc,$vd,$sd,b0,w))}]
        puts $o [join [list $nl $c $tc $vd $sd [format %.3f $v1] [format %.3f $v0] [fmt $T($key,$sd,tv1)] [fmt $T($key,$sd,tv0)] [fmt $T($key,$sd,tr1)] [fmt $T($key,$sd,tr0)] [fmt $T($key,$sd,tret)]] \t]
      }
    }
  }
  close $o
}
if {$O(-report) ne ""} {
  set o [open $O(-report) w]
  puts $o "Retention per corner/temp/VDD (us; '>$O(-hold)' = not reached in the $O(-hold) us window; worst and median over seeds; active hold: neighbours written the adverse data continuously)\n"
  puts $o "| corner | T | VDD | [join [lmap nl $nls {set nl "$nl volt worst / median | $nl read worst / median"}] { | }] | V0w max ($held) | V1w min ($held) | coupling step '0' / '1' ($held, V) |"
  puts $o "|[string repeat ---| [expr {6 + 2*[llength $nls]}]]"
  foreach c $corners { foreach tc $temps { foreach vd $vdds {
    set line "| $c | $tc | $vd |"
    foreach nl $nls {
      foreach r $rows { if {[lrange $r 0 3] eq [list $nl $c $tc $vd]} { append line " [lindex $r 5] / [lindex $r 6] | [lindex $r 7] / [lindex $r 8] |" } }
    }
    foreach r $rows { if {[lrange $r 0 3] eq [list $held $c $tc $vd]} { append line " [lindex $r 10] | [lindex $r 9] | [lindex $r 14] / [lindex $r 11] |" } }
    puts $o $line
  }}}
  puts $o "\nWorst over VDD per corner/temp against the hand prediction (analysis/size_write.tcl, worst VDD, tt_mm worst-of-40 factors)\n"
  puts $o "| corner | T | volt $held | volt sch | volt hand | read $held | read sch | read hand | availability $held |"
  puts $o "|---|---|---|---|---|---|---|---|---|"
  foreach c $corners { foreach tc $temps {
    set line "| $c | $tc |"
    foreach {p q} {retention_voltage tv retention_read tr} {
      set hv [expr {[dict exists $H $p,$c,$tc] ? [dict get $H $p,$c,$tc] : "-"}]
      if {$hv eq "2000.0"} { set hv ">2000" }
      append line " [fmt [worst $held $c $tc $q]] | [expr {"sch" in $nls ? [fmt [worst sch $c $tc $q]] : "-"}] | $hv |"
    }
    append line " [avail [expr {min([worst $held $c $tc tv], [worst $held $c $tc tr])}]] |"
    puts $o $line
  }}
  set mx {}
  foreach i {11 12 13 14 15 16} { dict set mx $i [::tcl::mathfunc::max {*}[lmap r $rows {expr {[string is double -strict [lindex $r $i]] ? [lindex $r $i] : -1e9}}]] }
  set mn {}
  foreach i {12 13 15 16} { dict set mn $i [::tcl::mathfunc::min {*}[lmap r $rows {expr {[string is double -strict [lindex $r $i]] ? [lindex $r $i] : 1e9}}]] }
  puts $o "\nDisturbance (seed 1, V, towards failure) over all conditions: neighbour-data coupling step '1' up to [format %.3g [dict get $mx 11]], '0' up to [format %.3g [dict get $mx 14]];\
 per-cycle drift in the periodic state: '1' nbr [format %.2g [dict get $mn 12]]..[format %.2g [dict get $mx 12]], tog [format %.2g [dict get $mn 13]]..[format %.2g [dict get $mx 13]];\
 '0' nbr [format %.2g [dict get $mn 15]]..[format %.2g [dict get $mx 15]], tog [format %.2g [dict get $mn 16]]..[format %.2g [dict get $mx 16]] V/cycle"
  puts $o "worst condition: [string map {, " "} $wk]"
  close $o
}
if {$O(-png) ne ""} {
  source $here/png.tcl
  set W 900; set Hh 450; png::canvas $W $Hh
  set col {tt {0 0 0} ss {0 90 200} ff {210 30 30} sf {0 150 60} fs {200 120 0}}
  set lo 0.0; set hi [expr {log10($O(-hold))}]
  set pan 0
  foreach tc $temps {
    set x0 [expr {70 + $pan*430}]; set x1 [expr {$x0 + 360}]; set y0 60; set y1 360
    png::line $x0 $y1 $x1 $y1 {0 0 0}; png::line $x0 $y0 $x0 $y1 {0 0 0}
    foreach d {0 1 2 3} { set x [expr {$x0 + ($x1-$x0)*$d/$hi}]; if {$d <= $hi} { png::line $x $y1 $x [expr {$y1+5}] {0 0 0}; png::text [expr {$x-8}] [expr {$y1+10}] [expr {int(pow(10,$d))}] 2 } }
    foreach fr {0 0.5 1} { set y [expr {$y1 - ($y1-$y0)*$fr}]; png::line [expr {$x0-5}] $y $x0 $y {0 0 0}; png::text [expr {$x0-40}] [expr {$y-6}] $fr 2 }
    png::text [expr {$x0+60}] [expr {$y1+32}] "TRET (US), LOG" 2
    png::text [expr {$x0+10}] 20 "$held $tc C: CDF OF TRET PER SEED" 2
    # limit (brief) and goal
    foreach {lim rgb} [list [expr {$tc == 27 ? 200 : 20}] {150 150 150} [expr {$tc == 27 ? 2000 : 200}] {120 0 160}] {
      set x [expr {$x0 + ($x1-$x0)*log10($lim)/$hi}]
      for {set y $y0} {$y < $y1} {incr y 6} { png::line $x $y $x [expr {$y+3}] $rgb }
    }
    set li 0
    foreach c $corners {
      # per seed: worst over VDD of min(tv, tr)
      set ts {}
      foreach sd $S($held,$c,$tc,[lindex $vdds 0]) {
        set t $INF; foreach vd $vdds { if {[info exists T($held,$c,$tc,$vd,$sd,tret)]} { set t [expr {min($t, $T($held,$c,$tc,$vd,$sd,tret))}] } }
        lappend ts $t
      }
      set ts [lsort -real $ts]; set n [llength $ts]
      set px $x0; set py $y1; set i 0
      foreach t $ts {
        incr i
        if {$t >= $INF} break
        set x [expr {$x0 + ($x1-$x0)*max(0.0, min($hi, log10(max($t, 1.0))))/$hi}]
        set y [expr {$y1 - ($y1-$y0)*double($i)/$n}]
        png::line $px $py $x $py [dict get $col $c] 2; png::line $x $py $x $y [dict get $col $c] 2
        set px $x; set py $y
      }
      png::line $px $py $x1 $py [dict get $col $c] 2
      set cens 0; foreach t $ts { if {$t >= $INF} { incr cens } }
      png::text [expr {$x0+10}] [expr {$y0+6+$li*18}] "$c: $cens/$n >$O(-hold) US" 2 [dict get $col $c]
      incr li
    }
    incr pan
  }
  png::text 20 425 "GREY: BRIEF LIMIT  PURPLE: GOAL  WORST VDD PER SEED, BOTH CRITERIA" 2
  png::write $O(-png)
}
