# Read-path row engine (no cell of its own): the shared placer and router of the read-path blocks
# (blocks/rp_pre.tcl, rp_bleq.tcl, rp_ref.tcl, rp_sae.tcl, rp_iso.tcl; docs/read_path_layout.md).
#
# A block is a list of device COLUMNS {NFET PFET} ("-" = empty slot); a device is {inst model w l nets}
# (w l in nm, nets a dict D G S B). Every device is lib/mos.tcl's nf=1 device, painted flat at an offset
# through uct::wwl_ls::odraw (the project's offset painter, shared with the WWL level shifter), with no tap of
# its own: one continuous p+ tap strip with a metal1 VSS strip under the n row and one n+ tap strip with a
# metal1 VDD strip under the p row (inside the row's nwell) serve every device.
#   y: n row (diffusion from y = 0), a channel of horizontal metal1 tracks (one per signal net, packed into
#      rows by their x extent), p row above. With centre=1 every device's channel is centred on its row's
#      widest device (so that palindromic rows put each matched group's centroid on the row's centre).
#   x: columns left to right (both devices of a column share the x origin, so an inverter's gates and drains
#      line up); a dummy column (the unit of the row-end device, D = G = S = B = the row's rail) at both ends
#      of every non-empty row (layout check `dummies row_ends`).
#   routing: every device terminal that is not a source on its row's rail gets a via1 and a metal2 vertical
#      to its net's track (VSS / VDD: to the strip). Two verticals of different nets that would come within
#      metal2 / via1 spacing are never drawn: the column holding them is split into an n column and a p
#      column and the placement is redone.
# finish paints one closed p+ guard ring (lib/guardring.tcl) round everything, tied to the VSS strip in
# metal1 (or, for a block without an n row, carrying the VSS port itself), and labels the ports.
namespace eval ::uct::rprows {
    namespace path ::uct
    variable GAP 400

    # Check one device size against the kit and the library limits; returns nm. what = family name.
    proc size {what key val model kind} {
        set v [nm $what $key $val]
        if {$kind eq "w"} {
            need_range $what $key $v [rules::get mos_w_min] [rules::get rp_w_max] mos_w_min rp_w_max
        } else {
            need_range $what $key $v [rules::lmin $model] [rules::get rp_l_max] poly_w rp_l_max
        }
        return $v
    }

    proc rail {row} { return [dict get {n VSS p VDD} $row] }

    # Device geometry of one device: mos::draw dry, no tap. Adds x0 x1 ports vias (local nm).
    proc devgeo {d row dy} {
        lassign $d inst model w l nets
        set mp [mos::check [dict create model $model w [um $w] l [um $l] nf 1 gate_ends 1 tap 0]]
        set geo [wwl_ls::odraw 0 0 1 { mos::draw $mp }]
        set ports [dict get $geo ports]
        dict for {k b} $ports { lassign $b a bb c e; dict set ports $k [list $a [expr {$bb+$dy}] $c [expr {$e+$dy}]] }
        lassign [dict get $ports Gcbot] a b c e
        set vias [list G [list [expr {($a+$c)/2}] [expr {($b+$e)/2}]]]
        foreach t {S D} {
            lassign [dict get $ports $t] a b c e
            lappend vias $t [list [expr {($a+$c)/2}] [expr {($b+$e)/2}]]
        }
        set x0 [expr {-[rules::get plicon_s_diff] - [rules::get licon_w] - [rules::get poly_enc_licon]}]
        set x1 [expr {$l + 2*[dict get [mos::k] sd]}]
        return [dict create mp $mp ports $ports vias $vias x0 $x0 x1 $x1 w $w l $l dy $dy row $row inst $inst nets $nets model $model]
    }

    # Add the dummy columns: for each row the unit of its first / last device, all terminals on the rail.
    proc with_dummies {cols} {
        set first {n - p -}; set last {n - p -}
        foreach c $cols {
            foreach d $c row {n p} {
                if {$d eq "-"} continue
                if {[dict get $first $row] eq "-"} { dict set first $row $d }
                dict set last $row $d
            }
        }
        set mk {apply {{d row tag} {
            if {$d eq "-"} { return - }
            set r [dict get {n VSS p VDD} $row]
            lassign $d inst model w l
            return [list DUM${tag}[string toupper $row] $model $w $l [dict create D $r G $r S $r B $r]]
        }}}
        set L [list [{*}$mk [dict get $first n] n L] [{*}$mk [dict get $first p] p L]]
        set R [list [{*}$mk [dict get $last n] n R] [{*}$mk [dict get $last p] p R]]
        return [concat [list $L] $cols [list $R]]
    }

