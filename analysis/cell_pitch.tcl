#!/usr/bin/env tclsh
# cell_pitch.tcl - the drawn 2T gain cell's pitch (lib/gc2t.tcl frame, the geometry the generator paints),
# what sets each dimension (rule ids), and its area against our logic-rule 6T cell and the Release 1
# floorplan (analysis/floorplan_2t.tcl). Writes the measured bitcell_area_ratio row for spec_check.tcl.
# usage: tclsh analysis/cell_pitch.tcl [-cell "ww 0.42 lw 0.25 ..."] [-meta CELL.meta] [-sram META] [-measured OUT.tsv]
#   -meta: the generated cell's .meta (its pitch_um must equal the frame: a stale cell fails here)
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
namespace eval ::uct {}
foreach f {rules util mos gc2t} { source [file join $root lib $f.tcl] }
source [file join $root blocks sram6t.tcl]
array set A {-cell {} -meta "" -sram "" -measured ""}
foreach {k v} $argv {
    if {![info exists A($k)]} { puts stderr "cell_pitch: unknown option $k"; exit 2 }
    set A($k) $v
}
proc R {n} { ::uct::rules::get $n }
proc id {n} { ::uct::rules::id $n }
interp alias {} um {} ::uct::um
if {[catch {set p [::uct::gc2t::check $A(-cell)]} err]} { puts stderr "cell_pitch: $err"; exit 2 }
set f [::uct::gc2t::frame $p]; dict with f {}
dict with p {}
puts "2T gain cell as drawn (lib/gc2t.tcl): write pfet_01v8_hvt W [um $ww] L [um $lw], read nfet_01v8_lvt W [um $wr] L [um $lr]"
puts "x pitch [um $px] um:"
puts [format "  %-52s %6s  %s" "half p-p space (x-mirrored write strips)" [um $xw0] "[id diff_s]/2"]
puts [format "  %-52s %6s  %s" "write p strip" [um $ww] "W"]
set gpc [expr {[R plicon_s_pdiff] + [R licon_w] + [R plicon_s_diff]}]
set gnw [expr {[R nwell_enc_pdiff] + [R nwell_s_ndiff]}]
set gap [expr {$xr0 - $xw1}]
set who [expr {$gap == [R lvt_s_hvt_gate] ? "[id lvt_s_hvt_gate] read (LVTN) gate to write (HVTP) gate: sets it" : "SN poly contact"}]
puts [format "  %-52s %6s  max(%s SN poly contact %s+%s+%s, %s nwell %s+%s, %s %s) -> %s" "gap p strip -> n strip" [um $gap] \
    [um $gpc] [id plicon_s_pdiff] [id licon_w] [id plicon_s_diff] [um $gnw] [id nwell_enc_pdiff] [id nwell_s_ndiff] \
    [um [R lvt_s_hvt_gate]] [id lvt_s_hvt_gate] $who]
puts [format "  %-52s %6s  %s" "read n strip" [um $wr] "W"]
puts [format "  %-52s %6s  max(%s/2, %s + %s/2)" "half space to the x-mirrored read strip" [um [expr {$px - $xr1}]] [id diff_s] [id poly_endcap] [id poly_s]]
puts "y pitch [um $py] um (the read strip stack; WWL poly runs along the row across the read column):"
puts [format "  %-52s %6s  %s" "WBL contact half (shared with the mirrored row)" [um $hs] "(licon.1 + 2 x 0.06 licon-gate)/2"]
puts [format "  %-52s %6s  %s" "WWL gate (write L)" [um $lw] "L"]
puts [format "  %-52s %6s  %s" "read diff clear of the WWL poly" [um [R poly_s_diff]] [id poly_s_diff]]
puts [format "  %-52s %6s  %s" "RWL contact + licon-gate" [um [expr {$rg0 - $yr0}]] "max([id diff_enc_licon]+[id licon_w]+0.06, [id diff_ext_gate])"]
puts [format "  %-52s %6s  %s" "read gate (read L)" [um $lr] "L"]
puts [format "  %-52s %6s  %s" "RBL contact half (shared with the mirrored row)" [um $hs] "as WBL"]
set stack [expr {$rg1 + $hs}]
set shli  [expr {$pcy1 + [R li_s] + [R licon_w]/2}]
set shdf  [expr {$pp1 + [R poly_s_diff] + [R diff_w]/2}]
puts [format "  %-52s %6s  %s" "= read stack" [um $stack] ""]
puts [format "  %-52s %6s  %s" "SN shield li on the RBL edge (SN poly contact top + li.3 + half strip)" [um $shli] "[id li_s], [id li_w]"]
puts [format "  %-52s %6s  %s" "SN shield diff on the RBL edge (SN pad top + poly.4 + half strip)" [um $shdf] "[id poly_s_diff], [id diff_w]"]
puts [format "  %-52s %6s  %s" "y pitch = max of the above" [um $py] [expr {$py == $stack ? "read stack" : ($py == $shli ? "shield li" : "shield diff / write strip")}]]
set a2 [expr {$px * $py / 1.0e6}]
if {$A(-meta) ne ""} {
    if {![file exists $A(-meta)]} { puts stderr "cell_pitch: missing $A(-meta)"; exit 2 }
    set fh [open $A(-meta)]; set md [read $fh]; close $fh
    lassign [dict get $md pitch_um] mx my
    if {$mx != [um $px] || $my != [um $py]} { puts stderr "cell_pitch: $A(-meta) pitch {$mx $my} differs from the frame"; exit 1 }
    puts "generated cell $A(-meta): pitch $mx x $my um (equals the frame)"
}
set p6 [::uct::sram6t::check {wpd 0.64 wpg 0.42 wpu 0.42 l 0.15}]
set f6 [::uct::sram6t::frame $p6]
set a6 [expr {[dict get $f6 W] * [dict get $f6 H] / 1.0e6}]
set ratio [expr {$a2 / $a6}]
puts [format "2T drawn %s x %s = %.4f um^2; 6T %s x %s = %.4f um^2; ratio %.1f %% (brief <= 60 %%)" \
    [um $px] [um $py] $a2 [um [dict get $f6 W]] [um [dict get $f6 H]] $a6 [expr {100*$ratio}]]
puts [format "Release 1 floorplan 1.805 x 1.035 = 1.8682 um^2 (44.7 %%): it missed lvtn.9, which Magic drc(full) enforces\n  between the read gate's LVTN and the write gate's HVTP (0.74 um gate to gate); drawn - floorplan = %+.4f um^2" [expr {$a2 - 1.8682}]]
puts [format "best public SKY130 2T cell known to us: 4.887 um^2; ours is %.1f %% of it" [expr {100*$a2/4.887}]]
if {$A(-measured) ne ""} {
    set o [open $A(-measured).tmp w]
    puts $o [join {parameter corner temp_C measured unit source} \t]
    foreach c {tt ss ff} {
        puts $o [join [list bitcell_area_ratio $c all [format %.4f $ratio] - "lib/gc2t.tcl frame [um $px]x[um $py] um / 6T [format %.4f $a6] um2 (layout, corner-independent)"] \t]
    }
    close $o; file rename -force $A(-measured).tmp $A(-measured)
}
