# MOS primitive: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, drawn by our own paint code.
#
# Parameters (dict, defaults in mos::defaults):
#   model      device flavour (nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt)
#   w          finger width, um (>= 0.42)          l   gate length, um (>= 0.15)
#   nf         number of fingers, 1..64 (shared source/drain diffusion between fingers)
#   gate_ends  1 = gate contact at the bottom end, 2 = both ends
#   tap        1 = body tap row below the device (p+ in substrate / n+ in the nwell), port B
#
# Geometry (nm, origin at the lower-left corner of the diffusion): fingers run vertically; source/drain
# regions alternate S D S D ... left to right; source straps go down to an M1 rail below the device,
# drain straps go up to an M1 rail above it; the gate poly joins in a bar below (and above) the
# diffusion and is contacted on a pad at the left end, strapped to an M1 pad (port G).
namespace eval ::uct::mos {
    namespace path ::uct
    variable defaults [dict create model nfet_01v8 w 1.0 l 0.15 nf 1 gate_ends 1 tap 1]
    variable models {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt}

    # Validate parameters and convert to nm. Returns the normalised dict (w l in nm).
    proc check {user} {
        variable defaults; variable models
        set p [params mos $defaults $user]
        need_oneof mos model [dict get $p model] $models
        set w [nm mos w [dict get $p w]]
        set l [nm mos l [dict get $p l]]
        need_range mos w $w [rules::get mos_w_min] [rules::get mos_w_max] mos_w_min mos_w_max
        need_range mos l $l [rules::lmin [dict get $p model]] [rules::get mos_l_max] poly_w mos_l_max
        need_int mos nf [dict get $p nf] 1 [rules::get mos_nf_max] " (rule [rules::id mos_nf_max])"
        need_oneof mos gate_ends [dict get $p gate_ends] {1 2}
        dict set p tap [need_bool mos tap [dict get $p tap]]
        dict set p w $w
        dict set p l $l
        return $p
    }

    proc is_p {model} { string match pfet* $model }

    # Magic paint types for a flavour.
    proc types {model} {
        switch -- $model {
            nfet_01v8     { return {diff ndiff dc ndiffc fet nfet tap psubdiff tc psubdiffcont} }
            nfet_01v8_lvt { return {diff ndiff dc ndiffc fet nfetlvt tap psubdiff tc psubdiffcont} }
            pfet_01v8     { return {diff pdiff dc pdiffc fet pfet tap nsubdiff tc nsubdiffcont} }
            pfet_01v8_hvt { return {diff pdiff dc pdiffc fet pfethvt tap nsubdiff tc nsubdiffcont} }
        }
    }

    # Fixed layout constants, derived from the rule table.
    proc k {} {
        set c  [rules::get licon_w]
        set g  60   ;# licon to gate, >= licon.11 (55) rounded to keep licon.5c end enclosure
        return [dict create c $c g $g sd [expr {$c + 2*$g}] ]
    }

