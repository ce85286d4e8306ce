# Guard ring primitive: closed p+ tap ring in the substrate (kind ptap: psubdiff + psubdiffcont) or
# n+ tap ring in an nwell (kind ntap: nsubdiff + nsubdiffcont), contacted all round to li and to a
# closed metal1 ring. Own paint code.
#
# Two entry points:
#   ring BOX KIND ?NAME? ?RING_W?   paint a ring around BOX {x0 y0 x1 y1} (nm) in the CURRENT cell;
#                                   see the proc comment for the returned dict. For use by other generators.
#   generate NAME USER OUTROOT      standalone cell: an empty ring around a w x h box.
#
# Parameters of the standalone cell (dict, defaults in guardring::defaults):
#   kind    ptap | ntap
#   w h     inner box size, um (the ring's tap keeps tap_s_box from this box)
#   ring_w  tap width of the ring, um (>= tap_w_min)
#   name    port (net) name of the ring, default GR
#
# Geometry of one ring (nm): hole I = BOX grown by tap_s_box, tap = I grown by ring_w (four side
# rectangles, overlapping at the corners). Contact strips (licon + mcon) run along each side inset
# tap_enc_licon0 across; the bottom/top strips stop tap_enc_licon + li overhang short of the outer
# corners, the left/right strips stop one mcon spacing (ct.2, >= licon.2) short of the bottom/top
# strips, so no contact region is L-shaped. li is a closed ring over the contact band, metal1 a closed
# ring covering it with m1.4 enclosure. For ntap the nwell is ONE rectangle covering BOX and the ring
# (nwell_enc_ntap outside): the contents of BOX are then inside the same nwell (p devices), and no
# nwell hole (nwell.2a notch) can appear.
namespace eval ::uct::guardring {
    namespace path ::uct
    variable defaults [dict create kind ptap w 2.0 h 2.0 ring_w 0.3 name GR]
    variable kinds {ptap ntap}

