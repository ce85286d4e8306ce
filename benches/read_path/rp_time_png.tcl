#!/usr/bin/env tclsh
# rp_time_png.tcl - plot of the read margin over time since the write (rp_margin_time.sh output): the
# differential at the latch inputs at SAE (signed towards the right answer) against t (us) for the stored '0'
# and '1' at each VDD, with the sense amplifier's 3-sigma offset and the 50 mV sa_resolve line.
# usage: tclsh rp_time_png.tcl MARGIN.tsv OFFSET_MV RETENTION_US OUT.png
#   RETENTION_US: the Release 2 retention figure of the same condition (voltage criterion), drawn as a marker.
set here [file dirname [file normalize [info script]]]
source [file join $here .. retention png.tcl]
lassign $argv mfile off tret out
if {[llength $argv] != 4} { puts stderr "usage: rp_time_png.tcl MARGIN.tsv OFFSET_MV RETENTION_US OUT.png"; exit 2 }
if {![file readable $mfile]} { puts stderr "rp_time_png: no margin table '$mfile'"; exit 2 }
foreach {n v} [list OFFSET_MV $off RETENTION_US $tret] { if {![string is double -strict $v] || $v < 0} { puts stderr "rp_time_png: $n '$v' must be a number >= 0"; exit 2 } }
set f [open $mfile]; set hdr 1; set D {}; set tmax 0; set mmax 0
foreach l [split [read $f] \n] {
  if {$hdr} { set hdr 0; continue }
  if {[string trim $l] eq ""} continue
  lassign [split $l \t] c T v t d sn ok m
  if {![string is double -strict $m]} { set m -100 }
  if {!$ok} { set m [expr {min($m, 0.0)}] }
  dict lappend D "$v $d" $t $m
  set tmax [expr {max($tmax, $t)}]; set mmax [expr {max($mmax, $m)}]
}
close $f
set W 900; set H 480; png::canvas $W $H
set x0 80; set x1 860; set y0 50; set y1 400
set mlo -50.0; set mhi [expr {50.0*ceil(($mmax + 10)/50.0)}]
proc X {t} { global x0 x1 tmax; expr {int($x0 + ($x1-$x0)*$t/$tmax)} }
proc Y {m} { global y0 y1 mlo mhi; set m [expr {max($mlo, min($mhi, $m))}]; expr {int($y1 - ($y1-$y0)*($m-$mlo)/($mhi-$mlo))} }
png::line $x0 $y1 $x1 $y1 {0 0 0}; png::line $x0 $y0 $x0 $y1 {0 0 0}
for {set m $mlo} {$m <= $mhi} {set m [expr {$m + 50}]} {
  set y [Y $m]; png::line [expr {$x0-5}] $y $x0 $y {0 0 0}; png::text [expr {$x0-50}] [expr {$y-6}] [format %.0f $m] 2
}
foreach fr {0 0.25 0.5 0.75 1} {
  set t [expr {$tmax*$fr}]; set x [X $t]; png::line $x $y1 $x [expr {$y1+5}] {0 0 0}; png::text [expr {$x-10}] [expr {$y1+10}] [format %.0f $t] 2
}
# reference lines: 0, the 3-sigma offset (red), 50 mV (grey), the Release 2 retention figure (purple, dashed)
png::line $x0 [Y 0] $x1 [Y 0] {0 0 0}
for {set x $x0} {$x < $x1} {incr x 8} { png::line $x [Y $off] [expr {$x+4}] [Y $off] {220 0 0} 2; png::line $x [Y 50] [expr {$x+4}] [Y 50] {150 150 150} 2 }
if {$tret <= $tmax} { set xr [X $tret]; for {set y $y0} {$y < $y1} {incr y 8} { png::line $xr $y $xr [expr {$y+4}] {140 0 160} 2 } }
set cols {{0 90 200} {0 160 60} {230 120 0} {120 60 0}}
set i 0
foreach k [lsort [dict keys $D]] {
  set rgb [lindex $cols [expr {$i % 4}]]
  set pts [dict get $D $k]; set px ""; set py ""
  foreach {t m} $pts {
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
png::text 20 450 "RED: SA 3-SIGMA OFFSET $off MV  GREY: 50 MV  PURPLE: RETENTION $tret US" 2
png::write $out.tmp
file rename -force $out.tmp $out
