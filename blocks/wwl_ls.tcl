# Capacitive WWL level shifter and row driver (issue #8 item 1; docs/wwl_ls.md, analysis/wwl_ls.tcl).
#
# Takes the logic write enable WE and the row select SEL and drives one write word line WWL: VDD in hold,
# -~0.3 V (underdrive) while WE & SEL are high, back to VDD after the write. The negative level comes from a
# capacitive kick: WWL is first pulled to VSS through the row driver MN and the NEG switch MS; a delay later
# MS opens and the kick node K falls from VDD to VSS, coupling NEG (and WWL through MN, still on) down by
# VDD * CC / (CC + CX + C_WWL + C_junctions). CX (a pfet gate capacitor, gate on NEG, S/D/well on VDD) dilutes
# the data-dependent word-line load (write devices with WBL = VDD have a channel under the gate, those with
# WBL = 0 do not: 13 -> 25 fF on the extracted 16x16 row). The last stage of the delay chain pulls the MS gate
# (g2) to NEG instead of VSS, so MS sees Vgs = 0 during the kick and does not leak NEG back to ground.
#
# Circuit (nets as in the schematic and the layout; every device its own nf=1 mos of lib/mos.tcl):
#   NAND2     MNA D=nb G=WE S=ns  MNB D=ns G=SEL S=VSS   MPA D=nb G=WE S=VDD  MPB D=nb G=SEL S=VDD
#   I0        en = not nb            (MN0/MP0, drv_w / 2 drv_w ... see sizes below)
#   delay     d1 = not en, d2 = not d1 (dly_l long)
#   g2 stage  MP3 D=g2 G=d2 S=VDD    MN3 D=g2 G=d2 S=NEG (B=VSS)
#   kick      k0 = not d2, k1 = not k0, K = not k1 (last stage kick_wn / kick_wp)
#   driver    MPU D=WWL G=en S=VDD   MPD D=WWL G=en S=NEG (B=VSS)   MSW D=NEG G=g2 S=VSS
#   CC        cap_mim_m3_1 cc_w x cc_l (lib/mimcap.tcl): metal4 top plate = NEG, metal3 bottom plate = K
#   CX        pfet_01v8 cx_w x cx_l: G=NEG, S=D=B=VDD
#
# Parameters (dict, defaults in wwl_ls::defaults; um):
#   cc_w cc_l       coupling capacitor (one cap_mim_m3_1 unit)      cx_w cx_l   dilution capacitor (pfet gate)
#   drv_w           W of MPU, MPD, MSW (L min)                      kick_wn kick_wp  K driver W (L min)
#   dly_l           L of the two delay inverters (sets the WWL-to-VSS time before the kick)
#
# Layout (nm): one row of nfets (diffusion bottom at y = 0, a continuous p+ tap strip and metal1 VSS strip
# below), a channel of horizontal metal1 tracks (one per signal net), one row of pfets above (continuous n+
# tap strip and metal1 VDD strip at its bottom, one nwell over the row). Every device is lib/mos.tcl's draw,
# painted flat at an offset. Every routed port gets a via1 and a metal2 vertical down/up to its net's track;
# sources on VSS/VDD join their tap strip in metal1. Pfets are placed left to right, each shifted right until
# none of its metal2 verticals comes near an nfet vertical of another net. The MIM capacitor sits right of
# the rows: its bottom-plate strip lies on the K track (via1 + via2 stack), the NEG track ends in a via
# stack up to metal4 bridged onto the top plate. Ports: WE, SEL, WWL at the left ends of their tracks
# (metal1), VDD / VSS on the strips.
namespace eval ::uct::wwl_ls {
    namespace path ::uct
    variable defaults [dict create cc_w 3.85 cc_l 3.85 cx_w 4 cx_l 4 drv_w 2 kick_wn 1 kick_wp 2 dly_l 1]
    variable pins {WE in SEL in WWL out VDD inout VSS inout}
    # track order in the channel, bottom first (K two tracks below NEG: the cap spans both)
    variable tracks {WE SEL nb ns en d1 K d2 NEG g2 k0 k1 WWL}

