# Matched MOS pair (diff pair / sense-amp input pair) and the shared matched-array engine.
#
# Parameters (dict, defaults in pair::defaults):
#   model  nfet_01v8 | nfet_01v8_lvt | pfet_01v8 | pfet_01v8_hvt
#   w      width of one finger, um (>= 0.42)        l  gate length, um (>= 0.15)
#   nf     fingers per device (1..32; even for id and cc)
#   style  plain (AAAA BBBB, one row, no dummies) | id (ABAB.. per row, dummy at both row ends)
#          | cc (ABBA/BAAB rows, dummies on all sides: dummy column each end, dummy row top and bottom)
#   rows   auto (plain/id 1, cc 2) or a count: id any divisor of nf, cc even and dividing nf, plain 1
#   ring   1 = closed guard ring (uct::guardring::ring; p+ for nfet, n+ in the nwell for pfet)
#   tap    1 = body tap strips above and below the array, joined by metal1 (ignored when ring=1)
# Ports: DA DB (drains) GA GB (gates) S (common source) B (body).
#
# Engine (also used by uct::mirror): the pattern (uct::pattern) gives one slot per unit finger.
# Every finger is the same unit: its own diffusion island S | gate | D (W=w, nf=1), source on the left,
# gate contacted on a poly pad below the island. Every finger carries three vertical metal1 straps of
# identical length: source and drain straps rise over all rails above the row, the gate strap drops over
# all rails below the row; each strap lands with exactly one via1 on its own net's horizontal metal2
# rail. Above each row run the rails S, then the drain nets; below it the gate nets, then S (for the
# dummy gates). Dummies are the same unit with D, G and S on the S rail. Rails of the same net are tied
# by vertical metal1 columns at both ends of the array (ports on the left columns). So every finger of
# every device sees the same via count and the same strap length to each port; only the rail it lands
# on differs.
namespace eval ::uct::pair {
    namespace path ::uct
    variable defaults [dict create model nfet_01v8 w 1.0 l 0.15 nf 2 style id rows auto ring 0 tap 1]

    # ---- shared parameter checks (pair and mirror) ----
    proc check_common {fam p} {
        need_oneof $fam model [dict get $p model] $::uct::mos::models
        set w [nm $fam w [dict get $p w]]
        set l [nm $fam l [dict get $p l]]
        need_range $fam w $w [rules::get mos_w_min] [rules::get mos_w_max] mos_w_min mos_w_max
        need_range $fam l $l [rules::lmin [dict get $p model]] [rules::get mos_l_max] poly_w mos_l_max
        dict set p w $w; dict set p l $l
        dict set p ring [need_bool $fam ring [dict get $p ring]]
        dict set p tap [need_bool $fam tap [dict get $p tap]]
        if {![dict get $p ring] && ![dict get $p tap]} {
            error "$fam: tap=0 with ring=0 leaves the body without a tap (rule [rules::id body_tap]: [rules::note body_tap])"
        }
        return $p
    }
    # rows for a style, validated against per-device finger counts (list)
    proc check_rows {fam style rows counts} {
        if {$rows eq "auto"} { set rows [expr {$style eq "cc" ? 2 : 1}] }
        if {![string is integer -strict $rows] || $rows < 1 || $rows > 16} {
            error "$fam: rows='$rows' must be auto or an integer 1..16"
        }
        switch -- $style {
            plain {
                if {$rows != 1} { error "$fam: rows=$rows but style plain is one row (rule [rules::id pat_plain_rows])" }
            }
            id {
                foreach c $counts {
                    if {$c % $rows} { error "$fam: rows=$rows does not divide finger count $c (rule [rules::id pat_rows_div]: [rules::note pat_rows_div])" }
                }
            }
            cc {
                if {$rows < 2 || $rows % 2} { error "$fam: rows=$rows for style cc (rule [rules::id pat_cc_rows]: [rules::note pat_cc_rows])" }
                foreach c $counts {
                    if {$c % $rows} { error "$fam: rows=$rows does not divide finger count $c (rule [rules::id pat_cc_rows]: [rules::note pat_cc_rows])" }
                }
            }
        }
        return $rows
    }

