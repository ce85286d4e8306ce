#!/usr/bin/env tclsh
# collect.tcl - WBL driver figures from benches/wbl_drv/run.sh output into the project's measured table,
# a report and the follower-range plot.
# usage: tclsh collect.tcl -dir OUT -measured MEAS.tsv -report REPORT.md [-plot PNG] [-hand HAND.tsv]
# Measured rows (one per corner and temperature, the worst VDD; `measured` = extracted netlist, `schematic`
# = schematic netlist at the same corner/temperature, "-" when the form did not run it):
#   wbl_follow_headroom  V   max over VDD of VDD - (top of the usable follower range, |VOUT-VIN| <= 10 mV)
#   wbl_drv_dc_gain      dB  min over VDD, open-loop gain at VIN = VDD - 0.45 V
#   wbl_drv_pm           deg min over VDD, phase margin with the WBL column attached (pass switch on)
#   wbl_settle           ns  max over VDD and both data values: data edge -> WBL within 10 mV of its target
#   wbl_drv_iq           uA  max over VDD, supply current of one column's driver, bias branch included
#   wbl_drv_offset_3sigma mV 3 sigma of VOUT - VIN over the MC seeds (VDD 1.8 V)
set O(-plot) ""; set O(-hand) ""
array set O $argv
foreach k {-dir -measured -report} { if {![info exists O($k)]} { puts stderr "collect: $k missing"; exit 2 } }
set dir $O(-dir)
# all bench rows: tag corner temp vdd key value
set R {}
foreach f [glob -nocomplain [file join $dir rcx *.tsv] [file join $dir sch *.tsv] [file join $dir mc_rcx *.tsv] [file join $dir mc_sch *.tsv]] {
    set h [open $f]
    foreach l [split [read -nonewline $h] \n] { if {$l ne ""} { lappend R [split $l \t] } }
    close $h
}
if {![llength $R]} { puts stderr "collect: no bench results under $dir"; exit 1 }
proc vals {tag c t key} {
    global R
    set out {}
    foreach r $R { lassign $r g cc tt v k x; if {$g eq $tag && $cc eq $c && $tt eq $t && $k eq $key} { lappend out [list $v $x] } }
    return $out
}
# a censored figure ">x" (not reached inside the simulated window: bench.tcl) is a lower bound: it ranks above
# every number <= x, and stays ">x" in the tables (spec_check fails it against an upper limit it cannot meet)
proc key {x} { if {[string index $x 0] eq ">"} { return [expr {[string range $x 1 end] + 1e-9}] }; return $x }
proc worse {a b how} { expr {$how eq "max" ? [key $a] > [key $b] : [key $a] < [key $b]} }
# worst over VDD: {value vdd}
proc worst {tag c t key how} {
    set best ""
    foreach p [vals $tag $c $t $key] {
        lassign $p v x
        if {$best eq "" || [worse $x [lindex $best 0] $how]} { set best [list $x $v] }
    }
    return $best
}
set rows {
    wbl_follow_headroom headroom_V max V
    wbl_drv_dc_gain dc_gain_dB min dB
    wbl_drv_pm pm_deg min deg
    wbl_settle {settle1_ns settle0_ns} max ns
    wbl_drv_iq iq_uA max uA
}
set corners {}; set temps {}
foreach r $R { lassign $r g c t; if {$c ni $corners} { lappend corners $c }; if {$t ni $temps} { lappend temps $t } }
set order {tt ss ff sf fs}
set corners [lmap c $order { expr {$c in $corners ? $c : [continue]} }]
set temps [lsort -real $temps]
set M {}
foreach c $corners {
    foreach t $temps {
        foreach {par keys how unit} $rows {
            set x {}; set s {}
            foreach k $keys {
                set a [worst rcx $c $t $k $how]; set b [worst sch $c $t $k $how]
                if {$a ne "" && ($x eq "" || [worse [lindex $a 0] [lindex $x 0] $how])} { set x $a }
                if {$b ne "" && ($s eq "" || [worse [lindex $b 0] [lindex $s 0] $how])} { set s $b }
            }
            if {$x eq ""} continue
            lappend M [list $par $c $t [lindex $x 0] $unit "rcx, worst VDD [lindex $x 1]" [expr {$s eq "" ? "-" : [lindex $s 0]}]]
        }
        set a [vals rcx $c $t vos_3sigma_mV]; set b [vals sch $c $t vos_3sigma_mV]
        set n [lindex [lindex [vals rcx $c $t vos_n] 0] 1]
        if {[llength $a]} {
            lappend M [list wbl_drv_offset_3sigma $c $t [lindex $a 0 1] mV "rcx, MC seeds 1..$n, VDD [lindex $a 0 0]" [expr {[llength $b] ? [lindex $b 0 1] : "-"}]]
        }
    }
}
set f [open $O(-measured).tmp w]
puts $f [join {parameter corner temp_C measured unit source schematic} \t]
foreach m $M { puts $f [join $m \t] }
close $f
file rename -force $O(-measured).tmp $O(-measured)

