# Memory array: steps a bit cell R x C, alternate rows mirrored, with dummy edge rows/columns, p-tap
# strap columns at the pitch the latch-up rule needs, word lines to ports on the left and bit lines to
# ports at the bottom. Flat painting (no subcells): LVS sees plain devices. Own paint code.
#
# Parameters (dict, defaults in array::defaults):
#   rows cols     number of active rows / columns, 1..array_dim_max
#   cell          bit-cell generator (a namespace ::uct::array::cells::CELL, see the interface below)
#   cell_params   parameter dict of the bit cell (its own defaults fill the rest)
#   tap_reach     max distance (um) from any diffusion point to the centre of a p-tap contact column,
#                 <= LU.2 (lu_tap_dist, 15 um); default 6 um (project margin). Sets the strap spacing.
#   dummy_edges   1 = one dummy row above and below and one dummy column left and right (access devices
#                 off: gate tied to the off rail VSS); 0 = none
#
# Array geometry (nm). Physical rows r = 0..N-1 (N = rows + 2*dummy_edges) from the bottom, row r at
# y = r*py; odd rows are mirrored in y, so row boundaries alternate source (even k, y = k*py: shared source
# contact, horizontal li source line = VSS) and drain (odd k: shared drain contact on the bit line).
# Columns are grouped; every group of columns is bounded left and right by a STRAP: a vertical p-tap
# column (psubdiff + contacts + li spine tied to VSS) with the gate-poly contacts of the neighbouring
# groups on both sides. In an active row of an active group the gate contact carries mcon + metal1 +
# via1 to the row's word line in metal2 (WLi, running from the left edge over the whole array). In a dummy
# row or a dummy column the gate contact's li is joined to the tap spine (gate = VSS). Each dummy column
# is its own group; active columns are split into equal groups no wider than tap_reach allows.
# Bit lines: metal1 stripes over the drain contacts, ports BLj at the bottom edge; the dummy columns'
# stripes run up to the VSS metal1 rail across the top (their drains = VSS). VSS port on that rail.
#
# Bit-cell interface (namespace ::uct::array::cells::CELL):
#   variable defaults           parameter dict
#   check {user}                -> normalised dict (nm), errors name the parameter and rule
#   frame {p}                   -> dict: px py (pitch, nm); diff {x0 x1} (cell-local x of the access
#                                  diffusion, which runs the full column height); gate {y0 y1} (the
#                                  word-line poly band, unmirrored cell); strap_d (clearance from the diff
#                                  edge to the strap's poly contact); mirror_rows 1 (rows alternate in y:
#                                  the cell shares its y=0 edge contact with the row below and its
#                                  y=py edge contact with the row above); mirror_cols (0/1).
#                                  Conventions the array relies on: y=0 edge = source (VSS, li line across
#                                  the cell width at y=0+-85); y=py edge = drain on the bit line (metal1
#                                  stripe bl {x0 x1}, painted y -145..py+145); the gate poly band spans
#                                  the cell width 0..px.
#   shapes {p}                  -> list of {layer x0 y0 x1 y1} in cell coordinates (unmirrored)
#   device {p}                  -> {model W L} (nm) of the access device, terminals D G S B
# The array transforms and paints every cell's shapes in a fixed layer order (diff, poly, fet, contacts,
# li, mcon, metal1, via1, metal2), so overlapping shared contacts paint identically.
namespace eval ::uct::array {
    namespace path ::uct
    variable defaults [dict create rows 2 cols 2 cell nacc cell_params {} tap_reach 6.0 dummy_edges 1]
    variable order {ndiff psubdiff poly nfet nfetlvt ndiffc psubdiffcont polycont locali mcon metal1 via1 metal2}
    # strap: tap width, tap contact inset across, poly contact to p-tap
    variable TW 290
    variable TCI 60