    proc check {user} {
        variable defaults
        set p [params pair $defaults $user]
        set p [check_common pair $p]
        need_oneof pair style [dict get $p style] {plain id cc}
        set nf [dict get $p nf]
        need_int pair nf $nf 1 [rules::get pair_nf_max] " (rule [rules::id pair_nf_max])"
        if {[dict get $p style] ne "plain" && $nf % 2} {
            error "pair: nf=$nf is odd for style [dict get $p style] (rule [rules::id pat_nf_even]: [rules::note pat_nf_even])"
        }
        dict set p rows [check_rows pair [dict get $p style] [dict get $p rows] [list $nf $nf]]
        return $p
    }

    proc pattern_of {p} {
        set cnt [list A [dict get $p nf] B [dict get $p nf]]
        switch -- [dict get $p style] {
            plain { return [pattern::plain $cnt 0] }
            id    { return [pattern::interdigitated $cnt [dict get $p rows] 1] }
            cc    { return [pattern::common_centroid $cnt [dict get $p rows] 1] }
        }
    }
    # letter -> {D net G net}; dummies always {D S G S}, source always S
    proc nets_of {p} { return {A {D DA G GA} B {D DB G GB}} }
    proc port_order {p} { return {DA inout DB inout GA in GB in S inout} }

    # ---- engine: geometry plan (pure Tcl, nm) ----
    # Returns dict: fingers {{letter row col x0 y0} ...} (island lower-left), rails {{net y0 y1} ...},
    # cols {{net x0 x1 side} ...}, K (unit constants), extents.
    proc plan {p pat nets} {
        set w [dict get $p w]; set l [dict get $p l]
        set K [mos::k]; dict with K {}   ;# c g sd: the same contact/gate unit as uct::mos
        set iw [expr {2*$sd + $l}]
        set P [expr {$iw + [rules::get diff_s]}]
        set RW 260; set RP 400          ;# metal2 rail height and pitch (via1 0.15 + 2 x m2.4; m2.2)
        set hasd [expr {[dict exists [pattern::counts $pat] D]}]
        # rail nets above (S, drains) and below (gates, S for dummy gates)
        set top {S}; set bot {}
        dict for {s n} $nets {
            if {[dict get $n D] ni $top} { lappend top [dict get $n D] }
            if {[dict get $n G] ni $bot} { lappend bot [dict get $n G] }
        }
        if {$hasd && "S" ni $bot} { lappend bot S }
        set nt [llength $top]; set nb [llength $bot]
        # row-local extents (diffusion 0..w); strap ends overshoot the outer rails by 30 (via1 + m1 0.085)
        set ylo [expr {-525 - ($nb-1)*$RP - $RW - 30}]
        set yhi [expr {$w + 200 + ($nt-1)*$RP + $RW + 30}]
        set rowp [expr {$yhi - $ylo + [rules::get m1_s]}]
        set nr [llength $pat]; set ncol [llength [lindex $pat 0]]
        set fingers {}; set rails {}
        for {set r 0} {$r < $nr} {incr r} {
            set yr [expr {($nr - 1 - $r) * $rowp}]
            for {set k 0} {$k < $ncol} {incr k} {
                lappend fingers [list [lindex $pat $r $k] $r $k [expr {$k*$P}] $yr]
            }
            set i 0
            foreach n $top {
                set y0 [expr {$yr + $w + 200 + $i*$RP}]
                lappend rails [list $n $y0 [expr {$y0 + $RW}] top $r]
                incr i
            }
            set i 0
            foreach n $bot {
                set y1 [expr {$yr - 525 - $i*$RP}]
                lappend rails [list $n [expr {$y1 - $RW}] $y1 bot $r]
                incr i
            }
        }
        # net columns, both sides; one per net, nets in port order
        set netl [lsort -unique [concat $top $bot]]
        set xe [expr {$ncol*$P - [rules::get diff_s]}]
        set cols {}
        set i 0
        foreach n $netl {
            set x1 [expr {-300 - $i*$RP}]
            lappend cols [list $n [expr {$x1 - $RW}] $x1 L]
            set x0 [expr {$xe + 300 + $i*$RP}]
            lappend cols [list $n $x0 [expr {$x0 + $RW}] R]
            incr i
        }
        set n [llength $netl]
        set xl [expr {-300 - ($n-1)*$RP - $RW - 30}]
        set xr [expr {$xe + 300 + ($n-1)*$RP + $RW + 30}]
        set ybot [expr {$ylo}]
        set ytop [expr {($nr-1)*$rowp + $yhi}]
        # body-tap strip centre lines between rows (in the 140 nm metal1 gap, under the rails' ends)
        set gaps {}
        for {set j 0} {$j < $nr - 1} {incr j} { lappend gaps [expr {$j*$rowp + $yhi + 70}] }
        return [dict create gaps $gaps fingers $fingers rails $rails cols $cols top $top bot $bot \
            K [dict create c $c g $g sd $sd iw $iw P $P RW $RW] xl $xl xr $xr ybot $ybot ytop $ytop rowp $rowp]
    }

