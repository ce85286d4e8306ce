# Logic-rule 6T SRAM reference bit cell (the area yardstick for the 2T gain cell): our own layout, drawn
# with the ordinary logic design rules of lib/rules.tcl (no SRAM rule exemptions, nothing taken from the
# kit's sky130_fd_bd_sram cells).
#
# Parameters (dict, defaults in sram6t::defaults):
#   wpd  pull-down nfet_01v8 W, um (>= wpg: beta rule)     wpg  pass-gate nfet_01v8 W, um (>= 0.42)
#   wpu  pull-up pfet_01v8 W, um (>= 0.42)                 l    gate length of all six devices, um (>= 0.15)
#   tap  1 = stand-alone cell: p-tap and n-tap row below the pitch box plus a VSS strap joining the
#        two VSS lines (LU.2); 0 = array tile (taps come from the array's strap rows)
#   nx ny  1..4: paint an nx x ny block of mirrored copies (a tiling check of the pitch box); the ports
#        are labelled on copy (0,0) only, so LVS is meant for nx = ny = 1
#
# Topology ("thin cell", point-symmetric about the cell centre, poly horizontal, bit lines vertical):
#   x: | left n strip (PD1 below, PG1 above) | nwell: left p strip (PU1) | middle column | right p strip
#      (PU2) | right n strip (PD2 above, PG2 below) |
#   Poly A (gate of PD1/PU1, net QB) runs from the left n strip across the left p strip to a poly
#   contact low in the middle column, tied in li to the right-hand QB contacts; poly B (net Q) is its
#   point reflection. The word line is poly over PG1 (top left) and PG2 (bottom right), contacted at the
#   cell's left and right edges (shared with the x-mirrored neighbour) and joined by a metal1 Z.
#   Row edges y=0 and y=H are shared with the y-mirrored neighbour: VSS/VDD/BL contacts sit on them.
#   metal2 vertical: VSS (on the x=0 and x=W edges, shared), BL, VDD (middle), BLB.
#   li: Q = nQ - pQ strap + B pad; QB = its reflection.
# The pitch box is [0,W] x [0,H]: an array repeats the cell mirrored in x and y with that pitch (the
# x=0/W and y=0/H half-shapes coincide). .meta records pitch_um {W H}.
namespace eval ::uct::sram6t {
    namespace path ::uct
    variable defaults [dict create wpd 0.64 wpg 0.42 wpu 0.42 l 0.15 tap 1 nx 1 ny 1]

    proc check {user} {
        variable defaults
        set p [params sram6t $defaults $user]
        foreach k {wpd wpg wpu} {
            set v [nm sram6t $k [dict get $p $k]]
            need_range sram6t $k $v [rules::get mos_w_min] [rules::get sram6t_w_max] mos_w_min sram6t_w_max
            dict set p $k $v
        }
        set l [nm sram6t l [dict get $p l]]
        need_range sram6t l $l [rules::lmin nfet_01v8] [rules::get sram6t_l_max] poly_w sram6t_l_max
        dict set p l $l
        if {[dict get $p wpd] < [dict get $p wpg]} {
            error "sram6t: wpd=[um [dict get $p wpd]] um below wpg=[um [dict get $p wpg]] um (rule [rules::id sram_beta]: pull-down must be at least as wide as the pass gate)"
        }
        dict set p tap [need_bool sram6t tap [dict get $p tap]]
        need_int sram6t nx [dict get $p nx] 1 4 " (tiling check limit)"
        need_int sram6t ny [dict get $p ny] 1 4 " (tiling check limit)"
        return $p
    }