    proc check {user} {
        variable defaults
        set p [params array $defaults $user]
        set dmax [rules::get array_dim_max]
        need_int array rows [dict get $p rows] 1 $dmax " (rule [rules::id array_dim_max])"
        need_int array cols [dict get $p cols] 1 $dmax " (rule [rules::id array_dim_max])"
        dict set p dummy_edges [need_bool array dummy_edges [dict get $p dummy_edges]]
        set cell [dict get $p cell]
        if {![regexp {^[a-z][a-z0-9_]*$} $cell] || ![namespace exists ::uct::array::cells::$cell]} {
            error "array: cell='$cell' is not a known bit cell (known: [join [cells] {, }])"
        }
        set cp [cells::${cell}::check [dict get $p cell_params]]
        dict set p cp $cp
        set reach [nm array tap_reach [dict get $p tap_reach]]
        set fr [cells::${cell}::frame $cp]
        set nmax [group_max $fr $reach]
        if {$reach > [rules::get lu_tap_dist] || $nmax < 1} {
            set lo [expr {[snapup [expr {([reach_fixed $fr] + 1) / 2}]]}]
            need_range array tap_reach $reach $lo [rules::get lu_tap_dist] lu_tap_dist
        }
        dict set p reach $reach
        return $p
    }
    proc cells {} {
        set out {}
        foreach ns [namespace children ::uct::array::cells] { lappend out [namespace tail $ns] }
        return [lsort $out]
    }
    # tap-contact centre to tap-contact centre span of a one-column group, minus nothing: 2*(TW/2 + G) + diff w
    proc strap_g {fr} { return [expr {[rules::get plicon_s_pdiff] + [rules::get licon_w] + [dict get $fr strap_d]}] }
    proc reach_fixed {fr} {
        variable TW
        lassign [dict get $fr diff] d0 d1
        return [expr {$TW + 2*[strap_g $fr] + ($d1 - $d0)}]
    }
    # max columns per group so that every diff point is within reach of a strap's tap-contact centre
    proc group_max {fr reach} {
        set px [dict get $fr px]
        set r [expr {2*$reach - [reach_fixed $fr]}]
        if {$r < 0} { return 0 }
        return [expr {min([rules::get array_dim_max], $r / $px + 1)}]
    }

    # Column plan: list of groups, each {kind active|dummy cols {i ...} x0 {cell origin x ...}}, and straps
    # {tx0 ...}; active columns split evenly into groups of <= group_max.
    proc plan {p fr} {
        variable TW
        set C [dict get $p cols]; set d [dict get $p dummy_edges]
        set nmax [group_max $fr [dict get $p reach]]
        set ng [expr {($C + $nmax - 1) / $nmax}]
        set groups {}
        if {$d} { lappend groups [list dummy -1] }
        set i 0
        for {set g 0} {$g < $ng} {incr g} {
            set n [expr {$C / $ng + ($g < $C % $ng ? 1 : 0)}]
            set cs {}
            for {set k 0} {$k < $n} {incr k} { lappend cs $i; incr i }
            lappend groups [list active $cs]
        }
        if {$d} { lappend groups [list dummy -1] }
        set px [dict get $fr px]; lassign [dict get $fr diff] d0 d1
        set G [strap_g $fr]
        set out {}; set straps [list 0]
        set tx1 $TW
        foreach gr $groups {
            lassign $gr kind cs
            set ox [expr {$tx1 + $G - $d0}]
            set xs {}
            foreach c $cs { lappend xs $ox; incr ox $px }
            lappend out [dict create kind $kind cols $cs xs $xs]
            set tx0 [expr {[lindex $xs end] + $d1 + $G}]
            lappend straps $tx0
            set tx1 [expr {$tx0 + $TW}]
        }
        return [dict create groups $out straps $straps]
    }

