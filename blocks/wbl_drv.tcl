# WBL driver (issue #8 item 2): a Miller-compensated two-stage op-amp connected as a unity-gain follower, a
# PMOS pass switch from its output to the write bit line (write '1') and an NMOS pull-down of the bit line to
# VSS (write '0' and idle: the rail the NMOS input pair cannot follow). docs/wbl_drv.md, analysis/wbl_drv.tcl.
#
# Circuit (nets as in the schematic and the layout):
#   input pair  (lib/pair.tcl, style cc, ring 1)  nfet_01v8_lvt in_w/in_l, in_nf fingers each
#               A: M1 D=X1 G=VOUT S=TAIL (feedback, diode side)   B: M2 D=X2 G=VIN S=TAIL   dummies on TAIL
#   P array     (matched-array engine of lib/pair.tcl, the load mirror of lib/mirror.tcl plus the output device)
#               pfet_01v8 ld_w/ld_l, S=VDD:  A: M3 D=G=X1 (ld_nf)  B: M4 D=X2 G=X1 (ld_nf)  C: M6 D=VOUT G=X2 (out_nf)
#   N array     (bias mirror of lib/mirror.tcl with three outputs plus the pull-down), nfet_01v8 bn_w/bn_l, S=VSS:
#               A: M8 D=G=IBIAS (bias_nf)  B: M5 D=TAIL G=IBIAS (tail_nf)  C: M7 D=VOUT G=IBIAS (sink_nf)
#               E: M9 D=WBL G=SW0 (pd_nf)
#   switch      pfet_01v8 ld_w/ld_l, S=VOUT: A: MS D=WBL G=SW1B (sw_nf), dummies on VOUT
#   Cc          cap_mim_m3_1 cc_w x cc_l (lib/mimcap.tcl): metal3 bottom plate = X2, metal4 top plate = VOUT
# IBIAS is a current input (the bias reference; benches drive it from an ideal current source).
#
# Parameters (dict, defaults in wbl_drv::defaults; W/L um per finger):
#   in_w in_l in_nf         input pair (in_nf even: two cc rows)
#   ld_w ld_l ld_nf out_nf  P array (ld_nf even, out_nf a multiple of 4: two rows, M6 split on both sides)
#   bn_w bn_l bias_nf tail_nf sink_nf pd_nf   N array (bias_nf, pd_nf even; tail_nf, sink_nf multiples of 4)
#   sw_nf                   pass switch fingers (P unit of the P array)
#   cc_w cc_l               Miller capacitor (one cap_mim_m3_1 unit), um
#
# Layout (nm): the input pair is generated as its own cell NAME_inp (uct::pair::generate, so its .meta carries
# the pair's intent: CC, dummies on all sides, ringed), placed with getcell and flattened in place (the top
# cell is flat: the sign-off and extraction scripts read one .mag); the other arrays are painted by the
# library's engine (uct::pair::draw_array / draw_body) into the top cell at an offset (the library's paint
# is redirected through an offset while they draw). Stack from the bottom: N array, input pair, P array,
# switch; the capacitor right of the P array. Routing: each exported net leaves its block's left metal1
# column (or the block's tap bar / ring) through a via1 + via2 stack placed where the column has no metal2
# (the device band of a row) and runs left in metal3 to a vertical metal2 trunk, one trunk per net, in a
# channel left of the stack; X2 and VOUT also leave the P array's right columns in metal3 / metal4 to the
# capacitor's plates. A p+ guard ring (uct::guardring::ring) closes round everything. Ports: the metal2
# trunks, at their lower ends.
namespace eval ::uct::wbl_drv {
    namespace path ::uct
    variable defaults [dict create in_w 4 in_l 0.5 in_nf 4 ld_w 4 ld_l 0.18 ld_nf 2 out_nf 24 \
        bn_w 2 bn_l 2 bias_nf 2 tail_nf 4 sink_nf 24 pd_w 2 pd_l 0.15 pd_nf 1 sw_nf 1 cc_w 16 cc_l 16]
    variable pins {VIN in VOUT out WBL inout IBIAS in SW0 in SW1B in VDD inout VSS inout}
    # trunk order in the channel, outermost (left) first: the high-impedance node X2 innermost (shortest
    # stubs) with VSS beside it, VDD between X1 and VOUT (extracted couplings between X1, X2, VOUT and TAIL
    # cost phase margin)
    variable trunks {VIN SW0 SW1B WBL IBIAS TAIL X1 VDD VOUT VSS X2}
    variable tpitch 1200