    # Magic's via1 paint is the cut plus its metal enclosure (via.1a + 2 x via.4a = 0.26 um square).
    proc via1_at {xc yc} {
        set h [expr {[rules::get via_w] / 2 + [rules::get m1_enc_via]}]
        paint via1 [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]
    }

    # Paint the array of plan PL. Returns dict net -> left column box (port boxes) and the plan.
    proc draw_array {p pat nets} {
        set pl [plan $p $pat $nets]
        set w [dict get $p w]; set l [dict get $p l]
        set t [mos::types [dict get $p model]]
        dict with pl K {}
        set m1e1 [rules::get m1_enc_mcon1]
        set v1e1 [rules::get m1_enc_via1]
        set lie1 [rules::get li_enc_licon1]
        set de [rules::get diff_enc_licon]
        set RWh [expr {$RW / 2}]
        # gate contact x inside the island (centred on the gate, on the 5 nm grid)
        set gx $sd
        set kx0 [expr {$gx + 5*int(floor(($l - $c) / 10.0))}]
        set kx1 [expr {$kx0 + $c}]
        set gky1 -240;   ;# poly licon to p+ diff/tap 0.235 um (licon.9 + psdm.5a)
        set gky0 [expr {$gky1 - $c}]
        set pe1 [rules::get poly_enc_licon1]
        # rail y lists per row
        set rails [dict get $pl rails]
        foreach f [dict get $pl fingers] {
            lassign $f s r k x0 yr
            if {$s eq "D"} { set dn S; set gn S } else { set dn [dict get $nets $s D]; set gn [dict get $nets $s G] }
            set top {}; set bot {}
            foreach rl $rails {
                lassign $rl n y0 y1 side rr
                if {$rr != $r} continue
                if {$side eq "top"} { lappend top $n [expr {($y0+$y1)/2}] } else { lappend bot $n [expr {($y0+$y1)/2}] }
            }
            set ytop [expr {[tcl::mathfunc::max {*}[dict values $top]] + $v1e1 + 75}]
            set ybot [expr {[tcl::mathfunc::min {*}[dict values $bot]] - $v1e1 - 75}]
            # island, gate, channel
            paint [dict get $t diff] $x0 $yr [expr {$x0 + $iw}] [expr {$yr + $w}]
            set gxa [expr {$x0 + $gx}]
            paint poly [expr {min($gxa, $x0+$kx0-50)}] [expr {$yr+$gky0-$pe1}] [expr {max($gxa+$l, $x0+$kx1+50)}] [expr {$yr+$gky1+$pe1}]
            paint poly $gxa [expr {$yr+$gky1}] [expr {$gxa+$l}] [expr {$yr+$w+[rules::get poly_endcap]}]
            paint [dict get $t fet] $gxa $yr [expr {$gxa+$l}] [expr {$yr+$w}]
            # gate contact, li, mcon, strap down to the gate rails
            set a [expr {$x0+$kx0}]; set b [expr {$x0+$kx1}]
            paint polycont $a [expr {$yr+$gky0}] $b [expr {$yr+$gky1}]
            paint locali [expr {$a-$lie1}] [expr {$yr+$gky0}] [expr {$b+$lie1}] [expr {$yr+$gky1}]
            paint mcon $a [expr {$yr+$gky0}] $b [expr {$yr+$gky1}]
            paint metal1 [expr {$a-45}] $ybot [expr {$b+45}] [expr {$yr+$gky1+$m1e1}]
            via1_at [expr {($a+$b)/2}] [dict get $bot $gn]
            # source (left) and drain (right) contacts and straps up to the top rails
            foreach {cx net} [list [expr {$x0+$g}] S [expr {$x0+$sd+$l+$g}] $dn] {
                set cx1 [expr {$cx + $c}]
                paint [dict get $t dc] $cx [expr {$yr+$de}] $cx1 [expr {$yr+$w-$de}]
                paint locali $cx [expr {$yr+$de-$lie1}] $cx1 [expr {$yr+$w-$de+$lie1}]
                paint mcon $cx [expr {$yr+$de}] $cx1 [expr {$yr+$w-$de}]
                paint metal1 [expr {$cx-45}] [expr {$yr+$de-$m1e1}] [expr {$cx1+45}] $ytop
                via1_at [expr {($cx+$cx1)/2}] [dict get $top $net]
            }
        }
        # metal2 rails across the array, metal1 columns at both ends
        set xl [dict get $pl xl]; set xr [dict get $pl xr]
        set ymin 1e12; set ymax -1e12
        foreach rl $rails {
            lassign $rl n y0 y1
            paint metal2 $xl $y0 $xr $y1
            set ymin [expr {min($ymin, $y0)}]; set ymax [expr {max($ymax, $y1)}]
        }
        set v1e [rules::get m1_enc_via]
        set ymin [expr {int($ymin) + $v1e - $v1e1}]; set ymax [expr {int($ymax) - $v1e + $v1e1}]
        set portbox [dict create]
        foreach col [dict get $pl cols] {
            lassign $col n x0 x1 side
            paint metal1 $x0 $ymin $x1 $ymax
            foreach rl $rails {
                lassign $rl rn y0 y1
                if {$rn eq $n} { via1_at [expr {($x0+$x1)/2}] [expr {($y0+$y1)/2}] }
            }
            if {$side eq "L"} { dict set portbox $n [list $x0 $ymin $x1 $ymax] }
        }
        dict set pl colbox $portbox
        dict set pl m1y [list $ymin $ymax]
        return $pl
    }