# ---- report ----
set r {}
lappend r "# WBL driver characterisation ([file tail [file normalize $dir]])" ""
lappend r "Extracted (rcx) figure first, schematic (sch) beside it; worst over VDD 1.62/1.8/1.98 V unless noted." ""
lappend r "| parameter | corner | T (C) | rcx | sch | unit | worst VDD |" "|---|---|---|---|---|---|---|"
foreach m $M { lassign $m p c t x u src s; regexp {VDD (\S+)} $src - v; lappend r "| $p | $c | $t | $x | $s | $u | $v |" }
lappend r "" "## Every figure per VDD (rcx / sch)" ""
set keys {range_lo_V range_hi_V headroom_V err_at_vw1_mV dc_gain_dB fu_MHz pm_deg settle1_ns settle0_ns err1_at_release_mV err0_at_release_mV sn_written1_V sn_written0_V iq_uA vout_op}
lappend r "| corner | T | VDD | [join $keys { | }] |" "|[string repeat {---|} [expr {[llength $keys]+3}]]"
foreach c $corners {
    foreach t $temps {
        set vs {}
        foreach rr $R { lassign $rr g cc tt v; if {$cc eq $c && $tt eq $t && $v ni $vs && $v ne "" && ![string match mc* $g]} { lappend vs $v } }
        foreach v [lsort -real $vs] {
            set cells {}
            foreach k $keys {
                set a [lindex [lmap p [vals rcx $c $t $k] { expr {[lindex $p 0] eq $v ? [lindex $p 1] : [continue]} }] 0]
                set b [lindex [lmap p [vals sch $c $t $k] { expr {[lindex $p 0] eq $v ? [lindex $p 1] : [continue]} }] 0]
                lappend cells "[expr {$a eq "" ? "-" : $a}] / [expr {$b eq "" ? "-" : $b}]"
            }
            lappend r "| $c | $t | $v | [join $cells { | }] |"
        }
    }
}
lappend r "" "## Offset MC (VOUT - VIN at VIN = VDD - 0.45 V)" "" "| netlist | corner | T | mean mV | sigma mV | 3 sigma mV | seeds |" "|---|---|---|---|---|---|---|"
foreach g {rcx sch} {
    foreach c $corners {
        foreach t $temps {
            set s [vals $g $c $t vos_sigma_mV]
            if {![llength $s]} continue
            lappend r "| $g | $c | $t | [lindex [vals $g $c $t vos_mean_mV] 0 1] | [lindex $s 0 1] | [lindex [vals $g $c $t vos_3sigma_mV] 0 1] | [lindex [vals $g $c $t vos_n] 0 1] |"
        }
    }
}
if {$O(-hand) ne "" && [file exists $O(-hand)]} {
    lappend r "" "## Hand analysis against simulation (tt, 27 C, VDD 1.8 V)" "" "| quantity | hand | rcx | sch | unit |" "|---|---|---|---|---|"
    set h [open $O(-hand)]; set hl [lrange [split [read -nonewline $h] \n] 1 end]; close $h
    set map {dc_gain dc_gain_dB fu fu_MHz pm pm_deg iq iq_uA headroom headroom_V settle1 settle1_ns offset_3sigma vos_3sigma_mV}
    foreach l $hl {
        lassign [split $l \t] q v u
        set a "-"; set b "-"
        if {[dict exists $map $q]} {
            set k [dict get $map $q]
            foreach {g var} {rcx a sch b} {
                foreach p [vals $g tt 27 $k] { if {[lindex $p 0] eq "1.8"} { set $var [lindex $p 1] } }
            }
        }
        lappend r "| $q | $v | $a | $b | $u |"
    }
}
set f [open $O(-report).tmp w]; puts $f [join $r \n]; close $f
file rename -force $O(-report).tmp $O(-report)

