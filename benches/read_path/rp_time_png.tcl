#!/usr/bin/env tclsh
# rp_time_png.tcl - plot of the read margin over time since the write (rp_margin_time.sh output): the
# differential at the latch inputs at SAE (signed towards the right answer; a wrong read drawn at <= 0) against t
# (us) for the stored '0' and '1' at each VDD, with the sense amplifier's 3-sigma offset and the 50 mV line.
# Extracted read-path blocks (the figure held): solid lines with markers; schematic blocks (columns ok_sch /
# margin_mV_sch, when present): dashed lines of the same colour.
# usage: tclsh rp_time_png.tcl MARGIN.tsv OFFSET_MV RETENTION_US OUT.png [XMAX_US]
#   RETENTION_US: the voltage-criterion retention of the same cell (retention bench), drawn as a marker.
#   XMAX_US: the time axis ends there (default: the last time of the table).
set here [file dirname [file normalize [info script]]]
source [file join $here .. retention png.tcl]
if {[llength $argv] ni {4 5}} { puts stderr "usage: rp_time_png.tcl MARGIN.tsv OFFSET_MV RETENTION_US OUT.png \[XMAX_US\]"; exit 2 }
lassign $argv mfile off tret out xmax
if {![file readable $mfile]} { puts stderr "rp_time_png: no margin table '$mfile'"; exit 2 }
foreach {n v} [list OFFSET_MV $off RETENTION_US $tret] { if {![string is double -strict $v] || $v < 0} { puts stderr "rp_time_png: $n '$v' must be a number >= 0"; exit 2 } }
if {$xmax ne "" && (![string is double -strict $xmax] || $xmax <= 0)} { puts stderr "rp_time_png: XMAX_US '$xmax' must be a number > 0"; exit 2 }
set f [open $mfile]; set hdr [split [gets $f] \t]; set D {}; set S {}; set tmax 0; set mmax 0
if {[lrange $hdr 0 7] ne {corner temp_C vdd t_us data sn_V ok margin_mV}} { puts stderr "rp_time_png: '$mfile' is not an rp_margin_time.sh margin table"; exit 2 }
proc mv {ok m} { if {![string is double -strict $m]} { return "" }; if {$ok ne "1"} { return [expr {min($m, 0.0)}] }; return $m }
foreach l [split [read $f] \n] {
  if {[string trim $l] eq ""} continue
  lassign [split $l \t] c T v t d sn ok m oks ms
  set x [mv $ok $m]; if {$x eq ""} { set x -100 }
  dict lappend D "$v $d" $t $x
  set y [mv $oks $ms]; if {$y ne ""} { dict lappend S "$v $d" $t $y; set mmax [expr {max($mmax, $y)}] }
  set tmax [expr {max($tmax, $t)}]; set mmax [expr {max($mmax, $x)}]
}
close $f
if {$xmax ne ""} { set tmax $xmax }
set W 900; set H 500; png::canvas $W $H
set x0 80; set x1 860; set y0 50; set y1 400
set mlo -50.0; set mhi [expr {50.0*ceil(($mmax + 10)/50.0)}]
proc X {t} { global x0 x1 tmax; expr {int($x0 + ($x1-$x0)*min($t,$tmax)/$tmax)} }
proc Y {m} { global y0 y1 mlo mhi; set m [expr {max($mlo, min($mhi, $m))}]; expr {int($y1 - ($y1-$y0)*($m-$mlo)/($mhi-$mlo))} }
png::line $x0 $y1 $x1 $y1 {0 0 0}; png::line $x0 $y0 $x0 $y1 {0 0 0}
for {set m $mlo} {$m <= $mhi} {set m [expr {$m + 50}]} {
  set y [Y $m]; png::line [expr {$x0-5}] $y $x0 $y {0 0 0}; png::text [expr {$x0-50}] [expr {$y-6}] [format %.0f $m] 2
}
foreach fr {0 0.25 0.5 0.75 1} {
  set t [expr {$tmax*$fr}]; set x [X $t]; png::line $x $y1 $x [expr {$y1+5}] {0 0 0}; png::text [expr {$x-10}] [expr {$y1+10}] [format %.0f $t] 2
}
# reference lines: 0, the 3-sigma offset (red), 50 mV (grey), the voltage-criterion retention (purple, dashed)
png::line $x0 [Y 0] $x1 [Y 0] {0 0 0}
for {set x $x0} {$x < $x1} {incr x 8} { png::line $x [Y $off] [expr {$x+4}] [Y $off] {220 0 0} 2; png::line $x [Y 50] [expr {$x+4}] [Y 50] {150 150 150} 2 }
if {$tret <= $tmax} { set xr [X $tret]; for {set y $y0} {$y < $y1} {incr y 8} { png::line $xr $y $xr [expr {$y+4}] {140 0 160} 2 } }
set cols {{0 90 200} {0 160 60} {230 120 0} {120 60 0}}
set i 0
foreach k [lsort [dict keys $D]] {
  set rgb [lindex $cols [expr {$i % 4}]]
  # schematic blocks: dashed
  if {[dict exists $S $k]} {
    set px ""
    foreach {t m} [dict get $S $k] {
      if {$t > $tmax} break
      set x [X $t]; set y [Y $m]
      if {$px ne ""} {
        set n [expr {max(1, int(hypot($x-$px, $y-$py)/6))}]
        for {set j 0} {$j < $n} {incr j 2} {
          png::line [expr {$px + ($x-$px)*$j/$n}] [expr {$py + ($y-$py)*$j/$n}] [expr {$px + ($x-$px)*($j+1)/$n}] [expr {$py + ($y-$py)*($j+1)/$n}] $rgb 1
        }
      }
      set px $x; set py $y
    }
  }
  set px ""; set py ""
  foreach {t m} [dict get $D $k] {
    if {$t > $tmax} break
    set x [X $t]; set y [Y $m]
    png::rect [expr {$x-2}] [expr {$y-2}] [expr {$x+2}] [expr {$y+2}] $rgb
    if {$px ne ""} { png::line $px $py $x $y $rgb 2 }
    set px $x; set py $y
  }
  lassign $k v d
  png::text [expr {$x0+480}] [expr {$y0+6+$i*18}] "VDD $v STORED $d" 2 $rgb
  incr i
}
png::text [expr {$x0+10}] 20 "READ MARGIN AT SAE VS TIME SINCE WRITE (MV)" 2
png::text [expr {$x0+250}] [expr {$y1+32}] "TIME SINCE WRITE (US)" 2
png::text 20 452 "SOLID: EXTRACTED BLOCKS  DASHED: SCHEMATIC BLOCKS" 2
png::text 20 474 "RED: SA 3-SIGMA OFFSET $off MV  GREY: 50 MV  PURPLE: RETENTION $tret US" 2
png::write $out.tmp
file rename -force $out.tmp $out