    # Body connection: guard ring (ring=1) or tap strips above and below joined by metal1 bars (tap=1);
    # nwell for p devices. Labels port B. Call after all other ports are labelled.
    # One horizontal tap strip (tap, licon, li) from x0 to x1, y0..y0+tap_w_min; mcon + metal1 over the
    # whole strip (m1 = full) or only over the given x spans (m1 = list of {xa xb}). Returns the metal1 box.
    proc tap_strip {t x0 x1 y0 m1} {
        set th [rules::get tap_w_min]; set y1 [expr {$y0 + $th}]
        set lie1 [rules::get li_enc_licon1]
        set ea [rules::get tap_enc_licon]; set e0 [rules::get tap_enc_licon0]
        set m1e [rules::get m1_enc_mcon]; set m1e1 [rules::get m1_enc_mcon1]
        paint [dict get $t tap] $x0 $y0 $x1 $y1
        set a [expr {$x0+$ea}]; set b [expr {$x1-$ea}]
        set ky0 [expr {$y0+$e0}]; set ky1 [expr {$y1-$e0}]
        paint [dict get $t tc] $a $ky0 $b $ky1
        paint locali [expr {$a-$lie1}] $ky0 [expr {$b+$lie1}] $ky1
        if {$m1 eq "full"} {
            paint mcon $a $ky0 $b $ky1
            set m [list [expr {$a-$m1e1}] [expr {$ky0-$m1e}] [expr {$b+$m1e1}] [expr {$ky1+$m1e}]]
            paint metal1 {*}$m
            return $m
        }
        foreach span $m1 {
            lassign $span xa xb
            paint mcon $xa $ky0 $xb $ky1
        }
        return {}
    }