    proc check {user} {
        variable defaults
        set p [params wwl_ls $defaults $user]
        foreach k {cc_w cc_l} {
            set v [nm wwl_ls $k [dict get $p $k]]
            need_range wwl_ls $k $v [rules::get cap_w_min] [rules::get wwl_cc_max] cap_w_min wwl_cc_max
            dict set p $k $v
        }
        foreach k {cx_w drv_w kick_wn kick_wp} {
            set v [nm wwl_ls $k [dict get $p $k]]
            need_range wwl_ls $k $v [rules::get mos_w_min] [rules::get wwl_w_max] mos_w_min wwl_w_max
            dict set p $k $v
        }
        foreach {k m} {cx_l pfet_01v8 dly_l nfet_01v8} {
            set v [nm wwl_ls $k [dict get $p $k]]
            need_range wwl_ls $k $v [rules::lmin $m] [rules::get wwl_l_max] poly_w wwl_l_max
            dict set p $k $v
        }
        return $p
    }

    # Device list: {inst model w l row {D net G net S net B net}}, nm. Row n / p; order = placement order.
    proc devices {p} {
        set lmin [rules::get poly_w]
        set dw [dict get $p drv_w]; set dl [dict get $p dly_l]
        set n [list \
            MNA nfet_01v8 840 $lmin {D nb G WE S ns B VSS} \
            MNB nfet_01v8 840 $lmin {D ns G SEL S VSS B VSS} \
            MN0 nfet_01v8 1000 $lmin {D en G nb S VSS B VSS} \
            MN1 nfet_01v8 420 $dl {D d1 G en S VSS B VSS} \
            MN2 nfet_01v8 420 $dl {D d2 G d1 S VSS B VSS} \
            MN3 nfet_01v8 420 $lmin {D g2 G d2 S NEG B VSS} \
            MNK0 nfet_01v8 420 $lmin {D k0 G d2 S VSS B VSS} \
            MNK1 nfet_01v8 420 $lmin {D k1 G k0 S VSS B VSS} \
            MNK2 nfet_01v8 [dict get $p kick_wn] $lmin {D K G k1 S VSS B VSS} \
            MPD nfet_01v8 $dw $lmin {D WWL G en S NEG B VSS} \
            MSW nfet_01v8 $dw $lmin {D NEG G g2 S VSS B VSS}]
        set pp [list \
            MPA pfet_01v8 840 $lmin {D nb G WE S VDD B VDD} \
            MPB pfet_01v8 840 $lmin {D nb G SEL S VDD B VDD} \
            MP0 pfet_01v8 2000 $lmin {D en G nb S VDD B VDD} \
            MP1 pfet_01v8 420 $dl {D d1 G en S VDD B VDD} \
            MP2 pfet_01v8 420 $dl {D d2 G d1 S VDD B VDD} \
            MP3 pfet_01v8 840 $lmin {D g2 G d2 S VDD B VDD} \
            MPK0 pfet_01v8 840 $lmin {D k0 G d2 S VDD B VDD} \
            MPK1 pfet_01v8 840 $lmin {D k1 G k0 S VDD B VDD} \
            MPK2 pfet_01v8 [dict get $p kick_wp] $lmin {D K G k1 S VDD B VDD} \
            MPU pfet_01v8 $dw $lmin {D WWL G en S VDD B VDD} \
            MCX pfet_01v8 [dict get $p cx_w] [dict get $p cx_l] {D VDD G NEG S VDD B VDD}]
        set out {}
        foreach {row l} [list n $n p $pp] {
            foreach {inst model w ll nets} $l { lappend out [list $inst $model $w $ll $row $nets] }
        }
        return $out
    }