    proc check {user} {
        variable defaults; variable kinds
        set p [params guardring $defaults $user]
        need_oneof guardring kind [dict get $p kind] $kinds
        set w [nm guardring w [dict get $p w]]
        set h [nm guardring h [dict get $p h]]
        set rw [nm guardring ring_w [dict get $p ring_w]]
        need_range guardring w $w [rules::get ring_box_min] [rules::get ring_box_max] ring_box_min ring_box_max
        need_range guardring h $h [rules::get ring_box_min] [rules::get ring_box_max] ring_box_min ring_box_max
        need_range guardring ring_w $rw [rules::get tap_w_min] [rules::get ring_w_max] tap_w_min ring_w_max
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $p name]]} {
            error "guardring: name='[dict get $p name]' must be an identifier (port name)"
        }
        dict set p w $w; dict set p h $h; dict set p ring_w $rw
        return $p
    }

    # Paint a closed guard ring around BOX in the current cell.
    #   box     {x0 y0 x1 y1} in nm (multiples of the 5 nm grid): bounding box of everything the ring
    #           must clear (diff, tap, poly, li, metal1, nwell of the contents)
    #   kind    ptap | ntap
    #   name    port name for the ring's metal1 (label + port on the bottom side); "" = no label
    #   ring_w  tap width in nm ("" = tap_w_min)
    # Returns a dict:
    #   bbox   {x0 y0 x1 y1} outer extent of everything painted (includes the nwell for ntap)
    #   port   {x0 y0 x1 y1} metal1 box of the ring's bottom side (where the port label sits)
    #   m1     {x0 y0 x1 y1} outer edge of the metal1 ring (the ring is closed; inner edge at hole - 20 nm)
    #   tap    {x0 y0 x1 y1} outer edge of the tap ring       hole {x0 y0 x1 y1} inner edge of the tap ring
    #   nwell  {x0 y0 x1 y1} (ntap only)
    proc ring {box kind {name GR} {ring_w ""}} {
        variable kinds
        need_oneof guardring kind $kind $kinds
        if {[llength $box] != 4} { error "guardring::ring: box must be {x0 y0 x1 y1} in nm, got '$box'" }
        set g5 [rules::get grid]
        foreach v $box {
            if {![string is integer -strict $v] || $v % $g5} {
                error "guardring::ring: box coordinate '$v' is not an integer nm on the [rules::id grid] grid"
            }
        }
        lassign $box bx0 by0 bx1 by1
        if {$bx1 < $bx0 || $by1 < $by0} { error "guardring::ring: box '$box' is not x0<=x1, y0<=y1" }
        if {$ring_w eq ""} { set ring_w [rules::get tap_w_min] }
        if {![string is integer -strict $ring_w] || $ring_w % $g5 || $ring_w < [rules::get tap_w_min]} {
            error "guardring::ring: ring_w=$ring_w nm below [rules::cite tap_w_min] or off grid"
        }
        if {$kind eq "ptap"} {
            set tap psubdiff; set tc psubdiffcont
        } else {
            set tap nsubdiff; set tc nsubdiffcont
        }
        set g [rules::get tap_s_box]
        set a [rules::get tap_enc_licon0]                       ;# contact inset across the band
        set e [expr {max([rules::get tap_enc_licon], $a + [rules::get li_enc_licon1])}]  ;# strip end inset
        set gap [expr {max([rules::get licon_s], [rules::get mcon_s])}]     ;# between side strips
        set m1e [rules::get m1_enc_mcon]
        set ix0 [expr {$bx0 - $g}]; set iy0 [expr {$by0 - $g}]
        set ix1 [expr {$bx1 + $g}]; set iy1 [expr {$by1 + $g}]
        set ox0 [expr {$ix0 - $ring_w}]; set oy0 [expr {$iy0 - $ring_w}]
        set ox1 [expr {$ix1 + $ring_w}]; set oy1 [expr {$iy1 + $ring_w}]
        # nwell first (ntap): one rectangle over box and ring
        set res [dict create]
        if {$kind eq "ntap"} {
            set n [rules::get nwell_enc_ntap]
            set nw [list [expr {$ox0-$n}] [expr {$oy0-$n}] [expr {$ox1+$n}] [expr {$oy1+$n}]]
            paint nwell {*}$nw
            dict set res nwell $nw
        }
        # tap ring
        paint $tap $ox0 $oy0 $ox1 $iy0
        paint $tap $ox0 $iy1 $ox1 $oy1
        paint $tap $ox0 $iy0 $ix0 $iy1
        paint $tap $ix1 $iy0 $ox1 $iy1
        # contact bands (across): bottom [oy0+a, iy0-a], top [iy1+a, oy1-a], left [ox0+a, ix0-a], right [ix1+a, ox1-a]
        set strips [list \
            [list [expr {$ox0+$e}] [expr {$oy0+$a}] [expr {$ox1-$e}] [expr {$iy0-$a}]] \
            [list [expr {$ox0+$e}] [expr {$iy1+$a}] [expr {$ox1-$e}] [expr {$oy1-$a}]] \
            [list [expr {$ox0+$a}] [expr {$iy0-$a+$gap}] [expr {$ix0-$a}] [expr {$iy1+$a-$gap}]] \
            [list [expr {$ix1+$a}] [expr {$iy0-$a+$gap}] [expr {$ox1-$a}] [expr {$iy1+$a-$gap}]] ]
        foreach s $strips {
            paint $tc {*}$s
            paint mcon {*}$s
        }
        # closed li ring over the contact bands, closed metal1 ring around it
        foreach {lay d} [list locali $a metal1 [expr {$a - $m1e}]] {
            paint $lay [expr {$ox0+$d}] [expr {$oy0+$d}] [expr {$ox1-$d}] [expr {$iy0-$d}]
            paint $lay [expr {$ox0+$d}] [expr {$iy1+$d}] [expr {$ox1-$d}] [expr {$oy1-$d}]
            paint $lay [expr {$ox0+$d}] [expr {$oy0+$d}] [expr {$ix0-$d}] [expr {$oy1-$d}]
            paint $lay [expr {$ix1+$d}] [expr {$oy0+$d}] [expr {$ox1-$d}] [expr {$oy1-$d}]
        }
        set d [expr {$a - $m1e}]
        set pbox [list [expr {$ox0+$d}] [expr {$oy0+$d}] [expr {$ox1-$d}] [expr {$iy0-$d}]]
        if {$name ne ""} { port $name metal1 {*}$pbox }
        dict set res port $pbox
        dict set res m1 [list [expr {$ox0+$d}] [expr {$oy0+$d}] [expr {$ox1-$d}] [expr {$oy1-$d}]]
        dict set res tap [list $ox0 $oy0 $ox1 $oy1]
        dict set res hole [list $ix0 $iy0 $ix1 $iy1]
        dict set res bbox [expr {[dict exists $res nwell] ? [dict get $res nwell] : [list $ox0 $oy0 $ox1 $oy1]}]
        return $res
    }

    proc draw {p} {
        return [ring [list 0 0 [dict get $p w] [dict get $p h]] [dict get $p kind] [dict get $p name] [dict get $p ring_w]]
    }

    # No devices: the schematic is the one pin of the ring net.
    proc schematic {p} {
        return [dict create pins [list [dict get $p name] inout] devices {}]
    }

    proc generate {name user outroot} {
        set p [check $user]
        cell_begin $name
        draw $p
        set meta [dict create family guardring params $user intent [dict create ringed 1]]
        return [cell_write $name $outroot [schematic $p] $meta]
    }

    proc fuzz_params {} {
        set kind [lindex {ptap ntap} [expr {int(rand()*2)}]]
        set w [format %.2f [expr {0.5 + 0.05*int(rand()*300)}]]
        set h [format %.2f [expr {0.5 + 0.05*int(rand()*300)}]]
        set rw [format %.2f [expr {0.27 + 0.01*int(rand()*50)}]]
        return [dict create kind $kind w $w h $h ring_w $rw]
    }
}