    # Everything as a list of {layer x0 y0 x1 y1}; also returns ports.
    proc layout {p} {
        variable TW; variable TCI
        set cell [dict get $p cell]; set cp [dict get $p cp]
        set fr [cells::${cell}::frame $cp]
        set px [dict get $fr px]; set py [dict get $fr py]
        lassign [dict get $fr diff] d0 d1
        lassign [dict get $fr gate] gy0 gy1
        set yc [expr {($gy0 + $gy1) / 2}]
        set sd [dict get $fr strap_d]
        set c [rules::get licon_w]; set h [expr {$c / 2}]
        set R [dict get $p rows]; set d [dict get $p dummy_edges]
        set N [expr {$R + 2*$d}]
        set Ytop [expr {$N * $py}]
        set pl [plan $p $fr]
        set cshapes [cells::${cell}::shapes $cp]
        set S {}
        set mx [dict get $fr mirror_cols]
        # cells
        foreach gr [dict get $pl groups] {
            foreach ox [dict get $gr xs] ci [dict get $gr cols] {
                for {set r 0} {$r < $N} {incr r} {
                    set oy [expr {$r * $py}]
                    set fy [expr {$r % 2}]
                    set fx [expr {$mx && ($ci % 2)}]
                    foreach s $cshapes {
                        lassign $s lay x0 y0 x1 y1
                        if {$fx} { lassign [list [expr {$px - $x1}] [expr {$px - $x0}]] x0 x1 }
                        if {$fy} { lassign [list [expr {$py - $y1}] [expr {$py - $y0}]] y0 y1 }
                        lappend S [list $lay [expr {$ox+$x0}] [expr {$oy+$y0}] [expr {$ox+$x1}] [expr {$oy+$y1}]]
                    }
                }
            }
        }
        # straps: taps, li spines, contacts to the top VSS rail
        set ty0 -245; set ty1 [expr {$Ytop + 245}]
        set railY0 [expr {$Ytop + 145 + [rules::get m1_s]}]; set railY1 [expr {$railY0 + 300}]
        set straps [dict get $pl straps]
        set te [rules::get tap_enc_licon]; set cs [rules::get licon_s]; set lie1 [rules::get li_enc_licon1]
        foreach tx0 $straps {
            set tx1 [expr {$tx0 + $TW}]
            set kx0 [expr {$tx0 + $TCI}]; set kx1 [expr {$kx0 + $c}]
            lappend S [list psubdiff $tx0 $ty0 $tx1 $ty1]
            set first [expr {$ty0 + $te}]
            for {set y $first} {$y + $c <= $ty1 - $te} {incr y [expr {$c + $cs}]} {
                lappend S [list psubdiffcont $kx0 $y $kx1 [expr {$y + $c}]]
                set last $y
            }
            lappend S [list locali $kx0 [expr {$first - [rules::get li_enc_licon1]}] $kx1 [expr {$railY0 + 65 + $c}]]
            lappend S [list mcon $kx0 [expr {$railY0 + 65}] $kx1 [expr {$railY0 + 65 + $c}]]
        }
        set X0 [lindex $straps 0]; set X1 [expr {[lindex $straps end] + $TW}]
        lappend S [list metal1 $X0 $railY0 $X1 $railY1]
        # source li lines (even row boundaries) across the whole array, spine to spine
        for {set k 0} {$k <= $N} {incr k 2} {
            lappend S [list locali [expr {$X0 + $TCI}] [expr {$k*$py - $h}] [expr {$X1 - $TCI}] [expr {$k*$py + $h}]]
        }
        # gate contacts on both sides of every group, per row
        set wlx1 {}
        set groups [dict get $pl groups]
        foreach gr $groups gi [lsearch -all $groups *] {
            set xs [dict get $gr xs]
            set gx0 [lindex $xs 0]; set gx1 [expr {[lindex $xs end] + $px}]
            set cxL [expr {$gx0 + $d0 - $sd - $h}]
            set cxR [expr {[lindex $xs end] + $d1 + $sd + $h}]
            set spL [expr {[lindex $straps $gi] + $TCI + $c}]        ;# spine right edge, strap on the left
            set spR [expr {[lindex $straps $gi+1] + $TCI}]           ;# spine left edge, strap on the right
            for {set r 0} {$r < $N} {incr r} {
                set oy [expr {$r * $py}]
                set gc [expr {$r % 2 ? $oy + $py - $yc : $oy + $yc}]
                set b0 [expr {$r % 2 ? $oy + $py - $gy1 : $oy + $gy0}]
                set b1 [expr {$b0 + ($gy1 - $gy0)}]
                set active [expr {[dict get $gr kind] eq "active" && !($d && ($r == 0 || $r == $N-1))}]
                lappend S [list poly [expr {$cxL - 165}] $b0 [expr {$cxR + 165}] $b1]
                foreach cx [list $cxL $cxR] sp [list $spL $spR] {
                    lappend S [list poly [expr {$cx - 165}] [expr {$gc - 135}] [expr {$cx + 165}] [expr {$gc + 135}]]
                    lappend S [list polycont [expr {$cx - $h}] [expr {$gc - $h}] [expr {$cx + $h}] [expr {$gc + $h}]]
                    lappend S [list locali [expr {$cx - $h - $lie1}] [expr {$gc - $h}] [expr {$cx + $h + $lie1}] [expr {$gc + $h}]]
                    if {$active} {
                        lappend S [list mcon [expr {$cx - $h}] [expr {$gc - $h}] [expr {$cx + $h}] [expr {$gc + $h}]]
                        lappend S [list metal1 [expr {$cx - 170}] [expr {$gc - 130}] [expr {$cx + 170}] [expr {$gc + 130}]]
                        lappend S [list via1 [expr {$cx - 130}] [expr {$gc - 130}] [expr {$cx + 130}] [expr {$gc + 130}]]
                        dict set wlx1 $r [expr {$cx + 170}]
                    } else {
                        lappend S [list locali [expr {min($cx, $sp)}] [expr {$gc - $h}] [expr {max($cx, $sp)}] [expr {$gc + $h}]]
                    }
                }
            }
        }
        # word lines (metal2) from the left edge; bit lines (metal1) to the bottom; dummy stripes to the rail
        set ports {}
        set yb [expr {$ty0 - 300}]
        for {set r $d} {$r < $N - $d} {incr r} {
            set oy [expr {$r * $py}]
            set gc [expr {$r % 2 ? $oy + $py - $yc : $oy + $yc}]
            lappend S [list metal2 $X0 [expr {$gc - 130}] [dict get $wlx1 $r] [expr {$gc + 130}]]
            lappend ports [list WL[expr {$r - $d}] metal2 $X0 [expr {$gc - 130}] [expr {$X0 + 300}] [expr {$gc + 130}]]
        }
        lassign [dict get $fr bl] b0 b1
        foreach gr $groups {
            foreach ox [dict get $gr xs] ci [dict get $gr cols] {
                set fx [expr {$mx && ($ci % 2)}]
                set x0 [expr {$ox + ($fx ? $px - $b1 : $b0)}]; set x1 [expr {$ox + ($fx ? $px - $b0 : $b1)}]
                if {[dict get $gr kind] eq "active"} {
                    lappend S [list metal1 $x0 $yb $x1 0]
                    lappend ports [list BL$ci metal1 $x0 $yb $x1 [expr {$yb + 300}]]
                } else {
                    lappend S [list metal1 $x0 $Ytop $x1 $railY0]
                }
            }
        }
        lappend ports [list VSS metal1 $X0 $railY0 $X1 $railY1]
        return [dict create shapes $S ports $ports]
    }