    # Body connection: body-tap strips between the rows (LU.2: every diffusion within 15 um of a tap,
    # whatever the row count and width), plus a guard ring (ring=1) or tap strips above and below joined
    # by metal1 bars at both ends (tap=1); nwell for p devices. Labels port B; call after the other ports.
    proc draw_body {p pl} {
        set pdev [mos::is_p [dict get $p model]]
        set t [mos::types [dict get $p model]]
        set xl [dict get $pl xl]; set xr [dict get $pl xr]
        set th [rules::get tap_w_min]
        set ea [rules::get tap_enc_licon]; set lie1 [rules::get li_enc_licon1]; set e0 [rules::get tap_enc_licon0]
        if {[dict get $p ring]} {
            if {![namespace exists ::uct::guardring]} { error "ring=1 needs lib/guardring.tcl (uct::guardring::ring)" }
            foreach yc [dict get $pl gaps] { tap_strip $t $xl $xr [expr {$yc - $th/2}] {} }
            set r [guardring::ring [bbox] [expr {$pdev ? "ntap" : "ptap"}] B]
            # inter-row strips: li runs on to the ring's closed li
            lassign [dict get $r hole] hx0 hy0 hx1 hy1
            foreach yc [dict get $pl gaps] {
                set ky0 [expr {$yc - $th/2 + $e0}]; set ky1 [expr {$ky0 + [rules::get licon_w]}]
                paint locali [expr {$hx0 - $e0}] $ky0 [expr {$xl + $ea - $lie1}] $ky1
                paint locali [expr {$xr - $ea + $lie1}] $ky0 [expr {$hx1 + $e0}] $ky1
            }
            return $r
        }
        set tx0 [expr {$xl - 600}]; set tx1 [expr {$xr + 600}]
        lassign [dict get $pl m1y] ymin ymax
        set sb [tap_strip $t $tx0 $tx1 [expr {$ymin - 300 - $th}] full]
        set st [tap_strip $t $tx0 $tx1 [expr {$ymax + 300}] full]
        # metal1 bars at both ends, 300 wide, over the strips' first/last mcon (ct.1, 0.17 um) of contact
        set bx0 [lindex $sb 0]; set bx1 [lindex $sb 2]
        set k0 [expr {$tx0 + $ea}]; set k1 [expr {$tx1 - $ea}]; set mc [rules::get mcon_w]
        foreach yc [dict get $pl gaps] {
            tap_strip $t $tx0 $tx1 [expr {$yc - $th/2}] [list [list $k0 [expr {$k0+$mc}]] [list [expr {$k1-$mc}] $k1]]
        }
        paint metal1 $bx0 [lindex $sb 1] [expr {$bx0 + 300}] [lindex $st 3]
        paint metal1 [expr {$bx1 - 300}] [lindex $sb 1] $bx1 [lindex $st 3]
        if {$pdev} {
            set e [rules::get nwell_enc_pdiff]
            lassign [bbox] a b c d
            paint nwell [expr {$a-$e}] [expr {$b-$e}] [expr {$c+$e}] [expr {$d+$e}]
        }
        port B metal1 {*}$sb
        return [dict create port $sb]
    }