    proc nf_rule {key v mult} {
        if {![string is integer -strict $v] || $v < $mult || $v > [rules::get pair_nf_max] || $v % $mult} {
            error "wbl_drv: $key=$v must be a multiple of $mult in $mult..[rules::get pair_nf_max] (rule [rules::id wbl_nf]: [rules::note wbl_nf])"
        }
        return $v
    }

    proc check {user} {
        variable defaults
        set p [params wbl_drv $defaults $user]
        foreach {w l m} {in_w in_l nfet_01v8_lvt ld_w ld_l pfet_01v8 bn_w bn_l nfet_01v8 pd_w pd_l nfet_01v8} {
            set wv [nm wbl_drv $w [dict get $p $w]]
            set lv [nm wbl_drv $l [dict get $p $l]]
            need_range wbl_drv $w $wv [rules::get mos_w_min] [rules::get wbl_w_max] mos_w_min wbl_w_max
            need_range wbl_drv $l $lv [rules::lmin $m] [rules::get wbl_l_max] poly_w wbl_l_max
            dict set p $w $wv; dict set p $l $lv
        }
        foreach {k m} {in_nf 2 ld_nf 2 out_nf 4 bias_nf 2 tail_nf 4 sink_nf 4 pd_nf 1 sw_nf 1} {
            nf_rule $k [dict get $p $k] $m
        }
        foreach k {cc_w cc_l} {
            set v [nm wbl_drv $k [dict get $p $k]]
            need_range wbl_drv $k $v [rules::get cap_w_min] [rules::get wbl_cc_max] cap_w_min wbl_cc_max
            dict set p $k $v
        }
        return $p
    }

    # ---- the four device groups: engine parameters, pattern, nets ----
    proc inp_params {p} {
        return [dict create model nfet_01v8_lvt w [um [dict get $p in_w]] l [um [dict get $p in_l]] \
            nf [dict get $p in_nf] style cc rows 2 ring 1 tap 1]
    }
    proc rep {s n} { return [lrepeat $n $s] }
    proc groups {p} {
        set ld [dict get $p ld_nf]; set o4 [expr {[dict get $p out_nf] / 4}]
        set ab {}; set ba {}
        for {set i 0} {$i < $ld / 2} {incr i} { lappend ab A B; lappend ba B A }
        set cc [rep C $o4]
        set prow [list [concat $cc $ab $cc] [concat $cc $ba $cc]]
        set b2 [expr {[dict get $p bias_nf] / 2}]; set t4 [expr {[dict get $p tail_nf] / 4}]
        set s4 [expr {[dict get $p sink_nf] / 4}]
        set nrow [concat [rep C $s4] [rep B $t4] [rep A $b2] [rep B $t4] [rep C $s4]]
        set P [dict create model pfet_01v8 w [dict get $p ld_w] l [dict get $p ld_l] ring 0 tap 1]
        set N [dict create model nfet_01v8 w [dict get $p bn_w] l [dict get $p bn_l] ring 0 tap 1]
        return [dict create \
            parr [dict create p $P pat [pattern::add_dummies $prow] src VDD body VDD \
                nets {A {D X1 G X1} B {D X2 G X1} C {D VOUT G X2}}] \
            narr [dict create p $N pat [pattern::add_dummies [list $nrow $nrow]] src VSS body VSS \
                nets {A {D IBIAS G IBIAS} B {D TAIL G IBIAS} C {D VOUT G IBIAS}}] \
            darr [dict create p [dict create model nfet_01v8 w [dict get $p pd_w] l [dict get $p pd_l] ring 0 tap 1] \
                pat [pattern::add_dummies [list [rep A [dict get $p pd_nf]]]] src VSS body VSS nets {A {D WBL G SW0}}] \
            sarr [dict create p $P pat [pattern::add_dummies [list [rep A [dict get $p sw_nf]]]] src VOUT body VDD \
                nets {A {D WBL G SW1B}}]]
    }