    proc draw {p} {
        variable order
        set L [layout $p]
        paint_ordered array $order [dict get $L shapes]
        return $L
    }

    proc schematic {p} {
        set cell [dict get $p cell]; set cp [dict get $p cp]
        lassign [cells::${cell}::device $cp] model w l
        set R [dict get $p rows]; set C [dict get $p cols]; set d [dict get $p dummy_edges]
        set pins {}
        for {set r 0} {$r < $R} {incr r} { lappend pins WL$r in }
        for {set c 0} {$c < $C} {incr c} { lappend pins BL$c inout }
        lappend pins VSS inout
        set devs {}
        for {set r [expr {-$d}]} {$r < $R + $d} {incr r} {
            for {set c [expr {-$d}]} {$c < $C + $d} {incr c} {
                set dr [expr {$r < 0 || $r >= $R}]; set dc [expr {$c < 0 || $c >= $C}]
                set g [expr {$dr || $dc ? "VSS" : "WL$r"}]
                set dn [expr {$dc ? "VSS" : "BL$c"}]
                set rr [expr {$r + $d}]; set cc [expr {$c + $d}]
                lappend devs [list M${rr}_$cc sky130_fd_pr/$model.sym \
                    [dict create W [um $w] L [um $l] nf 1 mult 1 model $model spiceprefix X] \
                    [dict create D $dn G $g S VSS B VSS]]
            }
        }
        return [dict create pins $pins devices $devs]
    }

    proc generate {name user outroot} {
        set p [check $user]
        cell_begin $name
        set L [draw $p]
        foreach pt [dict get $L ports] { port {*}$pt }
        set meta [dict create family array params $user \
            intent [dict create array [dict create rows [dict get $p rows] cols [dict get $p cols] \
                dummy_edges [dict get $p dummy_edges]]]]
        return [cell_write $name $outroot [schematic $p] $meta]
    }

    # random legal small array (the caller seeds rand())
    proc fuzz_params {} {
        set pick {apply {{l} {lindex $l [expr {int(rand()*[llength $l])}]}}}
        set cp [dict create model [{*}$pick {nfet_01v8 nfet_01v8_lvt}] w [{*}$pick {0.42 0.5 0.64 1.0}] \
            l [{*}$pick {0.15 0.18 0.2 0.5}]]
        return [dict create rows [expr {1 + int(rand()*3)}] cols [expr {1 + int(rand()*3)}] cell nacc \
            cell_params $cp tap_reach [{*}$pick {2.0 3.0 6.0 15.0}]]
    }
}

