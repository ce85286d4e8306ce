#!/usr/bin/env tclsh
# floorplan_2t.tcl - rule-based floorplan of the 2T gain cell and its area against our logic-rule 6T.
#
# Devices: write pfet_01v8_hvt (W Ww, L Lw; gate WWL, terminals WBL and SN) in an nwell; read
# nfet_01v8_lvt (W Wr, L Lr; gate SN, terminals RBL and RWL). Every number comes from lib/rules.tcl.
#
# Floorplan (diffusion vertical, poly horizontal; the array mirrors cells in x and in y):
#   x: | 1/2 p-p space | write p diff | gap: nwell edge, SN poly contact | read n diff | 1/2 outer space |
#      x-mirrored neighbours share one nwell (their write strips face each other) and face each other
#      with their read strips on the other side.
#   y: the write strip has WBL on the y=0 edge (contact shared with the y-mirrored row), the WWL gate,
#      and the SN contact; the WWL poly runs along the row, so it crosses the read column too: the read
#      strip must keep poly.4 clear of it and lives above it: RWL end contact, read gate (SN poly, taken
#      left into the gap to its poly contact, li to the SN contact), RBL contact on the y=H edge (shared).
#   Column lines WBL/RBL in metal2, RWL in metal1, WWL in poly: the metal fits easily in this pitch.
#   Array taps are in strap columns, as for the 6T pitch (not counted in either cell).
#
# usage: tclsh analysis/floorplan_2t.tcl [-Lw um] [-Ww um] [-Lr um] [-Wr um] [-tsv FILE] [-meta FILE]
#   Lw default: the write-device L chosen by analysis/size_write.tcl (read from analysis/write_device.tsv
#   or build/reports/size_write.txt when present), else 0.35 um. The 6T pitch is read from
#   build/cells/sram6t_ref/sram6t_ref.meta (or -meta) and cross-checked by the same frame computation
#   (blocks/sram6t.tcl sourced in tclsh); without the .meta the computed frame is used.
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
namespace eval ::uct {}
source [file join $root lib rules.tcl]
source [file join $root lib util.tcl]
source [file join $root lib mos.tcl]
source [file join $root blocks sram6t.tcl]

proc R {n} { ::uct::rules::get $n }
interp alias {} um {} ::uct::um
proc nmv {v} { expr {int(round($v*1000.0))} }

# ---- inputs ----
array set A {-Lw "" -Ww 0.42 -Lr 0.15 -Wr 0.42 -tsv "" -meta ""}
foreach {k v} $argv {
    if {![info exists A($k)]} { puts stderr "floorplan_2t: unknown option $k"; exit 2 }
    set A($k) $v
}
set lsrc "parameter (-Lw)"
if {$A(-Lw) eq ""} {
    set A(-Lw) 0.35; set lsrc "default 0.35 um (no size_write result found)"
    set wd [file join $root analysis write_device.tsv]
    set sw [file join $root build reports size_write.txt]
    if {[file exists $wd]} {
        set f [open $wd]; set lines [split [string trim [read $f]] \n]; close $f
        set hdr [split [lindex $lines 0] \t]; set row [split [lindex $lines 1] \t]
        foreach h $hdr v $row {
            if {$h in {L_um L}} { set A(-Lw) $v; set lsrc "analysis/write_device.tsv" }
            if {$h in {W_um W}} { set A(-Ww) $v }
        }
    } elseif {[file exists $sw]} {
        set f [open $sw]; set t [read $f]; close $f
        if {[regexp {(?:chosen|forced): L = ([0-9.]+) um, W = ([0-9.]+) um} $t -> l w] && [regexp {RESULT: PASS} $t]} {
            set A(-Lw) $l; set A(-Ww) $w; set lsrc "build/reports/size_write.txt (size_write.tcl result)"
        }
    }
}
set Lw [nmv $A(-Lw)]; set Ww [nmv $A(-Ww)]; set Lr [nmv $A(-Lr)]; set Wr [nmv $A(-Wr)]
foreach {n v m} [list Lw $Lw pfet_01v8_hvt Lr $Lr nfet_01v8_lvt] {
    if {$v < [::uct::rules::lmin $m]} { puts stderr "floorplan_2t: $n below Lmin of $m"; exit 2 }
}
foreach {n v} [list Ww $Ww Wr $Wr] {
    if {$v < [R mos_w_min]} { puts stderr "floorplan_2t: $n below [::uct::rules::cite mos_w_min]"; exit 2 }
}
puts "2T gain cell floorplan: write pfet_01v8_hvt W=[um $Ww] L=[um $Lw] ($lsrc), read nfet_01v8_lvt W=[um $Wr] L=[um $Lr]"