    # ---- painting through an offset (the library's uct::paint is redirected while a block draws) ----
    variable OFF {0 0}
    variable DRY 0
    variable GBB {}
    proc gbb_add {x1 y1 x2 y2} {
        variable GBB
        if {$GBB eq {}} { set GBB [list $x1 $y1 $x2 $y2]; return }
        lassign $GBB a b c d
        set GBB [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
    }
    proc opaint {layer x1 y1 x2 y2} {
        variable OFF; variable DRY
        lassign $OFF dx dy
        set X1 [expr {$x1+$dx}]; set Y1 [expr {$y1+$dy}]; set X2 [expr {$x2+$dx}]; set Y2 [expr {$y2+$dy}]
        if {!$DRY} {
            ::uct::box $X1 $Y1 $X2 $Y2
            magic::paint $layer
            gbb_add $X1 $Y1 $X2 $Y2
        }
        set bb $::uct::bb
        if {$bb eq {}} { set ::uct::bb [list $x1 $y1 $x2 $y2]; return }
        lassign $bb a b c d
        set ::uct::bb [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
    }
    # Run SCRIPT (in the caller's frame) with the library drawing at offset dx dy (dry: nothing painted,
    # only the local bounding box kept); sub-block port labels are dropped (the top level names the nets).
    # Returns {result localbbox}.
    proc offset_draw {dx dy dry script} {
        variable OFF; variable DRY
        set OFF [list $dx $dy]; set DRY $dry
        set ::uct::bb {}
        rename ::uct::paint ::uct::_wbl_paint_saved
        rename ::uct::port ::uct::_wbl_port_saved
        proc ::uct::paint {layer x1 y1 x2 y2} { ::uct::wbl_drv::opaint $layer $x1 $y1 $x2 $y2 }
        proc ::uct::port {args} {}
        set rc [catch {uplevel 1 $script} res opts]
        rename ::uct::paint {}; rename ::uct::port {}
        rename ::uct::_wbl_paint_saved ::uct::paint
        rename ::uct::_wbl_port_saved ::uct::port
        set OFF {0 0}; set DRY 0
        if {$rc} { return -options $opts $res }
        return [list $res $::uct::bb]
    }
    # top-level paint in nm (global coordinates)
    proc tp {layer x1 y1 x2 y2} {
        ::uct::box $x1 $y1 $x2 $y2
        magic::paint $layer
        gbb_add $x1 $y1 $x2 $y2
    }

    # ---- routing primitives (global nm) ----
    # via stack from a metal1 shape at (xc,yc) up to metal3: via1, metal2 pad, via2, metal3 pad
    proc stack13 {xc yc} {
        tp via1 [expr {$xc-130}] [expr {$yc-130}] [expr {$xc+130}] [expr {$yc+130}]
        tp metal2 [expr {$xc-140}] [expr {$yc-185}] [expr {$xc+140}] [expr {$yc+185}]
        tp via2 [expr {$xc-140}] [expr {$yc-140}] [expr {$xc+140}] [expr {$yc+140}]
        tp metal3 [expr {$xc-200}] [expr {$yc-200}] [expr {$xc+200}] [expr {$yc+200}]
    }
    # metal3 stub at yc from xa to xb (pads 200 beyond both centres)
    proc m3h {xa xb yc} {
        tp metal3 [expr {min($xa,$xb)-200}] [expr {$yc-200}] [expr {max($xa,$xb)+200}] [expr {$yc+200}]
    }
    # via2 from a metal3 stub down onto a metal2 trunk at (xt,yc)
    proc via2_at {xt yc} {
        tp via2 [expr {$xt-140}] [expr {$yc-140}] [expr {$xt+140}] [expr {$yc+140}]
    }

    # Stub slots of a block: y centres (local) in the device bands of its rows, where no metal2 runs:
    # band of row r = [yr - 525 + m2.2 + pad/2, yr + w + 200 - m2.2 - pad/2], pitch 800 (metal3 0.4 + 0.4).
    proc slots {pl w} {
        set ys {}
        foreach f [dict get $pl fingers] { lappend ys [lindex $f 4] }
        set out {}
        foreach yr [lsort -integer -unique $ys] {
            for {set y [expr {$yr - 200}]} {$y <= $yr + $w - 125} {incr y 800} { lappend out $y }
        }
        return $out
    }
    proc colx {pl net side} {
        foreach c [dict get $pl cols] {
            lassign $c n x0 x1 s
            if {$n eq $net && $s eq $side} { return [expr {($x0+$x1)/2}] }
        }
        error "wbl_drv: no $side column for net $net"
    }

    # next free stub slot of the caller's list variable
    proc take {slv} {
        upvar 1 $slv sl
        set y [lindex $sl 0]; set sl [lrange $sl 1 end]
        if {$y eq ""} { error "wbl_drv: no free stub slot left in a block (rule [rules::id wbl_nf])" }
        return $y
    }

    proc draw {p name outroot} {
        variable trunks; variable GBB {}
        set G [groups $p]
        set gap 2000
        # --- sizes (dry runs) ---
        set inpP [pair::check [inp_params $p]]
        set inpPat [pair::pattern_of $inpP]
        set inpNets [pair::nets_of $inpP]
        lassign [offset_draw 0 0 1 {
            set pl [pair::draw_array $inpP $inpPat $inpNets]; pair::draw_body $inpP $pl; set pl }] inpPl inpBB
        foreach g {narr darr parr sarr} {
            set gp [dict get $G $g p]; set pat [dict get $G $g pat]; set nets [dict get $G $g nets]
            lassign [offset_draw 0 0 1 { set pl [pair::draw_array $gp $pat $nets]; pair::draw_body $gp $pl; set pl }] pl bb
            dict set G $g pl $pl; dict set G $g bb $bb
        }
        # --- floorplan: left edges at x = 0, stacked bottom-up (N array, switch, input pair, P array) with gaps:
        # the switch next to the N array keeps the WBL trunk short ---
        set y 0
        foreach g {narr darr sarr inp parr} {
            set bb [expr {$g eq "inp" ? $inpBB : [dict get $G $g bb]}]
            lassign $bb a b c d
            set off($g) [list [expr {-$a}] [expr {$y - $b}]]
            set top($g) [expr {$y + $d - $b}]
            set right($g) [expr {$c - $a}]
            set y [expr {$top($g) + $gap}]
        }
        # --- input pair: its own cell, placed with getcell (lower-left of its bbox at the box) ---
        set sub ${name}_inp
        pair::generate $sub [inp_params $p] $outroot
        magic::addpath [file join $outroot $sub]
        cell_begin $name
        lassign $off(inp) dx dy
        lassign $inpBB a b c d
        ::uct::box [expr {$a+$dx}] [expr {$b+$dy}] [expr {$a+$dx}] [expr {$b+$dy}]
        magic::getcell $sub
        # flattened in place (the pair cell NAME_inp stays on disk as drawn: its .meta carries the pair's
        # intent, CC with dummies on all sides and its own ring, for the layout check)
        magic::flatten -nolabels -doinplace ${sub}_0
        gbb_add [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}]
        # --- engine arrays ---
        foreach g {narr darr parr sarr} {
            set gp [dict get $G $g p]; set pat [dict get $G $g pat]; set nets [dict get $G $g nets]
            lassign $off($g) dx dy
            lassign [offset_draw $dx $dy 0 { set pl [pair::draw_array $gp $pat $nets]; set body [pair::draw_body $gp $pl]; list $pl $body }] res bb
            lassign $res pl body
            dict set G $g bodyret $body
            # source column = body net: metal1 link from the left S column down onto the bottom tap strip
            if {[dict get $G $g src] eq [dict get $G $g body]} {
                lassign [dict get $pl m1y] ymin ymax
                set xs [colx $pl S L]
                tp metal1 [expr {$xs-130+$dx}] [expr {$ymin-330+$dy}] [expr {$xs+130+$dx}] [expr {$ymin+$dy}]
            }
        }
        # --- exports: net -> list of {x y} stack points (global), per block slot assignment ---
        set exp [dict create]
        # N array: VSS on its left tap bar, the rest on left columns
        foreach g {narr darr parr sarr} {
            set pl [dict get $G $g pl]; lassign $off($g) dx dy
            set sl [slots $pl [dict get $G $g p w]]
            set bar [dict get $G $g bodyret port]
            set barx [expr {[lindex $bar 0] + 150 + $dx}]
            set nl {}
            dict for {s n} [dict get $G $g nets] { lappend nl [dict get $n D] [dict get $n G] }
            if {[dict get $G $g src] ne [dict get $G $g body]} { lappend nl S }
            foreach net [lsort -unique $nl] {
                set x [expr {[colx $pl $net L] + $dx}]
                set tn [expr {$net eq "S" ? [dict get $G $g src] : $net}]
                dict lappend exp $tn [list $x [expr {[take sl] + $dy}]]
            }
            dict lappend exp [dict get $G $g body] [list $barx [expr {[take sl] + $dy}]]
            set SL($g) $sl
        }
        # input pair: columns of the placed sub-cell (same plan), ring (VSS) on its left side
        lassign $off(inp) dx dy
        set sl [slots $inpPl [dict get $inpP w]]
        foreach {net tn} {DA X1 DB X2 GA VOUT GB VIN S TAIL} {
            dict lappend exp $tn [list [expr {[colx $inpPl $net L] + $dx}] [expr {[take sl] + $dy}]]
        }
        # ring left side: ring tap ox0 = bbox x0 (the ring is the outermost paint of the sub-cell)
        lassign $inpBB a b c d
        set rw [rules::get tap_w_min]
        set ry [expr {[take sl] + $dy}]
        set rx0 [expr {$a + $dx + 20}]; set rx1 [expr {$a + $dx + $rw - 20}]
        tp metal1 [expr {$rx0 - 120}] [expr {$ry - 200}] $rx1 [expr {$ry + 200}]
        dict lappend exp VSS [list [expr {($rx0 - 120 + $rx1) / 2}] $ry]
        # --- channel of metal2 trunks left of the stack ---
        variable tpitch
        set tx0 [expr {-$gap - $tpitch * ([llength $trunks] - 1)}]
        set i 0
        foreach t $trunks { set TX($t) [expr {$tx0 + $tpitch*$i}]; incr i }
        # stubs
        set ylo [dict create]; set yhi [dict create]
        dict for {net pts} $exp {
            foreach pt $pts {
                lassign $pt x yc
                stack13 $x $yc
                m3h $TX($net) $x $yc
                via2_at $TX($net) $yc
                if {![dict exists $ylo $net] || $yc < [dict get $ylo $net]} { dict set ylo $net $yc }
                if {![dict exists $yhi $net] || $yc > [dict get $yhi $net]} { dict set yhi $net $yc }
            }
        }
        # --- Miller capacitor right of the P array, X2 / VOUT from the P array's right columns ---
        set pl [dict get $G parr pl]; lassign $off(parr) dx dy
        set sl $SL(parr)
        set yx2 [expr {[lindex $sl end] + $dy}]
        set yvo [expr {[lindex $sl end-1] + $dy}]
        set xx2 [expr {[colx $pl X2 R] + $dx}]
        set xvo [expr {[colx $pl VOUT R] + $dx}]
        set cp [mimcap::check [dict create w [um [dict get $p cc_w]] l [um [dict get $p cc_l]] rows 1 cols 1]]
        set e3 [rules::get m3_enc_cap]
        # right of every block it could face in y (the N array at the bottom is far below it)
        set cx [expr {max($right(parr), $right(inp), $right(sarr), $right(darr)) + $gap + $e3}]
        # cap centred on the two stub rows
        set cy [expr {($yx2 + $yvo) / 2 - [dict get $p cc_l] / 2}]
        offset_draw $cx $cy 0 { mimcap::draw $cp }
        stack13 $xx2 $yx2
        m3h $xx2 [expr {$cx + 200}] $yx2
        stack13 $xvo $yvo
        tp metal3 [expr {$xvo-250}] [expr {$yvo-250}] [expr {$xvo+250}] [expr {$yvo+250}]
        tp via3 [expr {$xvo-160}] [expr {$yvo-160}] [expr {$xvo+160}] [expr {$yvo+160}]
        tp metal4 [expr {$xvo-225}] [expr {$yvo-225}] [expr {$cx + 300}] [expr {$yvo+225}]
        # --- trunks (metal2), ports at their lower ends ---
        set ymin [tcl::mathfunc::min {*}[dict values $ylo]]
        set ptop [expr {$ymin - 600}]
        foreach t $trunks {
            set y0 [expr {$ptop - 400}]
            tp metal2 [expr {$TX($t)-185}] $y0 [expr {$TX($t)+185}] [expr {[dict get $yhi $t] + 185}]
            set TY($t) $y0
        }
        # --- guard ring round everything; VSS: its bottom side joined to the VSS trunk by a via1 ---
        lassign $GBB a b c d
        set r [guardring::ring [list [snapup $a] [snapup $b] [snapup $c] [snapup $d]] ptap ""]
        lassign [dict get $r port] px0 py0 px1 py1
        set xv $TX(VSS)
        set vy [expr {($py0+$py1)/2}]
        tp metal2 [expr {$xv-185}] [expr {$vy - 215}] [expr {$xv+185}] [expr {$ptop}]
        tp metal1 [expr {$xv-185}] [expr {$vy - 215}] [expr {$xv+185}] [expr {$vy + 215}]
        tp via1 [expr {$xv-130}] [expr {$vy-130}] [expr {$xv+130}] [expr {$vy+130}]
        # one input-device finger (M1, letter A) in top-cell nm: its diffusion island and gate x span, for the
        # planted layout fault (signoff/faults_wbl_drv.sh) and reports
        lassign $off(inp) dx dy
        set K [dict get $inpPl K]
        foreach fg [dict get $inpPl fingers] {
            lassign $fg s r k x0 y0
            if {$s ne "A"} continue
            set gx [expr {$x0 + $dx + [dict get $K sd]}]
            set site [dict create island [list [expr {$x0+$dx}] [expr {$y0+$dy}] [expr {$x0+$dx+[dict get $K iw]}] [expr {$y0+$dy+[dict get $inpP w]}]] \
                gate [list $gx [expr {$gx + [dict get $inpP l]}]]]
            break
        }
        return [dict create TX [array get TX] TY [array get TY] ptop $ptop sub $sub site $site]
    }

    proc schematic {p} {
        variable pins
        set G [groups $p]
        set devs {}
        set inp [pair::check [inp_params $p]]
        set cnt [pattern::counts [pair::pattern_of $inp]]
        set w [um [dict get $p in_w]]; set l [um [dict get $p in_l]]
        foreach {s inst dn gn sn} {A M1 X1 VOUT TAIL B M2 X2 VIN TAIL D MDI TAIL TAIL TAIL} {
            lappend devs [list $inst sky130_fd_pr/nfet_01v8_lvt.sym \
                [dict create W $w L $l nf 1 mult [dict get $cnt $s] model nfet_01v8_lvt spiceprefix X] \
                [dict create D $dn G $gn S $sn B VSS]]
        }
        foreach {g insts} {parr {A M3 B M4 C M6 D MDP} narr {A M8 B M5 C M7 D MDN} darr {A M9 D MD9} sarr {A MS D MDS}} {
            set gp [dict get $G $g p]
            set cnt [pattern::counts [dict get $G $g pat]]
            set src [dict get $G $g src]
            foreach {s inst} $insts {
                if {$s eq "D"} { set D $src; set Gn $src } else { set D [dict get $G $g nets $s D]; set Gn [dict get $G $g nets $s G] }
                set model [dict get $gp model]
                lappend devs [list $inst sky130_fd_pr/$model.sym \
                    [dict create W [um [dict get $gp w]] L [um [dict get $gp l]] nf 1 mult [dict get $cnt $s] model $model spiceprefix X] \
                    [dict create D $D G $Gn S $src B [dict get $G $g body]]]
            }
        }
        lappend devs [list CC sky130_fd_pr/cap_mim_m3_1.sym \
            [dict create W [um [dict get $p cc_w]] L [um [dict get $p cc_l]] MF 1 model cap_mim_m3_1 spiceprefix X] \
            [dict create c0 VOUT c1 X2]]
        return [dict create pins $pins devices $devs]
    }

    proc generate {name user outroot} {
        variable pins
        set p [check $user]
        set outroot [file normalize $outroot]
        set sub ${name}_inp
        if {[catch {
            set geo [draw $p $name $outroot]
            array set TX [dict get $geo TX]; array set TY [dict get $geo TY]
            foreach {pin dir} $pins {
                ::uct::port $pin metal2 [expr {$TX($pin)-185}] $TY($pin) [expr {$TX($pin)+185}] [expr {$TY($pin)+370}] $dir
            }
            set intent [dict create ringed 1 dummies row_ends]
            set meta [dict create family wbl_drv params $user intent $intent subcells [list $sub] \
                sites [dict create inp_a [dict get $geo site]]]
            set dir [cell_write $name $outroot [schematic $p] $meta]
        } err opts]} {
            file delete -force [file join $outroot $sub] [file join $outroot $name]
            return -options $opts $err
        }
        return $dir
    }

    proc fuzz_params {} {
        set in_nf [lindex {2 4 6} [expr {int(rand()*3)}]]
        set ld_nf [lindex {2 4} [expr {int(rand()*2)}]]
        return [dict create in_w [format %.2f [expr {2.0 + 0.5*int(rand()*5)}]] in_l [lindex {0.5 1 1.5} [expr {int(rand()*3)}]] \
            in_nf $in_nf ld_nf $ld_nf out_nf [expr {4*(1+int(rand()*3))}] sink_nf [expr {4*(1+int(rand()*3))}] \
            sw_nf [expr {1+int(rand()*3)}] cc_w [format %.1f [expr {8 + int(rand()*6)}]] cc_l [format %.1f [expr {8 + int(rand()*6)}]]]
    }
}