# Placeholder bit cell: one n-channel access device, WL = gate, BL = drain, storage node = source tied to
# VSS. A vertical diffusion stripe per column; the gate poly band runs across the cell; the source contact
# sits on the y=0 edge (shared with the mirrored row below), the drain contact on the y=py edge.
#   model  nfet_01v8 | nfet_01v8_lvt      w  device width, um (>= 0.42, multiple of 0.01)
#   l      gate length, um (>= 0.15, multiple of 0.01: the word-line contact is centred on the gate)
namespace eval ::uct::array::cells::nacc {
    namespace path ::uct
    variable defaults [dict create model nfet_01v8 w 0.42 l 0.15]
    proc check {user} {
        variable defaults
        set p [params "array bit cell nacc" $defaults $user]
        need_oneof "array bit cell nacc" model [dict get $p model] {nfet_01v8 nfet_01v8_lvt}
        set w [nm "array bit cell nacc" w [dict get $p w]]
        set l [nm "array bit cell nacc" l [dict get $p l]]
        need_range "array bit cell nacc" w $w [rules::get mos_w_min] [rules::get nacc_w_max] mos_w_min nacc_w_max
        need_range "array bit cell nacc" l $l [rules::lmin [dict get $p model]] [rules::get nacc_l_max] poly_w nacc_l_max
        if {$w % 10 || $l % 10} { error "array bit cell nacc: w and l must be multiples of 0.01 um (word-line and bit-line contacts are centred on the 5 nm grid)" }
        dict set p w $w; dict set p l $l
        return $p
    }
    proc frame {p} {
        set w [dict get $p w]; set l [dict get $p l]
        set c [rules::get licon_w]; set h [expr {$c / 2}]
        set lsg [dict get [mos::k] g]                           ;# licon to gate (>= licon.11, 55), as uct::mos
        # gate centre: li gate pad (170) + li.3 above the source li line; licon to gate
        set yc [expr {max($h + [rules::get li_s] + $h, $h + $lsg + $l/2)}]
        set ps [rules::get poly_s]
        # drain side: licon to gate; mirrored poly pads (270 tall) poly.2 apart; gate lines poly.2 apart
        set hd [expr {max($h + $lsg + $l/2, 135 + $ps/2, ($ps + $l)/2)}]
        set hd [expr {[snapup $hd] + ([snapup $hd] % 10 ? 5 : 0)}]
        set py [expr {$yc + $hd}]
        set px [expr {max($w + [rules::get diff_s], $c + 160 + [rules::get li_s])}]
        set px [expr {$px + ($px % 10 ? 5 : 0)}]
        set d0 [expr {($px - $w) / 2}]
        set cc [expr {$px / 2}]
        return [dict create px $px py $py diff [list $d0 [expr {$d0 + $w}]] \
            gate [list [expr {$yc - $l/2}] [expr {$yc + $l/2}]] strap_d 250 mirror_rows 1 mirror_cols 0 \
            bl [list [expr {$cc - 115}] [expr {$cc + 115}]] cc $cc]
    }
    proc shapes {p} {
        set f [frame $p]
        set px [dict get $f px]; set py [dict get $f py]; set cc [dict get $f cc]
        lassign [dict get $f diff] d0 d1; lassign [dict get $f gate] g0 g1
        lassign [dict get $f bl] b0 b1
        set fet [expr {[dict get $p model] eq "nfet_01v8_lvt" ? "nfetlvt" : "nfet"}]
        set h 85
        return [list \
            [list ndiff $d0 -145 $d1 [expr {$py + 145}]] \
            [list poly 0 $g0 $px $g1] \
            [list $fet $d0 $g0 $d1 $g1] \
            [list ndiffc [expr {$cc-$h}] -$h [expr {$cc+$h}] $h] \
            [list ndiffc [expr {$cc-$h}] [expr {$py-$h}] [expr {$cc+$h}] [expr {$py+$h}]] \
            [list locali 0 -$h $px $h] \
            [list locali [expr {$cc-165}] [expr {$py-$h}] [expr {$cc+165}] [expr {$py+$h}]] \
            [list mcon [expr {$cc-$h}] [expr {$py-$h}] [expr {$cc+$h}] [expr {$py+$h}]] \
            [list metal1 $b0 -145 $b1 [expr {$py + 145}]] ]
    }
    proc device {p} { return [list [dict get $p model] [dict get $p w] [dict get $p l]] }
}