proc term {label v rule} {
    puts [format "  %-58s %6s um  %s" $label [um $v] $rule]
    return $v
}
proc maxterm {label args} {
    # args: {value rule-text} pairs; returns the largest, prints all
    set best 0
    foreach {v why} $args { if {$v > $best} { set best $v } }
    set parts [lmap {v why} $args {format "%s %s" [um $v] $why}]
    puts [format "  %-58s %6s um  max(%s)" $label [um $best] [join $parts {, }]]
    return $best
}

# ---- x ----
puts "x pitch (one cell of an x-mirrored pair):"
set x 0
incr x [term "half p-p space in the shared nwell" [expr {[R diff_s]/2}] "[::uct::rules::id diff_s]/2"]
incr x [term "write p diff (W)" $Ww "Ww"]
set g_well [expr {[R nwell_enc_pdiff] + [R nwell_s_ndiff]}]
set g_pc [expr {[R plicon_s_pdiff] + [R licon_w] + [R plicon_s_diff]}]
incr x [maxterm "gap p diff -> n diff" $g_well "[::uct::rules::id nwell_enc_pdiff]+[::uct::rules::id nwell_s_ndiff] nwell" \
    $g_pc "[::uct::rules::id plicon_s_pdiff]+[::uct::rules::id licon_w]+[::uct::rules::id plicon_s_diff] SN poly contact"]
incr x [term "read n diff (W)" $Wr "Wr"]
incr x [maxterm "half outer space to the mirrored read strip" [expr {[R diff_s]/2}] "[::uct::rules::id diff_s]/2" \
    [expr {[R poly_endcap] + [R poly_s]/2}] "[::uct::rules::id poly_endcap]+[::uct::rules::id poly_s]/2 read-gate endcaps"]
puts "  sum x = [um $x] um"

# ---- y ----
set c [R licon_w]; set g 60; set sd [expr {$c + 2*$g}]
set endc [expr {$g + $c + [R diff_enc_licon]}]
puts "y pitch (one cell of a y-mirrored pair), the tallest of three stacks:"
puts " write strip:"
set yp 0
incr yp [term "WBL contact, half (shared with the mirrored row)" [expr {$sd/2}] "(licon.1 + 2 x licon.11 rounded 0.06)/2"]
incr yp [term "write gate (Lw)" $Lw "Lw"]
incr yp [term "SN contact at the strip end" $endc "0.06 + [::uct::rules::id licon_w] + [::uct::rules::id diff_enc_licon]"]
incr yp [term "half diff space to the mirrored row's SN end" [expr {[R diff_s]/2}] "[::uct::rules::id diff_s]/2"]
puts "  = [um $yp] um"
puts " read strip (WWL poly crosses the read column at the write gate's height):"
set yn 0
incr yn [term "WBL half + WWL poly band" [expr {$sd/2 + $Lw}] "as the write strip"]
incr yn [term "read diff clear of WWL poly" [R poly_s_diff] [::uct::rules::id poly_s_diff]]
incr yn [term "RWL contact at the strip end" $endc "0.06 + licon.1 + licon.5a"]
incr yn [term "read gate (Lr)" $Lr "Lr"]
incr yn [term "RBL contact, half (shared with the mirrored row)" [expr {$sd/2}] "as WBL"]
puts "  = [um $yn] um"
puts " SN poly contact pad in the gap (licon + 0.05 poly enclosure in y):"
set yc 0
incr yc [term "WBL half + WWL poly band" [expr {$sd/2 + $Lw}] ""]
incr yc [term "poly space WWL -> SN pad" [R poly_s] [::uct::rules::id poly_s]]
incr yc [term "SN pad" [expr {$c + 2*[R poly_enc_licon]}] "[::uct::rules::id licon_w] + 2 x [::uct::rules::id poly_enc_licon]"]
incr yc [term "half poly space to the mirrored row's SN pad" [expr {[R poly_s]/2}] "[::uct::rules::id poly_s]/2"]
puts "  = [um $yc] um"
set y [expr {max($yp, $yn, $yc)}]
set dom [lindex {"write strip" "read strip" "SN pad"} [lsearch [list $yp $yn $yc] $y]]
puts "  y = max([um $yp], [um $yn], [um $yc]) = [um $y] um ($dom)"
set a2 [expr {$x * $y / 1.0e6}]
puts [format "2T pitch %s x %s um = %.4f um^2" [um $x] [um $y] $a2]