    # Schematic: one device per letter (m = finger count), dummies one device with D=G=S=S.
    # devs: list of {inst letter D G}
    proc schematic_of {p pat nets pins} {
        set model [dict get $p model]
        set cnt [pattern::counts $pat]
        set devs {}
        foreach s [lsort [dict keys $cnt]] {
            if {$s eq "D"} { set dn S; set gn S } else { set dn [dict get $nets $s D]; set gn [dict get $nets $s G] }
            lappend devs [list M$s sky130_fd_pr/$model.sym \
                [dict create W [um [dict get $p w]] L [um [dict get $p l]] nf 1 mult [dict get $cnt $s] model $model spiceprefix X] \
                [dict create D $dn G $gn S S B B]]
        }
        return [dict create pins [concat $pins {B inout}] devices $devs]
    }
    proc draw {p} { return [draw_array $p [pattern_of $p] [nets_of $p]] }
    proc schematic {p} {
        return [schematic_of $p [pattern_of $p] [nets_of $p] [port_order $p]]
    }

    # Intent for the layout check (read by signoff/layoutcheck.tcl):
    #   pattern plain|ID|CC   dummies none|row_ends|all_sides   ringed 0|1
    #   rows {ROW ...}        the placement pattern, first row = top row as drawn, letters left to right
    #   nets {LETTER {D net G net S net} ...}   port nets of each letter (D = dummies)
    #   unit {w W l L}        one finger (um), every slot is one unit device
    proc intent_of {p pat nets} {
        set nd [dict create D {D S G S S S}]
        dict for {s n} $nets { dict set nd $s [dict create D [dict get $n D] G [dict get $n G] S S] }
        return [dict create pattern [pattern::style_of [dict get $p style]] dummies [pattern::dummy_style $pat] \
            ringed [dict get $p ring] rows $pat nets $nd unit [dict create w [um [dict get $p w]] l [um [dict get $p l]]]]
    }

    # Shared generate body for pair and mirror.
    proc build {fam name user outroot p pat nets pins} {
        cell_begin $name
        set pl [draw_array $p $pat $nets]
        foreach {n d} $pins { port $n metal1 {*}[dict get $pl colbox $n] $d }
        draw_body $p $pl
        set meta [dict create family $fam params $user intent [intent_of $p $pat $nets]]
        return [cell_write $name $outroot [schematic_of $p $pat $nets $pins] $meta]
    }

    proc generate {name user outroot} {
        set p [check $user]
        return [build pair $name $user $outroot $p [pattern_of $p] [nets_of $p] [port_order $p]]
    }

    # Each finger (dummies included, letter D): {letter x y} with x, y the channel centre in um, in the
    # cell's coordinates, from the same plan draw_array paints.
    proc finger_positions_of {p pat nets} {
        set pl [plan $p $pat $nets]
        set sd [dict get $pl K sd]
        set out {}
        foreach f [dict get $pl fingers] {
            lassign $f s r k x0 yr
            lappend out [list $s [format %.4f [expr {($x0 + $sd + [dict get $p l] / 2.0) / 1000.0}]] \
                                 [format %.4f [expr {($yr + [dict get $p w] / 2.0) / 1000.0}]]]
        }
        return $out
    }
    proc finger_positions {params} {
        set p [check $params]
        return [finger_positions_of $p [pattern_of $p] [nets_of $p]]
    }

    proc fuzz_params {} {
        set model [lindex $::uct::mos::models [expr {int(rand()*4)}]]
        set style [lindex {plain id cc} [expr {int(rand()*3)}]]
        set nf [lindex {2 4 6 8} [expr {int(rand()*4)}]]
        if {$style eq "plain"} { set nf [expr {1 + int(rand()*6)}] }
        set w [format %.2f [expr {0.42 + 0.01*int(rand()*260)}]]
        set l [format %.2f [expr {0.15 + 0.05*int(rand()*10)}]]
        set rows auto
        if {$style eq "cc" && $nf % 4 == 0 && rand() < 0.5} { set rows 4 }
        return [dict create model $model w $w l $l nf $nf style $style rows $rows ring [expr {rand() < 0.5}] tap 1]
    }
}