    # ---- painting through an offset: the library's uct::paint is redirected while a device draws ----
    # During odraw ::uct::bb holds the device's local bounding box (mos::draw sizes its nwell from it); what
    # is painted is collected in GBB and merged into the cell's box afterwards.
    variable OFF {0 0}
    variable DRY 0
    variable GBB {}
    proc grow {bbv x1 y1 x2 y2} {
        upvar 1 $bbv bb
        if {$bb eq {}} { set bb [list $x1 $y1 $x2 $y2]; return }
        lassign $bb a b c d
        set bb [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
    }
    proc opaint {layer x1 y1 x2 y2} {
        variable OFF; variable DRY; variable GBB
        lassign $OFF dx dy
        if {!$DRY} {
            set X1 [expr {$x1+$dx}]; set Y1 [expr {$y1+$dy}]; set X2 [expr {$x2+$dx}]; set Y2 [expr {$y2+$dy}]
            ::uct::box $X1 $Y1 $X2 $Y2
            magic::paint $layer
            grow GBB $X1 $Y1 $X2 $Y2
        }
        grow ::uct::bb $x1 $y1 $x2 $y2
    }
    # Run SCRIPT in the caller's frame with uct::paint drawing at offset (dx,dy) (dry: nothing painted).
    proc odraw {dx dy dry script} {
        variable OFF; variable DRY; variable GBB
        set OFF [list $dx $dy]; set DRY $dry; set GBB {}
        set saved $::uct::bb
        set ::uct::bb {}
        rename ::uct::paint ::uct::_wwl_paint_saved
        proc ::uct::paint {layer x1 y1 x2 y2} { ::uct::wwl_ls::opaint $layer $x1 $y1 $x2 $y2 }
        set rc [catch {uplevel 1 $script} res opts]
        rename ::uct::paint {}
        rename ::uct::_wwl_paint_saved ::uct::paint
        set OFF {0 0}; set DRY 0
        set ::uct::bb $saved
        if {$GBB ne {}} { grow ::uct::bb {*}$GBB }
        if {$rc} { return -options $opts $res }
        return $res
    }
    # top-level paint (global nm)
    proc tp {layer x1 y1 x2 y2} { ::uct::paint $layer $x1 $y1 $x2 $y2 }
    proc via1 {x y} { tp via1 [expr {$x-130}] [expr {$y-130}] [expr {$x+130}] [expr {$y+130}] }

    # Local geometry of one device (mos::draw, dry): ports and via points {net x y} for G S D.
    proc devgeo {d} {
        lassign $d inst model w l row nets
        set mp [mos::check [dict create model $model w [um $w] l [um $l] nf 1 gate_ends 1 tap 1]]
        set geo [odraw 0 0 1 { mos::draw $mp }]
        set ports [dict get $geo ports]
        lassign [dict get $ports Gcbot] a b c e
        set vias [list G [list [expr {($a+$c)/2}] [expr {($b+$e)/2}]]]
        foreach t {S D} {
            lassign [dict get $ports $t] a b c e
            lappend vias $t [list [expr {($a+$c)/2}] [expr {($b+$e)/2}]]
        }
        # device extent in x: poly pad left edge .. diffusion / tap right edge
        set x0 [expr {-[rules::get plicon_s_diff] - [rules::get licon_w] - [rules::get poly_enc_licon]}]
        set x1 [expr {$l + 2*[dict get [mos::k] sd]}]
        return [dict create mp $mp ports $ports vias $vias x0 $x0 x1 $x1 w $w l $l]
    }

    proc draw {p} {
        variable tracks
        set devs [devices $p]
        set gap 400
        set rail {VSS n VDD p}
        # ---- geometry of every device, n-row placement (diffusion bottom at y = 0) ----
        set G {}
        set x 0; set ntop 0
        foreach d $devs {
            set inst [lindex $d 0]
            set g [devgeo $d]
            dict set G $inst $g
            if {[lindex $d 4] eq "n"} {
                set ox [expr {$x - [dict get $g x0]}]
                dict set G $inst ox $ox
                set x [expr {$ox + [dict get $g x1] + $gap}]
                set ntop [expr {max($ntop, [lindex [dict get $g ports D] 3] + 30)}]
            }
        }
        set nxend [expr {$x - $gap}]
        # ---- channel tracks ----
        set ms [rules::get m1_s]
        set y0 [expr {$ntop + $ms + 130}]
        set i 0
        foreach t $tracks { set TY($t) [expr {$y0 + 400*$i}]; incr i }
        set ctop [expr {$y0 + 400*($i-1) + 130}]
        # p row: its metal1 strip bottom (local -880) one spacing above the channel
        set Yp [expr {$ctop + $ms + 880}]
        # ---- verticals: {net x ylo yhi}; n row first, then pfets placed greedily ----
        set V {}
        set vert {}
        foreach d $devs {
            lassign $d inst model w l row nets
            if {$row ne "n"} continue
            set g [dict get $G $inst]; set ox [dict get $g ox]
            foreach t {G S D} {
                set net [dict get $nets $t]
                if {$net eq "VSS"} continue
                lassign [dict get $g vias $t] vx vy
                lappend V [list $net [expr {$vx+$ox}] $vy $TY($net)]
            }
        }
        set x 0
        foreach d $devs {
            lassign $d inst model w l row nets
            if {$row ne "p"} continue
            set g [dict get $G $inst]
            set ox [expr {$x - [dict get $g x0]}]
            while 1 {
                set mine {}
                foreach t {G S D} {
                    set net [dict get $nets $t]
                    lassign [dict get $g vias $t] vx vy
                    if {$net eq "VDD"} {
                        if {$t eq "S"} continue
                        # a drain on VDD drops onto the VDD strip (local y -750)
                        lappend mine [list $net [expr {$vx+$ox}] [expr {$vy+$Yp}] [expr {$Yp - 750}]]
                        continue
                    }
                    lappend mine [list $net [expr {$vx+$ox}] [expr {$vy+$Yp}] $TY($net)]
                }
                set clash 0
                foreach a $mine {
                    foreach b $V {
                        lassign $a na xa ya1 ya2; lassign $b nb xb yb1 yb2
                        # same net: exactly aligned verticals merge; otherwise keep metal2/via1 spacing
                        if {$na eq $nb && $xa == $xb} continue
                        if {abs($xa-$xb) >= 400} continue
                        set alo [expr {min($ya1,$ya2)-160}]; set ahi [expr {max($ya1,$ya2)+160}]
                        set blo [expr {min($yb1,$yb2)-160}]; set bhi [expr {max($yb1,$yb2)+160}]
                        if {$alo < $bhi + $ms && $blo < $ahi + $ms} { set clash 1 }
                    }
                }
                if {!$clash} break
                incr ox 100
            }
            dict set G $inst ox $ox
            lappend V {*}$mine
            set x [expr {$ox + [dict get $g x1] + $gap}]
        }
        set pxend [expr {$x - $gap}]
        # ---- paint the devices ----
        foreach d $devs {
            lassign $d inst model w l row nets
            set g [dict get $G $inst]; set ox [dict get $g ox]
            set oy [expr {$row eq "n" ? 0 : $Yp}]
            odraw $ox $oy 0 { mos::draw [dict get $g mp] }
            # via pads (metal1) at the routed ports, source-to-strip links
            foreach t {G S D} {
                set net [dict get $nets $t]
                lassign [dict get $g vias $t] vx vy
                set X [expr {$vx+$ox}]; set Y [expr {$vy+$oy}]
                if {$t eq "S" && $net eq [dict get {n VSS p VDD} $row]} {
                    lassign [dict get $g ports S] a b c e
                    tp metal1 [expr {$a+$ox}] [expr {$oy-635}] [expr {$c+$ox}] [expr {$b+$oy}]
                    continue
                }
                tp metal1 [expr {$X-130}] [expr {$Y-160}] [expr {$X+130}] [expr {$Y+160}]
                via1 $X $Y
            }
        }
        # ---- tap strips (continuous diffusion + metal1) and the p-row nwell ----
        set lx [expr {[dict get [lindex [dict values $G] 0] x0]}]
        foreach {row oy xend tap} [list n 0 $nxend psubdiff p $Yp $pxend nsubdiff] {
            tp $tap $lx [expr {$oy-885}] $xend [expr {$oy-615}]
            tp metal1 $lx [expr {$oy-880}] $xend [expr {$oy-620}]
        }
        set ptop 0
        foreach d $devs {
            if {[lindex $d 4] ne "p"} continue
            set ptop [expr {max($ptop, [lindex [dict get $G [lindex $d 0] ports D] 3])}]
        }
        set e [rules::get nwell_enc_pdiff]
        tp nwell [expr {$lx - $e}] [expr {$Yp - 885 - $e}] [expr {$pxend + $e}] [expr {$Yp + $ptop + $e}]
        # ---- metal2 verticals with via1 at the track (or strip) end ----
        foreach v $V {
            lassign $v net x ya yb
            tp metal2 [expr {$x-130}] [expr {min($ya,$yb)-160}] [expr {$x+130}] [expr {max($ya,$yb)+160}]
            via1 $x $yb
            if {$net eq "VDD"} { tp metal1 [expr {$x-160}] [expr {$yb-130}] [expr {$x+160}] [expr {$yb+130}] }
        }
        # ---- MIM capacitor right of the rows ----
        set xr [expr {max($nxend, $pxend) + 1500}]
        set xn [expr {$xr + 400}]
        # metal3 island of NEG: capm.11 (1.34 um in Magic) from the capm, capm.2b (1.2 um) from the bottom plate
        set xc [expr {$xn + 1700}]
        set yc [expr {$TY(K) + 290}]
        if {$TY(NEG) < $yc + 225 || $TY(NEG) > $yc + [dict get $p cc_l] - 225} {
            error "wwl_ls: NEG track outside the capacitor's height (cc_l=[um [dict get $p cc_l]] um)"
        }
        set cp [mimcap::check [dict create w [um [dict get $p cc_w]] l [um [dict get $p cc_l]] rows 1 cols 1]]
        odraw $xc $yc 0 { mimcap::draw $cp }
        # K: via1 + via2 stack onto the bottom-plate strip
        set xk [expr {$xc + 500}]
        set yk $TY(K)
        via1 $xk $yk
        tp metal2 [expr {$xk-140}] [expr {$yk-185}] [expr {$xk+140}] [expr {$yk+185}]
        tp via2 [expr {$xk-140}] [expr {$yk-140}] [expr {$xk+140}] [expr {$yk+140}]
        tp metal3 [expr {$xk-200}] [expr {$yk-200}] [expr {$xk+200}] [expr {$yk+200}]
        lappend V [list K $xk $yk $yk]
        # NEG: via1 .. via3 stack at xn, metal4 bridge onto the top plate
        set yn $TY(NEG)
        via1 $xn $yn
        tp metal2 [expr {$xn-140}] [expr {$yn-185}] [expr {$xn+140}] [expr {$yn+185}]
        tp via2 [expr {$xn-140}] [expr {$yn-140}] [expr {$xn+140}] [expr {$yn+140}]
        tp metal3 [expr {$xn-250}] [expr {$yn-250}] [expr {$xn+250}] [expr {$yn+250}]
        tp via3 [expr {$xn-160}] [expr {$yn-160}] [expr {$xn+160}] [expr {$yn+160}]
        tp metal4 [expr {$xn-225}] [expr {$yn-225}] [expr {$xc+300}] [expr {$yn+225}]
        lappend V [list NEG $xn $yn $yn]
        # ---- metal1 tracks: from the leftmost to the rightmost via of each net ----
        foreach t $tracks {
            set xs [lmap v $V { if {[lindex $v 0] eq $t} { lindex $v 1 } else continue }]
            if {![llength $xs]} { error "wwl_ls: net $t has no port on its track" }
            set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
            if {$t in {WE SEL WWL}} { set xa [expr {$lx - 400}] }
            set TX($t) $xa
            tp metal1 [expr {$xa-160}] [expr {$TY($t)-130}] [expr {$xb+160}] [expr {$TY($t)+130}]
        }
        return [dict create TX [array get TX] TY [array get TY] lx $lx Yp $Yp]
    }

    proc schematic {p} {
        variable pins
        set devs {}
        foreach d [devices $p] {
            lassign $d inst model w l row nets
            lappend devs [list $inst sky130_fd_pr/$model.sym \
                [dict create W [um $w] L [um $l] nf 1 mult 1 model $model spiceprefix X] $nets]
        }
        lappend devs [list CC sky130_fd_pr/cap_mim_m3_1.sym \
            [dict create W [um [dict get $p cc_w]] L [um [dict get $p cc_l]] MF 1 model cap_mim_m3_1 spiceprefix X] \
            [dict create c0 NEG c1 K]]
        return [dict create pins $pins devices $devs]
    }

    proc generate {name user outroot} {
        variable pins
        set p [check $user]
        cell_begin $name
        set geo [draw $p]
        array set TX [dict get $geo TX]; array set TY [dict get $geo TY]
        foreach pin {WE SEL WWL} {
            port $pin metal1 [expr {$TX($pin)-160}] [expr {$TY($pin)-130}] [expr {$TX($pin)+100}] [expr {$TY($pin)+130}] [dict get $pins $pin]
        }
        set lx [dict get $geo lx]; set Yp [dict get $geo Yp]
        port VDD metal1 $lx [expr {$Yp-880}] [expr {$lx+260}] [expr {$Yp-620}]
        port VSS metal1 $lx -880 [expr {$lx+260}] -620
        set meta [dict create family wwl_ls params $user]
        return [cell_write $name $outroot [schematic $p] $meta]
    }

    proc fuzz_params {} {
        set c [format %.2f [expr {3.0 + 0.05*int(rand()*40)}]]
        return [dict create cc_w $c cc_l $c cx_w [lindex {2 3 4} [expr {int(rand()*3)}]] \
            cx_l [lindex {2 3 4} [expr {int(rand()*3)}]] drv_w [lindex {1 1.5 2} [expr {int(rand()*3)}]] \
            dly_l [lindex {0.5 1} [expr {int(rand()*2)}]]]
    }
}