    # Cell frame: every coordinate derived from the rule table. Returns a dict (nm).
    proc frame {p} {
        set wpd [dict get $p wpd]; set wpg [dict get $p wpg]; set wpu [dict get $p wpu]; set l [dict get $p l]
        set K [mos::k]; dict with K {}                ;# c 170, g 60 (licon to gate), sd 290 (as uct::mos)
        set hs  [expr {$sd/2}]                        ;# 145: shared edge contact, half in each cell
        set dh  [expr {[rules::get diff_s]/2}]             ;# 135: half diff spacing at unshared edges
        # Boundary gap: WL poly licon centred on x=0, licon.14 to the n diff on both sides
        set xo  [expr {$c/2 + [rules::get plicon_s_diff]}]  ;# 275
        # n diff to nwell (difftap.9) + nwell enclosure of p diff (difftap.8)
        set np  [expr {[rules::get nwell_s_ndiff] + [rules::get nwell_enc_pdiff]}]  ;# 520
        set xp  [expr {$xo + $wpd + $np}]
        # middle column: the gate-poly licons, licon.9 (0.235) to the p diffs on both sides
        set mid [expr {2*[rules::get plicon_s_pdiff] + $c}] ;# 640
        set W   [expr {2*($xp + $wpu) + $mid}]
        # jog of the n strip from wpd to wpg inside the Q region: >= poly.7 from the PD gate, >= poly.4
        # from the PG gate
        set jog [expr {$wpd > $wpg}]
        set q   [expr {$jog ? max($sd, [rules::get diff_ext_gate] + [rules::get poly_s_diff]) : $sd}]
        # poly pads: licon + 0.08 (licon.8a) in x, 0.05 (licon.8) in y; >= poly.2/2 from the row edge
        set pe1 [rules::get poly_enc_licon1]; set pe [rules::get poly_enc_licon]; set ps [rules::get poly_s]
        set padlo [expr {$ps/2}]                       ;# 105
        set ya  [expr {$padlo + $pe}]                  ;# A licon bottom (155)
        set padtop [expr {max($ya + $c + $pe, $hs + $l)}] ;# top of A pad/line in the middle column
        # H: the three y stacks, whichever is tallest
        set H1 [expr {2*$hs + 2*$l + $q}]              ;# n strip: VSS half, PD, Q, PG, BL half
        set H2 [expr {$padtop + $ps + ($padtop)}]      ;# middle: A pad, poly.2, B pad (point reflection)
        # WL pad (top left, licon [H-335,H-165]) must clear poly A (top hs+l) by poly.2
        set wlc1 [expr {$dh + 30}]                     ;# WL licon top below H (li.5 ext 80 in y, li.3/2)
        set wlc1 [expr {max($wlc1, 165)}]
        set H3 [expr {$hs + $l + $ps + $wlc1 + $c + $pe}]
        set H [expr {max($H1, $H2, $H3)}]
        set H [snapup $H]
        if {$H % 10} { incr H 5 }                      ;# keep H/2 on grid
        if {$W % 10} { incr W 5 }
        set ypg [expr {$H - $hs - $l}]                 ;# PG gate bottom
        set yj  [expr {$hs + $l + [rules::get diff_ext_gate]}] ;# jog y (only when wpd > wpg)
        return [dict create c $c g $g sd $sd hs $hs dh $dh xo $xo xp $xp W $W H $H ypg $ypg yj $yj \
            jog $jog ya $ya wlc1 $wlc1 wpd $wpd wpg $wpg wpu $wpu l $l pe $pe pe1 $pe1]
    }

