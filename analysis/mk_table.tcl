#!/usr/bin/env tclsh
# Builds the committed device tables from the tagged ngspice output of the characterisation benches.
# usage: tclsh analysis/mk_table.tcl RAWDIR OUTDIR
#   RAWDIR holds wdev_<corner>.out, rdev_<corner>.out (corners tt ss ff sf fs) and wdev_mc.out (tt_mm).
# Writes OUTDIR/device_table.tsv (write device summary per corner/temp/VDD/L, with non-physical flags and
# the worst-of-40 mismatch factors), OUTDIR/read_table.tsv (read device gate capacitance) and
# OUTDIR/device_iv.tsv (I-V curves on SN = 0 .. 2.3 V in 0.1 V steps). Currents: A, positive = leaving
# the storage node; capacitances: F; charges: C.
lassign $argv raw out
set corners {tt ss ff sf fs}
proc g {x} { format %.4g $x }
proc lines {file} {
  set f [open $file]; set r {}
  foreach l [split [read $f] \n] { set l [string trim $l {" }]; if {$l ne ""} { lappend r $l } }
  close $f; return $r
}
# --- tt_mm: worst of 40 draws / nominal (draw-free tt) per temp and L
set mc {}
foreach l [lines $raw/wdev_mc.out] {
  if {[lindex $l 0] ne "MC"} continue
  lassign $l - tc sd wv vx
  dict lappend mc "$tc $wv $vx" [lrange $l 5 end]
}
set Ls {0.15 0.18 0.19 0.2 0.25 0.35 0.45 0.5 0.75 1 1.5 2 4}
array set iv {}; array set csn {}; array set qft {}
foreach c $corners {
  foreach l [lines $raw/wdev_$c.out] {
    switch -- [lindex $l 0] {
      IV  { lassign $l - tc vd L wv; set iv($c,$tc,$vd,$L,$wv) [lrange $l 5 end] }
      CSN { lassign $l - tc vd L vx v; set csn($c,$tc,$vd,$L,[expr {$vx == $vd ? "vdd" : $vx}]) $v }
      QFT { lassign $l - tc vd L vx v; set qft($c,$tc,$vd,$L,[expr {$vx == $vd ? "vdd" : $vx}]) $v }
    }
  }
}
set nom {}
foreach c $corners { foreach tc {27 85} { foreach vd {1.62 1.8 1.98} { foreach L $Ls {
  if {![info exists iv($c,$tc,$vd,$L,$vd)]} { error "missing IV $c $tc $vd $L" }
}}}}
# mismatch factors relative to tt nominal at 1.8 V (index 6 = 0.6 V, 18 = 1.8 V)
set mcf {}
foreach tc {27 85} {
  set k 0
  foreach L $Ls {
    set n1 [lindex $iv(tt,$tc,1.8,$L,1.8) 18]; set nw [lindex $iv(tt,$tc,1.8,$L,-0.3) 6]
    set m1 0; set mw 1e9
    foreach v [dict get $mc "$tc 1.8 1.8"] { set m1 [expr {max($m1, [lindex $v $k])}] }
    foreach v [dict get $mc "$tc -0.3 0.6"] { set mw [expr {min($mw, [lindex $v $k])}] }
    dict set mcf $tc $L [list [expr {$n1 > 1e-18 ? max(1.0, $m1/$n1) : 1.0}] [expr {min(1.0, $mw/$nw)}]]
    incr k
  }
}
set f [open $out/device_table.tsv w]
puts $f [join {corner temp_C vdd_V device W_um L_um ileak1_A ileak0_A ileak0_wblhi_A iw0_A csn_0p5_F csn_vdd_F qft_0p3_C qft_0p5_C qft_0p7_C qft_vdd_C mc40_leak1 mc40_write nonphys} \t]
set np {}
foreach c $corners { foreach tc {27 85} { foreach vd {1.62 1.8 1.98} {
  set prev ""
  foreach L $Ls {
    set h $iv($c,$tc,$vd,$L,$vd)
    # hold '1' at SN = VDD: index of VDD on the 0.1 V grid (1.62 -> 1.6, 1.98 -> 2.0)
    set iv1 [expr {int(round($vd*10))}]
    set i1 [lindex $h $iv1]; set i0 [expr {-[lindex $h 6]}]
    set iw [lindex $iv($c,$tc,$vd,$L,-0.3) 6]
    # '0' disturb: current into SN at 0.6 V with WBL = VDD
    set i0d [expr {-[lindex $iv($c,$tc,$vd,$L,wblhi) 6]}]
    # non-physical: off-current must not rise with L (x3 tolerance over the next shorter L) nor exceed 1 nA
    set why 0
    if {$i1 > 1e-9} { set why "ileak1=[g $i1]A>1nA" } elseif {$prev ne "" && $i1 > 3*$prev && $i1 > 1e-16} {
      set why "ileak1=[g $i1]A>3x_shorter_L([g $prev])" }
    if {$why ne 0} { lappend np [list $c $tc $vd $L $why] }
    set prev $i1
    lassign [dict get $mcf $tc $L] f1 fw
    puts $f [join [list $c $tc $vd pfet_01v8_hvt 0.42 $L [g $i1] [g $i0] [g $i0d] [g $iw] [g $csn($c,$tc,$vd,$L,0.5)] \
      [g $csn($c,$tc,$vd,$L,vdd)] [g $qft($c,$tc,$vd,$L,0.3)] [g $qft($c,$tc,$vd,$L,0.5)] \
      [g $qft($c,$tc,$vd,$L,0.7)] [g $qft($c,$tc,$vd,$L,vdd)] [format %.3f $f1] [format %.3f $fw] $why] \t]
  }
}}}
close $f
set f [open $out/device_iv.tsv w]
set hdr {corner temp_C vdd_V device L_um curve}
for {set i 0} {$i < 24} {incr i} { lappend hdr [format v%.1f [expr {$i/10.0}]] }
puts $f [join $hdr \t]
foreach c $corners { foreach tc {27 85} { foreach vd {1.62 1.8 1.98} {
  foreach L $Ls { foreach {wv name} [list $vd hold wblhi hold_wblhi -0.3 write300 -0.24 write240] {
    puts $f [join [concat [list $c $tc $vd pfet_01v8_hvt $L $name] [lmap x $iv($c,$tc,$vd,$L,$wv) {g $x}]] \t]
  }}
}}}
# read device
set rf [open $out/read_table.tsv w]
puts $rf [join {corner temp_C vdd_V device W_um L_um mode cg_0_F cg_0p5_F cg_1p0_F cg_vdd_F} \t]
foreach c $corners {
  array unset cg; array unset ird
  foreach l [lines $raw/rdev_$c.out] {
    switch -- [lindex $l 0] {
      CG  { lassign $l - tc vd rw vx v; lappend cg($tc,$vd,$rw) [g $v] }
      IRD { lassign $l - tc vd rw; set ird($tc,$vd,$rw) [lrange $l 4 end] }
    }
  }
  foreach tc {27 85} { foreach vd {1.62 1.8 1.98} {
    foreach {rw mode} [list $vd hold 0 read] {
      puts $rf [join [concat [list $c $tc $vd nfet_01v8_lvt 0.42 0.15 $mode] $cg($tc,$vd,$rw)] \t]
    }
    puts $f [join [concat [list $c $tc $vd nfet_01v8_lvt 0.15 read] [lmap x $ird($tc,$vd,0) {g $x}]] \t]
  }}
}
close $rf; close $f
set f [open $out/nonphysical.tsv w]
puts $f [join {corner temp_C vdd_V L_um reason} \t]
foreach r $np { puts $f [join $r \t] }
close $f
puts "device tables written to $out ([llength $np] non-physical bins)"