    # Draw into the current (empty) cell. Returns dict of geometry facts (bbox, finger x list, ports).
    proc draw {p} {
        set w [dict get $p w]; set l [dict get $p l]; set nf [dict get $p nf]
        set t [types [dict get $p model]]
        set K [k]; set c [dict get $K c]; set g [dict get $K g]; set sd [dict get $K sd]
        set pitch [expr {$l + $sd}]
        set xend [expr {$nf * $pitch + $sd}]
        set yenc [rules::get diff_enc_licon]           ;# licon.5a in y
        set m1e  [rules::get m1_enc_mcon]
        set m1e1 [rules::get m1_enc_mcon1]
        set lie1 [rules::get li_enc_licon1]
        # diffusion and gate fingers
        paint [dict get $t diff] 0 0 $xend $w
        set gates {}
        for {set i 0} {$i < $nf} {incr i} {
            set gx [expr {$sd + $i*$pitch}]
            lappend gates $gx
        }
        # gate bars and contact pads
        set endc [rules::get poly_endcap]
        set padh [expr {$c + 2*[rules::get poly_enc_licon1]}]   ;# 330
        set cx1 [expr {-[rules::get plicon_s_diff]}]             ;# poly licon right edge
        set cx0 [expr {$cx1 - $c}]
        set px0 [expr {$cx0 - [rules::get poly_enc_licon]}]
        set lastg [expr {[lindex $gates end] + $l}]
        set ends [list bot]
        if {[dict get $p gate_ends] == 2} { lappend ends top }
        set gy0 [expr {-$endc}]; set gy1 [expr {$w + $endc}]
        foreach e $ends {
            if {$e eq "bot"} { set by1 [expr {-$endc}]; set by0 [expr {$by1 - $padh}] } \
            else { set by0 [expr {$w + $endc}]; set by1 [expr {$by0 + $padh}] }
            paint poly $px0 $by0 $lastg $by1
            if {$e eq "bot"} { set gy0 $by0 } else { set gy1 $by1 }
            set cy0 [expr {$by0 + [rules::get poly_enc_licon1]}]; set cy1 [expr {$cy0 + $c}]
            paint polycont $cx0 $cy0 $cx1 $cy1
            paint locali $cx0 [expr {$cy0 - $lie1}] $cx1 [expr {$cy1 + $lie1}]
            paint mcon $cx0 $cy0 $cx1 $cy1
            # 100 nm y enclosure (> m1.5) so the pad alone meets metal1 min area (m1.6)
            set gpad [list [expr {$cx0 - $m1e}] [expr {$cy0 - 100}] [expr {$cx1 + $m1e}] [expr {$cy1 + 100}]]
            dict set ports Gc$e [list $cx0 $cy0 $cx1 $cy1]
            paint metal1 {*}$gpad
            dict set ports G$e $gpad
        }
        foreach gx $gates { paint poly $gx $gy0 [expr {$gx + $l}] $gy1 }
        foreach gx $gates { paint [dict get $t fet] $gx 0 [expr {$gx + $l}] $w }
        # source/drain contacts and straps
        set srail_top [expr {$yenc - $m1e1 - [rules::get m1_s]}]
        set rw 260
        set srail [list 0 [expr {$srail_top - $rw}] 0 $srail_top]
        set drail_bot [expr {$w - $yenc + $m1e1 + [rules::get m1_s]}]
        if {[dict get $p gate_ends] == 2} {
            # keep the drain rail clear of the top gate pad's M1 in y as well
            set drail_bot [expr {max($drail_bot, [lindex [dict get $ports Gtop] 3] + [rules::get m1_s])}]
        }
        set xs {}; set xd {}
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$i * $pitch}]
            set kx0 [expr {$x + $g}]; set kx1 [expr {$kx0 + $c}]
            paint [dict get $t dc] $kx0 $yenc $kx1 [expr {$w - $yenc}]
            paint locali $kx0 [expr {$yenc - $lie1}] $kx1 [expr {$w - $yenc + $lie1}]
            paint mcon $kx0 $yenc $kx1 [expr {$w - $yenc}]
            if {$i % 2 == 0} {
                paint metal1 [expr {$kx0 - $m1e}] [expr {$srail_top - $rw}] [expr {$kx1 + $m1e}] [expr {$w - $yenc + $m1e1}]
                lappend xs [expr {$kx0 - $m1e}] [expr {$kx1 + $m1e}]
            } else {
                paint metal1 [expr {$kx0 - $m1e}] [expr {$yenc - $m1e1}] [expr {$kx1 + $m1e}] [expr {$drail_bot + $rw}]
                lappend xd [expr {$kx0 - $m1e}] [expr {$kx1 + $m1e}]
            }
        }
        set S [list [lindex $xs 0] [expr {$srail_top - $rw}] [lindex $xs end] $srail_top]
        set D [list [lindex $xd 0] $drail_bot [lindex $xd end] [expr {$drail_bot + $rw}]]
        paint metal1 {*}$S
        paint metal1 {*}$D
        dict set ports S $S
        dict set ports D $D
        set ybot [lindex $S 1]
        # body tap row below the source rail
        if {[dict get $p tap]} {
            set te0 [rules::get tap_enc_licon0]
            set th [expr {$c + 2*$te0}]
            set ty1 [expr {$ybot - [rules::get m1_s] + $m1e}]
            # poly licon to p+ tap: licon.9 + psdm.5a (0.235 um)
            set ty1 [expr {min($ty1, [lindex [dict get $ports Gcbot] 1] - [rules::get plicon_s_pdiff])}]
            set ty0 [expr {$ty1 - $th}]
            set tx0 $px0; set tx1 [expr {max($xend, $lastg)}]
            paint [dict get $t tap] $tx0 $ty0 $tx1 $ty1
            # tap enclosure of its contact: 0.12 um along the row (licon.7), 0.05 across
            set te [rules::get tap_enc_licon]
            set kx0 [expr {$tx0 + $te}]; set kx1 [expr {$tx1 - $te}]
            set ky0 [expr {$ty0 + $te0}]; set ky1 [expr {$ty1 - $te0}]
            paint [dict get $t tc] $kx0 $ky0 $kx1 $ky1
            paint locali [expr {$kx0-$lie1}] $ky0 [expr {$kx1+$lie1}] $ky1
            paint mcon $kx0 $ky0 $kx1 $ky1
            set B [list [expr {$kx0 - $m1e1}] [expr {$ky0-$m1e}] [expr {$kx1 + $m1e1}] [expr {$ky1+$m1e}]]
            paint metal1 {*}$B
            dict set ports B $B
        }
        # nwell around everything for p devices
        set bb [bbox]
        if {[is_p [dict get $p model]]} {
            set e [rules::get nwell_enc_pdiff]
            set nw [list [expr {[lindex $bb 0]-$e}] [expr {[lindex $bb 1]-$e}] [expr {[lindex $bb 2]+$e}] [expr {[lindex $bb 3]+$e}]]
            paint nwell {*}$nw
            if {![dict get $p tap]} { dict set ports B $nw }
        }
        return [dict create ports $ports gates $gates l $l w $w]
    }

    proc label_ports {p geo} {
        set ports [dict get $geo ports]
        port S metal1 {*}[dict get $ports S]
        port D metal1 {*}[dict get $ports D]
        port G metal1 {*}[dict get $ports Gbot]
        if {[dict exists $ports Gtop]} { netlabel G metal1 {*}[dict get $ports Gtop] }
        if {[dict exists $ports B]} {
            set lay [expr {[dict get $p tap] ? "metal1" : "nwell"}]
            port B $lay {*}[dict get $ports B]
        }
    }

    # Schematic description shared with the layout: one device, W per finger, m = nf.
    proc schematic {p} {
        set model [dict get $p model]
        set pins {D inout G in S inout}
        set body [expr {[dict exists $p _body] ? [dict get $p _body] : "B"}]
        lappend pins $body inout
        set dev [list M1 sky130_fd_pr/$model.sym \
            [dict create W [um [dict get $p w]] L [um [dict get $p l]] nf 1 mult [dict get $p nf] model $model spiceprefix X] \
            [dict create D D G G S S B $body]]
        return [dict create pins $pins devices [list $dev]]
    }

    # One random legal parameter set (caller seeds rand() with srand). Grid-exact W/L.
    proc fuzz_params {} {
        variable models
        set model [lindex $models [expr {int(rand()*4)}]]
        set w [format %.3f [expr {(84 + int(rand()*600)) * 0.005}]]   ;# 0.42 .. 3.415 um
        set lsteps {30 36 50 70 100 200 400 800}
        set l [format %.3f [expr {[lindex $lsteps [expr {int(rand()*8)}]] * 0.005 + 0.005*int(rand()*10)}]]
        set nf [expr {1 + int(rand()*8)}]
        return [dict create model $model w $w l $l nf $nf gate_ends [expr {1 + int(rand()*2)}] tap 1]
    }

    proc generate {name user outroot} {
        set p [check $user]
        cell_begin $name
        set geo [draw $p]
        label_ports $p $geo
        set meta [dict create family mos params $user]
        return [cell_write $name $outroot [schematic $p] $meta]
    }
}