    # Shapes of one cell (unmirrored, cell coordinates, nm): list of {layer x0 y0 x1 y1}. The left half
    # is listed explicitly; the right half is its point reflection about (W/2, H/2).
    proc shapes {p} {
        set f [frame $p]
        dict with f {}
        set S {}
        set cxn [expr {$xo + $wpg/2}]                  ;# left n contacts (inside the narrow PG part)
        set cxp [expr {$xp + $wpu/2}]                  ;# left p contacts
        set xm  [expr {$W/2}]
        set k2  [expr {$c/2}]                          ;# 85
        set nwe [rules::get nwell_enc_pdiff]           ;# 180
        set le  [rules::get li_enc_licon1]             ;# 80: li past licon/mcon, one direction
        set me  [rules::get m1_enc_mcon]               ;# 30
        set me1 [rules::get m1_enc_mcon1]              ;# 60
        set yq  [expr {$ypg - $g - $k2}]               ;# Q contact centre (next to PG gate)
        # --- diffusion ---
        lappend S [list ndiff $xo [expr {-$hs}] [expr {$xo+$wpg}] [expr {$H+$hs}]]
        if {$jog} { lappend S [list ndiff $xo [expr {-$hs}] [expr {$xo+$wpd}] $yj] } \
        else { lappend S [list ndiff $xo [expr {-$hs}] [expr {$xo+$wpd}] [expr {$H+$hs}]] }
        lappend S [list pdiff $xp [expr {-$hs}] [expr {$xp+$wpu}] [expr {$H-$dh}]]
        lappend S [list nwell [expr {$xp-$nwe}] [expr {-$hs-$nwe}] [expr {$W-$xp+$nwe}] [expr {$H+$hs+$nwe}]]
        # --- poly: A (PD1/PU1 gate, QB) to its pad in the middle column; WL1 over PG1 to the x=0 pad
        set ya0 $hs; set ya1 [expr {$hs+$l}]
        lappend S [list poly [expr {$xo-[rules::get poly_endcap]}] $ya0 [expr {$xm+$k2+$pe1}] $ya1]
        lappend S [list poly [expr {$xm-$k2-$pe1}] [expr {$ya-$pe}] [expr {$xm+$k2+$pe1}] [expr {$ya+$c+$pe}]]
        lappend S [list polycont [expr {$xm-$k2}] $ya [expr {$xm+$k2}] [expr {$ya+$c}]]
        lappend S [list locali [expr {$xm-$k2-$le}] $ya [expr {$W-$cxp+$k2+$le}] [expr {$ya+$c}]]
        set ypg1 [expr {$ypg+$l}]
        set wl1 [expr {$H-$wlc1}]; set wl0 [expr {$wl1-$c}]
        lappend S [list poly [expr {-$k2-$pe1}] $ypg [expr {$xo+$wpg+[rules::get poly_endcap]}] $ypg1]
        lappend S [list poly [expr {-$k2-$pe1}] [expr {$wl0-$pe}] [expr {$k2+$pe1}] [expr {max($wl1+$pe,$ypg1)}]]
        lappend S [list polycont [expr {-$k2}] $wl0 $k2 $wl1]
        lappend S [list locali [expr {-$k2}] [expr {$wl0-$le}] $k2 [expr {$wl1+$le}]]
        lappend S [list mcon [expr {-$k2}] $wl0 $k2 $wl1]
        # --- transistors (channel type where poly crosses diff)
        lappend S [list nfet $xo $ya0 [expr {$xo+$wpd}] $ya1]
        lappend S [list pfet $xp $ya0 [expr {$xp+$wpu}] $ya1]
        lappend S [list nfet $xo $ypg [expr {$xo+$wpg}] $ypg1]
        # --- diffusion contacts: VSS (y=0), BL (y=H), nQ; VDD (y=0), pQ
        foreach {t cx cy} [list ndiffc $cxn 0 ndiffc $cxn $H ndiffc $cxn $yq pdiffc $cxp 0 pdiffc $cxp $yq] {
            lappend S [list $t [expr {$cx-$k2}] [expr {$cy-$k2}] [expr {$cx+$k2}] [expr {$cy+$k2}]]
            lappend S [list locali [expr {$cx-$k2-$le}] [expr {$cy-$k2}] [expr {$cx+$k2+$le}] [expr {$cy+$k2}]]
        }
        # Q node in li: nQ-pQ strap, a block up to the B pad's li (reflection of the A pad's li)
        lappend S [list locali [expr {$cxn-$k2-$le}] [expr {$yq-$k2}] [expr {$cxp+$k2+$le}] [expr {$yq+$k2}]]
        lappend S [list locali [expr {$cxp-$k2-$le}] [expr {$yq-$k2}] [expr {$cxp+$k2+$le}] [expr {$H-$ya}]]
        # --- metal: mcon + metal1 + via1 + metal2 stacks
        set vh 75; set m1v [rules::get m1_enc_via1]; set m1h 130
        foreach {cx cy} [list $cxn 0 $cxn $H $cxp 0] {
            lappend S [list mcon [expr {$cx-$k2}] [expr {$cy-$k2}] [expr {$cx+$k2}] [expr {$cy+$k2}]]
        }
        # VSS bar to the x=0 via; VDD bar to the middle via; BL pad
        lappend S [list metal1 [expr {-$vh-$m1v}] -$m1h [expr {$cxn+$k2+$me1}] $m1h]
        lappend S [list metal1 [expr {$cxp-$k2-$me1}] -$m1h [expr {$xm+$vh+$m1v}] $m1h]
        lappend S [list metal1 [expr {$cxn-$vh-$m1v}] [expr {$H-$m1h}] [expr {$cxn+$vh+$m1v}] [expr {$H+$m1h}]]
        foreach {cx cy} [list 0 0 $xm 0 $cxn $H] {
            lappend S [list via [expr {$cx-130}] [expr {$cy-130}] [expr {$cx+130}] [expr {$cy+130}]]
        }
        # metal2 lines run 0.085 (via.5a/m2.5) past the edge vias: whole in the stand-alone cell
        set m2e [expr {$vh + [rules::get m2_enc_via1]}]
        lappend S [list metal2 -130 -$m2e 130 [expr {$H+$m2e}]]
        lappend S [list metal2 [expr {$xm-130}] -$m2e [expr {$xm+130}] [expr {$H+$m2e}]]
        lappend S [list metal2 [expr {$cxn-130}] -$m2e [expr {$cxn+130}] [expr {$H+$m2e}]]
        # word line metal1 Z: stub at x=0 from the WL pad down to a band across the cell at mid height
        set bh 85
        set ym [expr {$H/2}]
        lappend S [list metal1 -145 [expr {$ym-$bh}] 145 [expr {$wl1+$me}]]
        lappend S [list metal1 -145 [expr {$ym-$bh}] [expr {$xm}] [expr {$ym+$bh}]]
        # right half: point reflection
        set out $S
        foreach s $S {
            lassign $s t x0 y0 x1 y1
            lappend out [list $t [expr {$W-$x1}] [expr {$H-$y1}] [expr {$W-$x0}] [expr {$H-$y0}]]
        }
        return [dict create shapes $out frame $f cxn $cxn cxp $cxp xm $xm]
    }