# ---- follower plot: VOUT vs VIN at tt 27 C, VDD 1.62 / 1.8 / 1.98, usable range marked ----
if {$O(-plot) ne ""} {
    source [file join [file dirname [file normalize [info script]]] .. retention png.tcl]
    set src [expr {[file exists [file join $dir rcx tt_dc_27_1.8.dat]] ? "rcx" : "sch"}]
    set W 640; set H 520; set x0 70; set y0 460; set pw 540; set ph 400
    png::canvas $W $H
    proc X {v} { global x0 pw; expr {$x0 + $v/2.0*$pw} }
    proc Y {v} { global y0 ph; expr {$y0 - $v/2.0*$ph} }
    png::line [X 0] [Y 0] [X 2] [Y 0] {0 0 0}; png::line [X 0] [Y 0] [X 0] [Y 2] {0 0 0}
    foreach g {0 0.5 1.0 1.5 2.0} {
        png::line [X $g] [Y 0] [X $g] [expr {[Y 0]+5}] {0 0 0}; png::text [expr {[X $g]-10}] [expr {[Y 0]+10}] $g 2
        png::line [X 0] [Y $g] [expr {[X 0]-5}] [Y $g] {0 0 0}; png::text 20 [expr {[Y $g]-7}] $g 2
        png::line [X $g] [Y 0] [X $g] [Y 2] {225 225 225}; png::line [X 0] [Y $g] [X 2] [Y $g] {225 225 225}
    }
    png::line [X 0] [Y 0] [X 2] [Y 2] {200 200 200}
    set colors {1.62 {200 30 30} 1.8 {30 130 30} 1.98 {30 30 200}}
    set ly 20
    foreach v {1.62 1.8 1.98} {
        set fn [file join $dir $src tt_dc_27_$v.dat]
        if {![file exists $fn]} continue
        set h [open $fn]; gets $h; set pts {}
        while {[gets $h l] >= 0} { if {[llength $l] >= 3} { lappend pts [lrange $l 0 2] } }
        close $h
        set rgb [dict get $colors $v]
        set prev ""
        foreach p $pts {
            lassign $p vi vo e
            if {$prev ne ""} { png::line [X [lindex $prev 0]] [Y [lindex $prev 1]] [X $vi] [Y $vo] $rgb 2 }
            set prev [list $vi $vo]
        }
        set lo [lindex [lindex [lmap p [vals $src tt 27 range_lo_V] { expr {[lindex $p 0] eq $v ? $p : [continue]} }] 0] 1]
        set hi [lindex [lindex [lmap p [vals $src tt 27 range_hi_V] { expr {[lindex $p 0] eq $v ? $p : [continue]} }] 0] 1]
        if {$lo ne "" && $hi ne ""} {
            # usable range: a bar under the axis and ticks at both ends; write-'1' level VDD - 0.45 as a cross
            set yb [expr {[Y 0] + 24 + 8*[lsearch {1.62 1.8 1.98} $v]}]
            png::line [X $lo] $yb [X $hi] $yb $rgb 3
            png::line [X $lo] [Y $lo] [X $lo] [expr {[Y $lo]+12}] $rgb 2
            png::line [X $hi] [Y $hi] [X $hi] [expr {[Y $hi]+12}] $rgb 2
            set w1 [expr {$v - 0.45}]
            png::line [expr {[X $w1]-5}] [expr {[Y $w1]-5}] [expr {[X $w1]+5}] [expr {[Y $w1]+5}] {0 0 0} 2
            png::line [expr {[X $w1]-5}] [expr {[Y $w1]+5}] [expr {[X $w1]+5}] [expr {[Y $w1]-5}] {0 0 0} 2
            png::text 90 $ly "VDD $v: USABLE $lo..$hi V" 2 $rgb
            incr ly 18
        }
    }
    png::text 90 $ly "X: WRITE-1 LEVEL VDD-0.45" 2
    png::text 250 [expr {$H-22}] "VIN (V), TT 27C, [string toupper $src]" 2
    png::text 4 4 "VOUT" 2
    png::write $O(-plot)
}
puts "collect: [llength $M] measured rows -> $O(-measured); report $O(-report)[expr {$O(-plot) ne "" ? "; plot $O(-plot)" : ""}]"