    # Full plan for a column list (already with dummies). split: set of column indices drawn as two columns.
    # Returns dict, or {conflict IDX} when two verticals of one column collide.
    proc plan {cols tracks center split} {
        variable GAP
        set ms [rules::get m1_s]
        # row wmax (centring)
        set wm {n 0 p 0}
        foreach c $cols { foreach d $c row {n p} { if {$d ne "-"} { dict set wm $row [expr {max([dict get $wm $row], [lindex $d 2])}] } } }
        set hasn [expr {[dict get $wm n] > 0}]; set hasp [expr {[dict get $wm p] > 0}]
        # placement
        set G {}; set x 0; set ci 0; set ntop 0; set colof {}
        foreach c $cols {
            set groups [expr {$ci in $split ? [list [list [lindex $c 0] -] [list - [lindex $c 1]]] : [list $c]}]
            foreach cc $groups {
                set ox {}; set x1 0
                foreach d $cc row {n p} {
                    if {$d eq "-"} continue
                    set dy [expr {$center ? (([dict get $wm $row] - [lindex $d 2]) / 2 / 5) * 5 : 0}]
                    set g [devgeo $d $row $dy]
                    if {$ox eq ""} { set ox [expr {$x - [dict get $g x0]}] }
                    dict set g ox $ox
                    dict set g col $ci
                    dict set G [lindex $d 0] $g
                    set x1 [expr {max($x1, [dict get $g x1])}]
                    if {$row eq "n"} { set ntop [expr {max($ntop, [lindex [dict get $g ports D] 3] + 30)}] }
                }
                if {$ox ne ""} { set x [expr {$ox + $x1 + $GAP}] }
            }
            incr ci
        }
        set xend [expr {$x - $GAP}]
        set lx [expr {-[rules::get plicon_s_diff] - [rules::get licon_w] - [rules::get poly_enc_licon]}]
        # verticals {net x yport row inst}
        set V {}
        dict for {inst g} $G {
            set row [dict get $g row]; set nets [dict get $g nets]; set ox [dict get $g ox]
            foreach t {G S D} {
                set net [dict get $nets $t]
                if {$t eq "S" && $net eq [rail $row]} continue
                lassign [dict get $g vias $t] vx vy
                lappend V [list $net [expr {$vx+$ox}] $vy $row $inst]
            }
        }
        # rail nets: VSS to the n strip (if any n device), VDD to the p strip (if any p device); else tracks
        set railnets {}
        if {$hasn} { lappend railnets VSS }
        if {$hasp} { lappend railnets VDD }
        set tnets {}
        foreach v $V { set n [lindex $v 0]; if {$n ni $railnets && $n ni $tnets} { lappend tnets $n } }
        set order {}
        foreach t $tracks { if {$t in $tnets} { lappend order $t } }
        foreach t $tnets { if {$t ni $order} { lappend order $t } }
        foreach t $order {
            set xs [lmap v $V { if {[lindex $v 0] eq $t} { lindex $v 1 } else continue }]
            set TX($t) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        # track rows: in the given order, each into the lowest row where it keeps metal1 spacing
        set rows [dict create]
        foreach t $order {
            set TR($t) [track_row rows {*}$TX($t) $ms]
        }
        set nrow [expr {[dict size $rows] ? [tcl::mathfunc::max {*}[dict keys $rows]] + 1 : 0}]
        set y0 [expr {$ntop + $ms + 130}]
        foreach t $order { set TY($t) [expr {$y0 + 400*$TR($t)}] }
        set ctop [expr {$y0 + 400*max($nrow-1,0) + 130}]
        set Yp [expr {$ctop + $ms + 880}]
        # vertical ends
        set V [lmap v $V {
            lassign $v net x yp row inst
            if {$row eq "p"} { set yp [expr {$yp + $Yp}] }
            list $net $x $yp [expr {$net in $railnets ? ($net eq "VDD" ? $Yp - 750 : -750) : $TY($net)}] $inst
        }]
        foreach a $V {
            foreach b $V {
                if {$a eq $b} continue
                lassign $a na xa ya1 ya2 ia; lassign $b nb xb yb1 yb2 ib
                if {$na eq $nb && $xa == $xb} continue
                if {abs($xa-$xb) >= 400} continue
                if {min($ya1,$ya2) - 160 < max($yb1,$yb2) + 160 + $ms && min($yb1,$yb2) - 160 < max($ya1,$ya2) + 160 + $ms} {
                    set ca [dict get $G $ia col]; set cb [dict get $G $ib col]
                    if {$ca == $cb && $ca ni $split} { return [list conflict $ca] }
                    error "rprows: metal2 verticals of $na ($ia) and $nb ($ib) too close at x=[um $xa]/[um $xb] um (rule [rules::id m2_s])"
                }
            }
        }
        return [dict create G $G V $V TX [array get TX] TY [array get TY] order $order railnets $railnets \
            Yp $Yp lx $lx xend $xend hasn $hasn hasp $hasp]
    }

    # Paint the rows, strips, verticals and tracks. ext: dict net -> x to which the track is extended right.
    proc draw {cols tracks center {ext {}}} {
        set cols [with_dummies $cols]
        set split {}
        for {set k 0} {$k < 64} {incr k} {
            set pl [plan $cols $tracks $center $split]
            if {[lindex $pl 0] ne "conflict"} break
            lappend split [lindex $pl 1]
        }
        dict with pl {}
        array set TXa $TX; array set TYa $TY
        dict for {n x} $ext { if {[info exists TXa($n)]} { lset TXa($n) 1 [expr {max([lindex $TXa($n) 1], $x)}] } }
        # devices, via pads, sources on the rail joined to the strip
        set fingers {}
        dict for {inst g} $G {
            set row [dict get $g row]; set ox [dict get $g ox]; set dy [dict get $g dy]
            set oy [expr {$row eq "n" ? $dy : $Yp + $dy}]
            wwl_ls::odraw $ox $oy 0 { mos::draw [dict get $g mp] }
            set oy [expr {$row eq "n" ? 0 : $Yp}]
            foreach t {G S D} {
                set net [dict get $g nets $t]
                lassign [dict get $g vias $t] vx vy
                set X [expr {$vx+$ox}]; set Y [expr {$vy+$oy}]
                if {$t eq "S" && $net eq [rail $row]} {
                    lassign [dict get $g ports S] a b c e
                    wwl_ls::tp metal1 [expr {$a+$ox}] [expr {$oy-635}] [expr {$c+$ox}] [expr {$b+$oy}]
                    continue
                }
                wwl_ls::tp metal1 [expr {$X-130}] [expr {$Y-160}] [expr {$X+130}] [expr {$Y+160}]
                wwl_ls::via1 $X $Y
            }
            set l [dict get $g l]; set w [dict get $g w]
            set sd [dict get [mos::k] sd]
            lappend fingers [list $inst [expr {$ox + $sd + $l/2.0}] [expr {$oy + $dy + $w/2.0}] $w $l]
        }
        # strips
        foreach {row oy tap has} [list n 0 psubdiff $hasn p $Yp nsubdiff $hasp] {
            if {!$has} continue
            wwl_ls::tp $tap $lx [expr {$oy-885}] $xend [expr {$oy-615}]
            wwl_ls::tp metal1 $lx [expr {$oy-880}] $xend [expr {$oy-620}]
            # strip contacts (licon + mcon) all along, li over them
            set c [rules::get licon_w]; set te [rules::get tap_enc_licon]; set s [rules::get mcon_s]
            set tc [expr {$row eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
            set n [expr {max(1, ($xend - $lx - 2*$te + $s) / ($c + $s))}]
            set xa [expr {$lx + (($xend - $lx - ($n*$c + ($n-1)*$s)) / 2 / 5) * 5}]
            for {set i 0} {$i < $n} {incr i} {
                set a [expr {$xa + $i*($c+$s)}]
                wwl_ls::tp $tc $a [expr {$oy-835}] [expr {$a+$c}] [expr {$oy-665}]
                wwl_ls::tp mcon $a [expr {$oy-835}] [expr {$a+$c}] [expr {$oy-665}]
            }
            wwl_ls::tp locali [expr {$xa - 80}] [expr {$oy-835}] [expr {$xa + $n*$c + ($n-1)*$s + 80}] [expr {$oy-665}]
        }
        if {$hasp} {
            set ptop 0
            dict for {inst g} $G { if {[dict get $g row] eq "p"} { set ptop [expr {max($ptop, [lindex [dict get $g ports D] 3])}] } }
            set e [rules::get nwell_enc_pdiff]
            wwl_ls::tp nwell [expr {$lx - $e}] [expr {$Yp - 885 - $e}] [expr {$xend + $e}] [expr {$Yp + $ptop + $e}]
        }
        # verticals
        foreach v $V {
            lassign $v net x ya yb
            wwl_ls::tp metal2 [expr {$x-130}] [expr {min($ya,$yb)-160}] [expr {$x+130}] [expr {max($ya,$yb)+160}]
            wwl_ls::via1 $x $yb
            if {$net in $railnets} { wwl_ls::tp metal1 [expr {$x-160}] [expr {$yb-130}] [expr {$x+160}] [expr {$yb+130}] }
        }
        foreach t $order {
            lassign $TXa($t) xa xb
            wwl_ls::tp metal1 [expr {$xa-160}] [expr {$TYa($t)-130}] [expr {$xb+160}] [expr {$TYa($t)+130}]
        }
        return [dict create TX [array get TXa] TY $TY Yp $Yp lx $lx xend $xend hasn $hasn hasp $hasp \
            order $order railnets $railnets fingers $fingers split $split]
    }

    # Ring, the ring's tie, ports and labels. pins {NAME dir ...}; every pin that is a track gets its port on
    # the track's left end, VSS / VDD on their strips (or as tracks). labels: internal track nets to name.
    # portboxes: dict NAME {layer x0 y0 x1 y1} for pins that are not tracks (painted by the caller).
    proc finish {geo pins {labels {}} {portboxes {}}} {
        set ring [guardring::ring [bbox] ptap [expr {[dict get $geo hasn] ? "" : "VSS"}]]
        lassign [dict get $ring hole] hx0 hy0 hx1 hy1
        set lx [dict get $geo lx]
        if {[dict get $geo hasn]} {
            # metal1 from the ring's left side to the VSS strip
            wwl_ls::tp metal1 [expr {$hx0 - 60}] -880 [expr {$lx + 10}] -620
        }
        array set TX [dict get $geo TX]; array set TY [dict get $geo TY]
        set Yp [dict get $geo Yp]
        foreach {n d} $pins {
            if {[dict exists $portboxes $n]} {
                port $n {*}[dict get $portboxes $n] $d
            } elseif {[info exists TX($n)]} {
                set x [lindex $TX($n) 0]
                port $n metal1 [expr {$x-160}] [expr {$TY($n)-130}] [expr {$x+100}] [expr {$TY($n)+130}] $d
            } elseif {$n eq "VSS" && [dict get $geo hasn]} {
                port VSS metal1 $lx -880 [expr {$lx+260}] -620 $d
            } elseif {$n eq "VDD" && [dict get $geo hasp]} {
                port VDD metal1 $lx [expr {$Yp-880}] [expr {$lx+260}] [expr {$Yp-620}] $d
            } elseif {$n eq "VSS"} {
                # the ring carries the VSS port (guardring::ring labelled it)
            } else {
                error "rprows: pin $n has no track, strip or port box"
            }
        }
        foreach n $labels {
            if {![info exists TX($n)]} continue
            set x [lindex $TX($n) 1]
            netlabel $n metal1 [expr {$x-100}] [expr {$TY($n)-100}] [expr {$x+100}] [expr {$TY($n)+100}]
        }
        return $ring
    }

    # Schematic devices of a column list (dummies included, as drawn): {inst sym props conns}
    proc sch_devices {cols} {
        set out {}
        foreach c [with_dummies $cols] {
            foreach d $c {
                if {$d eq "-"} continue
                lassign $d inst model w l nets
                lappend out [list $inst sky130_fd_pr/$model.sym \
                    [dict create W [um $w] L [um $l] nf 1 mult 1 model $model spiceprefix X] $nets]
            }
        }
        return $out
    }

    # Common generate: cols from the family's columns proc; meta intent ringed + dummies (+ extra).
    proc generate {fam name p cols tracks center pins labels user {intent {}}} {
        cell_begin $name
        set geo [draw $cols $tracks $center]
        set ring [finish $geo $pins $labels]
        set meta [dict create family $fam params $user \
            intent [dict merge [dict create ringed 1 dummies row_ends] $intent] \
            ring [dict create tap [dict get $ring tap] hole [dict get $ring hole]] fingers [dict get $geo fingers]]
        return [cell_write $name [dict get $p _outroot] [dict create pins $pins devices [sch_devices $cols]] $meta]
    }
}
dict set ::uct::rules::R rp_w_max {20000 lib.rp_w "read-path blocks: max device W per finger (block generator limit)"}
dict set ::uct::rules::R rp_l_max {10000 lib.rp_l "read-path blocks: max device L (block generator limit)"}

# ---- gain-cell arrays inside read-path blocks (rp_ref, rp_rep) ----
namespace eval ::uct::rprows {
    # Paint a lib/gcarray.tcl array (checked parameter dict gp) at offset (ax, ay), flat, with extra shapes
    # (array-local nm) painted in the same layer order; returns {ports labels frame} offset to cell coordinates.
    proc array_paint {gp ax ay {extra {}}} {
        set L [gcarray::layout $gp]
        set off {apply {{s ax ay} { lassign $s lay x0 y0 x1 y1; list $lay [expr {$x0+$ax}] [expr {$y0+$ay}] [expr {$x1+$ax}] [expr {$y1+$ay}] }}}
        set S [lmap s [concat [dict get $L shapes] $extra] { {*}$off $s $ax $ay }]
        paint_ordered rprows [concat $::uct::gcarray::order via2 metal3] $S
        set ports [lmap p [dict get $L ports] { list [lindex $p 0] {*}[{*}$off [lrange $p 1 5] $ax $ay] }]
        set labels [lmap p [dict get $L labels] { list [lindex $p 0] {*}[{*}$off [lrange $p 1 5] $ax $ay] }]
        return [dict create ports $ports labels $labels]
    }
    # Array frame constants (array-local nm) that the blocks route to: rail y ranges, bottom edge, column x.
    proc array_frame {gp} {
        set f [gc2t::frame [dict get $gp cp]]; dict with f {}
        set pt1 [expr {-$hs - [rules::get diff_s]}]; set pt0 [expr {$pt1 - 270}]
        set nt1 [expr {$pt0 - [rules::get diff_s]}]; set nt0 [expr {$nt1 - 270}]
        set nwb [expr {$nt0 - [rules::get nwell_enc_ntap]}]
        set K [expr {[dict get $gp cols] + 2}]
        # active column j = physical column j+1
        set cx {}
        for {set j 0} {$j < [dict get $gp cols]} {incr j} {
            set k [expr {$j+1}]; set fx [expr {$k % 2}]; set ox [expr {$k*$px}]
            lappend cx [list [expr {$ox + ($fx ? $px - $wcx : $wcx)}] [expr {$ox + ($fx ? $px - $rcx : $rcx)}]]
        }
        return [dict create vss [list [expr {$pt0 - 30}] [expr {$pt1 + 30}]] vdd [list [expr {$nt0 - 30}] [expr {$nt1 + 30}]] \
            nwb $nwb XL0 -790 XE [expr {$K*$px + 700}] cx $cx f $f]
    }
    # Schematic devices of the array with nets renamed (dict old -> new)
    proc array_devices {gp ren} {
        set out {}
        foreach d [dict get [gcarray::schematic $gp] devices] {
            lassign $d inst sym props conns
            dict for {t n} $conns { if {[dict exists $ren $n]} { dict set conns $t [dict get $ren $n] } }
            lappend out [list $inst $sym $props $conns]
        }
        return $out
    }
}