    # Tap row below the pitch box for a stand-alone cell: p tap under the x=0 edge (to the VSS bar),
    # n tap in an extended nwell under the middle column (to the VDD bar), a metal1 VSS strap joining the
    # two VSS metal2 lines (x=0 and x=W) through via1.
    proc tapshapes {p geo} {
        set f [dict get $geo frame]; dict with f {}
        set cxn [dict get $geo cxn]; set cxp [dict get $geo cxp]
        set k2 [expr {$c/2}]
        set te [rules::get tap_enc_licon]; set te0 [rules::get tap_enc_licon0]
        set le [rules::get li_enc_licon1]; set me [rules::get m1_enc_mcon]; set me1 [rules::get m1_enc_mcon1]
        set nwe [rules::get nwell_enc_pdiff]
        set ty1 [expr {-$hs - [rules::get diff_s]}]
        set ty0 [expr {$ty1 - $c - 2*$te0}]
        set cy [expr {($ty0+$ty1)/2}]
        set T {}
        foreach {tap tc cx} [list psubdiff psubdiffcont 0 nsubdiff nsubdiffcont [expr {$W/2}]] {
            lappend T [list $tap [expr {$cx-$k2-$te}] $ty0 [expr {$cx+$k2+$te}] $ty1]
            lappend T [list $tc [expr {$cx-$k2}] [expr {$cy-$k2}] [expr {$cx+$k2}] [expr {$cy+$k2}]]
            lappend T [list locali [expr {$cx-$k2-$le}] [expr {$cy-$k2}] [expr {$cx+$k2+$le}] [expr {$cy+$k2}]]
            lappend T [list mcon [expr {$cx-$k2}] [expr {$cy-$k2}] [expr {$cx+$k2}] [expr {$cy+$k2}]]
            lappend T [list metal1 [expr {$cx-$k2-$me1}] [expr {$cy-$k2-$me}] [expr {$cx+$k2+$me1}] 0]
        }
        set ne [rules::get nwell_enc_ntap]
        lappend T [list nwell [expr {$xp-$nwe}] [expr {$ty0-$ne}] [expr {$W-$xp+$nwe}] 0]
        # VSS strap
        set sy1 [expr {$cy-$k2-$me-[rules::get m1_s]}]
        set sy0 [expr {$sy1 - 260}]
        lappend T [list metal1 -160 $sy0 [expr {$W+160}] $sy1]
        foreach x [list 0 $W] {
            lappend T [list via [expr {$x-130}] $sy0 [expr {$x+130}] $sy1]
            lappend T [list metal2 [expr {$x-130}] [expr {$sy0-30}] [expr {$x+130}] 0]
        }
        return $T
    }

