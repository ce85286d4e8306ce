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
    variable defaults [dict create cc_w 4.65 cc_l 4.7 cx_w 4 cx_l 4 pd_w 2 sw_w 4 drv_w 3 drv_l 0.3 kick_wn 2 kick_wp 4 dly_l 0.25]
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
        foreach k {cx_w pd_w sw_w drv_w kick_wn kick_wp} {
            set v [nm wwl_ls $k [dict get $p $k]]
            need_range wwl_ls $k $v [rules::get mos_w_min] [rules::get wwl_w_max] mos_w_min wwl_w_max
            dict set p $k $v
        }
        foreach {k m} {cx_l pfet_01v8 dly_l nfet_01v8 drv_l pfet_01v8} {
            set v [nm wwl_ls $k [dict get $p $k]]
            need_range wwl_ls $k $v [rules::lmin $m] [rules::get wwl_l_max] poly_w wwl_l_max
            dict set p $k $v
        }
        if {[dict get $p drv_l] < [rules::get wwl_l_leak]} {
            error "wwl_ls: drv_l=[um [dict get $p drv_l]] um below [um [rules::get wwl_l_leak]] um (rule [rules::id wwl_l_leak]: [rules::note wwl_l_leak])"
        }
        return $p
    }

    # Device columns: each {NFET PFET} ("-" = empty slot), left to right; a device is
    # {inst model w l {D net G net S net B net}} (nm). In a column the two devices share the x origin, so a gate
    # or drain on the same net lines up and shares one metal2 vertical. MNB is drawn with its drain strap on
    # VSS and source strap on ns (a symmetric nf=1 device): its column partner MPB has its drain on nb.
    proc columns {p} {
        set lmin [rules::get poly_w]
        set dw [dict get $p drv_w]; set dl [dict get $p drv_l]; set yl [dict get $p dly_l]
        set kn [dict get $p kick_wn]; set kp [dict get $p kick_wp]
        set l3 [rules::get wwl_l_leak]
        return [list \
            [list [list MNA nfet_01v8 840 $lmin {D nb G WE S ns B VSS}] [list MPA pfet_01v8 840 $lmin {D nb G WE S VDD B VDD}]] \
            [list [list MNB nfet_01v8 840 $lmin {D VSS G SEL S ns B VSS}] [list MPB pfet_01v8 840 $lmin {D nb G SEL S VDD B VDD}]] \
            [list [list MN0 nfet_01v8 2000 $lmin {D en G nb S VSS B VSS}] [list MP0 pfet_01v8 4000 $lmin {D en G nb S VDD B VDD}]] \
            [list [list MN1 nfet_01v8 840 $yl {D d1 G en S VSS B VSS}] [list MP1 pfet_01v8 1680 $yl {D d1 G en S VDD B VDD}]] \
            [list [list MN2 nfet_01v8 840 $yl {D d2 G d1 S VSS B VSS}] [list MP2 pfet_01v8 1680 $yl {D d2 G d1 S VDD B VDD}]] \
            [list [list MNK0 nfet_01v8 840 $lmin {D k0 G d2 S VSS B VSS}] [list MPK0 pfet_01v8 1680 $lmin {D k0 G d2 S VDD B VDD}]] \
            [list [list MNK1 nfet_01v8 840 $lmin {D k1 G k0 S VSS B VSS}] [list MPK1 pfet_01v8 1680 $lmin {D k1 G k0 S VDD B VDD}]] \
            [list [list MNK2 nfet_01v8 $kn $lmin {D K G k1 S VSS B VSS}] [list MPK2 pfet_01v8 $kp $lmin {D K G k1 S VDD B VDD}]] \
            [list [list MN3 nfet_01v8 1680 $l3 {D g2 G d2 S NEG B VSS}] [list MP3 pfet_01v8 840 $l3 {D g2 G d2 S VDD B VDD}]] \
            [list [list MSW nfet_01v8 [dict get $p sw_w] $lmin {D NEG G g2 S VSS B VSS}] -] \
            [list [list MPD nfet_01v8 [dict get $p pd_w] $lmin {D WWL G en S NEG B VSS}] -] \
            [list - [list MPU pfet_01v8 $dw $dl {D WWL G en S VDD B VDD}]] \
            [list - [list MCX pfet_01v8 [dict get $p cx_w] [dict get $p cx_l] {D VDD G NEG S VDD B VDD}]]]
    }
    # flat device list {inst model w l row nets}
    proc devices {p} {
        set out {}
        foreach c [columns $p] {
            foreach d $c row {n p} { if {$d ne "-"} { lappend out [list {*}[lrange $d 0 3] $row [lindex $d 4]] } }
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
        set ms [rules::get m1_s]
        # ---- column placement: both devices of a column share the x origin (diffusion left edge) ----
        set G {}
        set x 0; set ntop 0
        foreach c [columns $p] {
            set ox {}; set x1 0
            foreach d $c row {n p} {
                if {$d eq "-"} continue
                set d [list {*}[lrange $d 0 3] $row [lindex $d 4]]
                set g [devgeo $d]
                if {$ox eq ""} { set ox [expr {$x - [dict get $g x0]}] }
                dict set g ox $ox
                dict set G [lindex $d 0] $g
                set x1 [expr {max($x1, [dict get $g x1])}]
                if {$row eq "n"} { set ntop [expr {max($ntop, [lindex [dict get $g ports D] 3] + 30)}] }
            }
            set x [expr {$ox + $x1 + $gap}]
        }
        set nxend [expr {$x - $gap}]; set pxend $nxend
        # ---- verticals {net x yport row} of every routed port (rail sources join their strip in metal1) ----
        set V {}
        foreach d $devs {
            lassign $d inst model w l row nets
            set g [dict get $G $inst]; set ox [dict get $g ox]
            foreach t {G S D} {
                set net [dict get $nets $t]
                if {$t eq "S" && $net eq [dict get {n VSS p VDD} $row]} continue
                lassign [dict get $g vias $t] vx vy
                lappend V [list $net [expr {$vx+$ox}] $vy $row]
            }
        }
        set lx [dict get [lindex [dict values $G] 0] x0]
        # ---- capacitor position (right of the rows) and the x extent of every track ----
        set xr [expr {max($nxend, $pxend) + 600}]
        set xn [expr {$xr + 400}]
        # metal3 island of NEG: capm.11 (1.34 um in Magic) from the capm, capm.2b (1.2 um) from the bottom plate
        set xc [expr {$xn + 1700}]
        set xk [expr {$xc + 500}]
        foreach t $tracks {
            set xs [lmap v $V { if {[lindex $v 0] eq $t} { lindex $v 1 } else continue }]
            if {![llength $xs]} { error "wwl_ls: net $t has no port on its track" }
            set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
            if {$t in {WE SEL}} { set xa [expr {$lx - 400}] }
            if {$t eq "WWL"} { set xb [expr {$xb + 400}] }
            if {$t eq "K"} { set xb $xk }
            if {$t eq "NEG"} { set xb $xn }
            set TX($t) [list $xa $xb]
        }
        # ---- track rows: K in row 0 and NEG in row 2 (the capacitor spans both); the others, by left end,
        # into the lowest row where they keep metal1 spacing ----
        set rows [dict create 0 [list $TX(K)] 2 [list $TX(NEG)]]
        set TR(K) 0; set TR(NEG) 2
        set rest [lmap t $tracks { if {$t in {K NEG}} continue; list [lindex $TX($t) 0] $t }]
        foreach it [lsort -integer -index 0 $rest] {
            set t [lindex $it 1]
            set TR($t) [track_row rows {*}$TX($t) $ms]
        }
        set nrow [expr {[tcl::mathfunc::max {*}[dict keys $rows]] + 1}]
        set y0 [expr {$ntop + $ms + 130}]
        foreach t $tracks { set TY($t) [expr {$y0 + 400*$TR($t)}] }
        set ctop [expr {$y0 + 400*($nrow-1) + 130}]
        # p row: its metal1 strip bottom (local -880) one spacing above the channel
        set Yp [expr {$ctop + $ms + 880}]
        # vertical ends: the track, or for a drain on VDD the VDD strip (local y -750)
        set V [lmap v $V {
            lassign $v net x yp row
            if {$row eq "p"} { set yp [expr {$yp + $Yp}] }
            list $net $x $yp [expr {$net eq "VDD" ? $Yp - 750 : $net eq "VSS" ? -750 : $TY($net)}]
        }]
        # ---- no two verticals closer than metal2 / via1 spacing unless they are one net exactly aligned ----
        foreach a $V {
            foreach b $V {
                if {$a eq $b} continue
                lassign $a na xa ya1 ya2; lassign $b nb xb yb1 yb2
                if {$na eq $nb && $xa == $xb} continue
                if {abs($xa-$xb) >= 400} continue
                if {min($ya1,$ya2) - 160 < max($yb1,$yb2) + 160 + $ms && min($yb1,$yb2) - 160 < max($ya1,$ya2) + 160 + $ms} {
                    error "wwl_ls: metal2 verticals of $na and $nb too close at x=[um $xa]/[um $xb] um (rule [rules::id m2_s])"
                }
            }
        }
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
            if {$net in {VDD VSS}} { tp metal1 [expr {$x-160}] [expr {$yb-130}] [expr {$x+160}] [expr {$yb+130}] }
        }
        # ---- MIM capacitor right of the rows, its bottom-plate strip centred on the K track ----
        set yc [expr {$TY(K) + 290}]
        if {$TY(NEG) < $yc + 225 || $TY(NEG) > $yc + [dict get $p cc_l] - 225} {
            error "wwl_ls: NEG track outside the capacitor's height (cc_l=[um [dict get $p cc_l]] um)"
        }
        set cp [mimcap::check [dict create w [um [dict get $p cc_w]] l [um [dict get $p cc_l]] rows 1 cols 1]]
        odraw $xc $yc 0 { mimcap::draw $cp }
        # K: via1 + via2 stack onto the bottom-plate strip
        set yk $TY(K)
        via1 $xk $yk
        tp metal2 [expr {$xk-140}] [expr {$yk-185}] [expr {$xk+140}] [expr {$yk+185}]
        tp via2 [expr {$xk-140}] [expr {$yk-140}] [expr {$xk+140}] [expr {$yk+140}]
        tp metal3 [expr {$xk-200}] [expr {$yk-200}] [expr {$xk+200}] [expr {$yk+200}]
        # NEG: via1 .. via3 stack at xn, metal4 bridge onto the top plate
        set yn $TY(NEG)
        via1 $xn $yn
        tp metal2 [expr {$xn-140}] [expr {$yn-185}] [expr {$xn+140}] [expr {$yn+185}]
        tp via2 [expr {$xn-140}] [expr {$yn-140}] [expr {$xn+140}] [expr {$yn+140}]
        tp metal3 [expr {$xn-250}] [expr {$yn-250}] [expr {$xn+250}] [expr {$yn+250}]
        tp via3 [expr {$xn-160}] [expr {$yn-160}] [expr {$xn+160}] [expr {$yn+160}]
        tp metal4 [expr {$xn-225}] [expr {$yn-225}] [expr {$xc+300}] [expr {$yn+225}]
        # ---- metal1 tracks ----
        foreach t $tracks {
            lassign $TX($t) xa xb
            tp metal1 [expr {$xa-160}] [expr {$TY($t)-130}] [expr {$xb+160}] [expr {$TY($t)+130}]
            # internal nets named in the layout too (benches probe NEG, K, g2 in both netlists)
            if {$t ni {WE SEL WWL}} { netlabel $t metal1 [expr {$xb-100}] [expr {$TY($t)-100}] [expr {$xb+100}] [expr {$TY($t)+100}] }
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
        foreach pin {WE SEL} {
            set x [lindex $TX($pin) 0]
            port $pin metal1 [expr {$x-160}] [expr {$TY($pin)-130}] [expr {$x+100}] [expr {$TY($pin)+130}] [dict get $pins $pin]
        }
        set x [lindex $TX(WWL) 1]
        port WWL metal1 [expr {$x-100}] [expr {$TY(WWL)-130}] [expr {$x+160}] [expr {$TY(WWL)+130}] out
        set lx [dict get $geo lx]; set Yp [dict get $geo Yp]
        port VDD metal1 $lx [expr {$Yp-880}] [expr {$lx+260}] [expr {$Yp-620}]
        port VSS metal1 $lx -880 [expr {$lx+260}] -620
        set meta [dict create family wwl_ls params $user]
        return [cell_write $name $outroot [schematic $p] $meta]
    }

    proc fuzz_params {} {
        set pick {apply {{l} {lindex $l [expr {int(rand()*[llength $l])}]}}}
        set c [format %.2f [expr {3.0 + 0.05*int(rand()*40)}]]
        return [dict create cc_w $c cc_l [format %.2f [expr {$c + 0.05*int(rand()*5)}]] \
            cx_w [{*}$pick {2 3 4}] cx_l [{*}$pick {2 3 4}] pd_w [{*}$pick {1.5 2}] sw_w [{*}$pick {2 3 4}] \
            drv_w [{*}$pick {1.5 2 3}] kick_wn [{*}$pick {1 2}] kick_wp [{*}$pick {2 4}] dly_l [{*}$pick {0.25 0.5 1}]]
    }

}