# ---- 6T reference ----
set p6 {wpd 0.64 wpg 0.42 wpu 0.42 l 0.15}
set fr [::uct::sram6t::frame [::uct::sram6t::check $p6]]
set cx6 [dict get $fr W]; set cy6 [dict get $fr H]
set src6 "computed (blocks/sram6t.tcl frame, $p6)"
set meta $A(-meta)
if {$meta eq ""} { set meta [file join $root build cells sram6t_ref sram6t_ref.meta] }
if {[file exists $meta]} {
    set f [open $meta]; set md [read $f]; close $f
    lassign [dict get $md pitch_um] mx my
    if {[nmv $mx] != $cx6 || [nmv $my] != $cy6} {
        puts stderr "floorplan_2t: $meta pitch {$mx $my} differs from the computed frame {[um $cx6] [um $cy6]} (stale cell?)"
        exit 1
    }
    set src6 "[file tail $meta] (signed-off cell sram6t_ref), equals the computed frame"
}
set a6 [expr {$cx6 * $cy6 / 1.0e6}]
set ratio [expr {$a2 / $a6}]
puts [format "6T pitch %s x %s um = %.4f um^2 (%s)" [um $cx6] [um $cy6] $a6 $src6]
puts [format "ratio 2T/6T = %.1f %% (brief: <= 60 %%) -> %s" [expr {100*$ratio}] [expr {$ratio <= 0.60 ? "PASS" : "FAIL"}]]
if {$ratio > 0.60} {
    puts [format "  over the limit by %.1f points: the %s um p-to-n gap (nwell/ndiff spacing and the SN poly contact) inside every cell" \
        [expr {100*$ratio - 60}] [um $g_pc]]
}
set out [list \
    [list quantity value unit source] \
    [list Lw [um $Lw] um $lsrc] [list Ww [um $Ww] um write] [list Lr [um $Lr] um read] [list Wr [um $Wr] um read] \
    [list pitch_x_2t [um $x] um "floorplan_2t.tcl"] [list pitch_y_2t [um $y] um "floorplan_2t.tcl ($dom)"] \
    [list area_2t [format %.4f $a2] um2 "floorplan_2t.tcl"] \
    [list pitch_x_6t [um $cx6] um $src6] [list pitch_y_6t [um $cy6] um $src6] \
    [list area_6t [format %.4f $a6] um2 "6T pitch box"] \
    [list ratio_2t_6t [format %.4f $ratio] - "limit 0.60 (brief)"] ]
if {$A(-tsv) ne ""} {
    set f [open $A(-tsv).tmp w]
    foreach r $out { puts $f [join $r \t] }
    close $f
    file rename -force $A(-tsv).tmp $A(-tsv)
}