    proc draw {p} {
        set geo [shapes $p]
        set f [dict get $geo frame]
        set W [dict get $f W]; set H [dict get $f H]
        set all [dict get $geo shapes]
        if {[dict get $p tap]} { set taps [tapshapes $p $geo] } else { set taps {} }
        # order: wells, diffusion, poly, devices, contacts, metals (later paint wins in Magic)
        set order {nwell ndiff pdiff psubdiff nsubdiff poly nfet pfet ndiffc pdiffc psubdiffcont nsubdiffcont polycont locali mcon metal1 via metal2}
        for {set i 0} {$i < [dict get $p nx]} {incr i} {
            for {set j 0} {$j < [dict get $p ny]} {incr j} {
                set sh $all
                if {$j == 0} { set sh [concat $sh $taps] }
                foreach lay $order {
                    foreach s $sh {
                        lassign $s t x0 y0 x1 y1
                        if {$t ne $lay} continue
                        if {$i % 2} { lassign [list [expr {($i+1)*$W - $x1}] [expr {($i+1)*$W - $x0}]] x0 x1 } \
                        else { set x0 [expr {$x0 + $i*$W}]; set x1 [expr {$x1 + $i*$W}] }
                        if {$j % 2} { lassign [list [expr {($j+1)*$H - $y1}] [expr {($j+1)*$H - $y0}]] y0 y1 } \
                        else { set y0 [expr {$y0 + $j*$H}]; set y1 [expr {$y1 + $j*$H}] }
                        paint $t $x0 $y0 $x1 $y1
                    }
                }
            }
        }
        return $geo
    }

    proc label_ports {p geo} {
        set f [dict get $geo frame]; dict with f {}
        set cxn [dict get $geo cxn]; set xm [dict get $geo xm]
        set ym [expr {$H/2}]
        port BL  metal2 [expr {$cxn-130}] [expr {$ym-130}] [expr {$cxn+130}] [expr {$ym+130}]
        port BLB metal2 [expr {$W-$cxn-130}] [expr {$ym-130}] [expr {$W-$cxn+130}] [expr {$ym+130}]
        port WL  metal1 -145 [expr {$ym-85}] 145 [expr {$ym+85}]
        port VDD metal2 [expr {$xm-130}] [expr {$ym-130}] [expr {$xm+130}] [expr {$ym+130}]
        port VSS metal2 -130 [expr {$ym-130}] 130 [expr {$ym+130}]
        netlabel Q  locali [expr {[dict get $geo cxp]-85}] [expr {$H-$ya-[rules::get licon_w]}] [expr {[dict get $geo cxp]+85}] [expr {$H-$ya}]
    }

    # Schematic: six devices, bodies on the rails.
    proc schematic {p} {
        set W [dict create nfet_01v8 {} pfet_01v8 {}]
        set L [um [dict get $p l]]
        set devs {}
        foreach {inst model w d g s b} [list \
            MPD1 nfet_01v8 wpd Q QB VSS VSS  MPD2 nfet_01v8 wpd QB Q VSS VSS \
            MPU1 pfet_01v8 wpu Q QB VDD VDD  MPU2 pfet_01v8 wpu QB Q VDD VDD \
            MPG1 nfet_01v8 wpg BL WL Q VSS   MPG2 nfet_01v8 wpg BLB WL QB VSS] {
            lappend devs [list $inst sky130_fd_pr/$model.sym \
                [dict create W [um [dict get $p $w]] L $L nf 1 mult 1 model $model spiceprefix X] \
                [dict create D $d G $g S $s B $b]]
        }
        return [dict create pins {BL inout BLB inout WL in VDD inout VSS inout} devices $devs]
    }

    proc generate {name user outroot} {
        set p [check $user]
        cell_begin $name
        set geo [draw $p]
        label_ports $p $geo
        set f [dict get $geo frame]
        set pitch [list [um [dict get $f W]] [um [dict get $f H]]]
        set area [format %.4f [expr {[dict get $f W]*[dict get $f H]/1.0e6}]]
        set meta [dict create family sram6t params $user pitch_um $pitch pitch_area_um2 $area \
            note "pitch box = mirrored-repeat tile; stand-alone bbox adds the tap row and edge half-shapes"]
        return [cell_write $name $outroot [schematic $p] $meta]
    }

    proc fuzz_params {} {
        set pick {apply {{l} {lindex $l [expr {int(rand()*[llength $l])}]}}}
        set wpg [{*}$pick {0.42 0.5 0.6}]
        set wpd [{*}$pick [lmap w {0.42 0.5 0.6 0.64 0.8 1.0} {if {$w < $wpg} continue; set w}]]
        return [dict create wpd $wpd wpg $wpg wpu [{*}$pick {0.42 0.5 0.6}] l [{*}$pick {0.15 0.18 0.2 0.25}]]
    }
}
