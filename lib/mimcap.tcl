# MIM capacitor primitive: sky130_fd_pr__cap_mim_m3_1 (capm between metal3 and metal4), own paint code.
#
# Parameters (dict, defaults in mimcap::defaults):
#   w      unit cap width (x), um   (capm.1 min .. capm max side, on the 5 nm grid)
#   l      unit cap length (y), um
#   rows   unit caps per column, 1..16      cols   unit caps per row, 1..16
#
# Geometry (nm, origin at the lower-left corner of unit (0,0)): unit (r,c) has its capm rectangle
# at (c*(w+s), r*(l+s)) with s = capm.2a spacing. One metal3 plate under all units (common bottom
# plate, capm.3 enclosure) with a strip below the array carrying port BOT. Each unit has one mimcc
# (via3) field inset by the Magic contact border so the cuts keep capm.4; one metal4 plate covers all
# units and the gaps between them (common top plate), port TOP.
# Extraction: one sky130_fd_pr__cap_mim_m3_1 per unit, first terminal = capm (top, via metal4),
# second = metal3 (bottom); netgen merges the parallel units. Schematic: one cap_mim_m3_1 symbol,
# W L, MF = rows*cols; symbol pin c0 = top (TOP), c1 = bottom (BOT).
namespace eval ::uct::mimcap {
    namespace path ::uct
    variable defaults [dict create w 2.0 l 2.0 rows 1 cols 1]

    proc check {user} {
        variable defaults
        set p [params mimcap $defaults $user]
        set w [nm mimcap w [dict get $p w]]
        set l [nm mimcap l [dict get $p l]]
        need_range mimcap w $w [rules::get cap_w_min] [rules::get cap_w_max] cap_w_min cap_w_max
        need_range mimcap l $l [rules::get cap_w_min] [rules::get cap_w_max] cap_w_min cap_w_max
        need_int mimcap rows [dict get $p rows] 1 16 " (library limit)"
        need_int mimcap cols [dict get $p cols] 1 16 " (library limit)"
        dict set p w $w
        dict set p l $l
        dict set p rows [expr {int([dict get $p rows])}]
        dict set p cols [expr {int([dict get $p cols])}]
        return $p
    }

    proc draw {p} {
        set w [dict get $p w]; set l [dict get $p l]
        set R [dict get $p rows]; set C [dict get $p cols]
        set s    [rules::get cap_s]
        set e3   [rules::get m3_enc_cap]
        # mimcc field inset inside capm: capm.4 (capm over via3) minus the via3 border Magic keeps
        set ecc  [expr {[rules::get cap_enc_via3] - [rules::get via3_border]}]
        set strip [rules::get m3_w]
        set xa [expr {$C*$w + ($C-1)*$s}]
        set ya [expr {$R*$l + ($R-1)*$s}]
        # bottom plate (metal3) first, capm paints over it on the same plane
        set BOT [list [expr {-$e3}] [expr {-$e3 - $strip}] [expr {$xa + $e3}] [expr {-$e3}]]
        paint metal3 [expr {-$e3}] [expr {-$e3 - $strip}] [expr {$xa + $e3}] [expr {$ya + $e3}]
        paint metal4 0 0 $xa $ya
        set units {}
        for {set r 0} {$r < $R} {incr r} {
            for {set c 0} {$c < $C} {incr c} {
                set x0 [expr {$c*($w+$s)}]; set y0 [expr {$r*($l+$s)}]
                set x1 [expr {$x0+$w}]; set y1 [expr {$y0+$l}]
                paint mimcap $x0 $y0 $x1 $y1
                paint mimcc [expr {$x0+$ecc}] [expr {$y0+$ecc}] [expr {$x1-$ecc}] [expr {$y1-$ecc}]
                lappend units [list $x0 $y0 $x1 $y1]
            }
        }
        set TOP [list 0 0 $w $l]
        return [dict create ports [dict create TOP $TOP BOT $BOT] units $units]
    }

    proc schematic {p} {
        set mf [expr {[dict get $p rows] * [dict get $p cols]}]
        set dev [list C1 sky130_fd_pr/cap_mim_m3_1.sym \
            [dict create W [um [dict get $p w]] L [um [dict get $p l]] MF $mf model cap_mim_m3_1 spiceprefix X] \
            [dict create c0 TOP c1 BOT]]
        return [dict create pins {TOP inout BOT inout} devices [list $dev]]
    }

    proc generate {name user outroot} {
        set p [check $user]
        cell_begin $name
        set geo [draw $p]
        port TOP metal4 {*}[dict get $geo ports TOP]
        port BOT metal3 {*}[dict get $geo ports BOT]
        set meta [dict create family mimcap params $user]
        return [cell_write $name $outroot [schematic $p] $meta]
    }

    # One random legal parameter set (caller seeds rand()).
    proc fuzz_params {} {
        set w [format %.2f [expr {2.0 + 0.05*int(rand()*200)}]]
        set l [format %.2f [expr {2.0 + 0.05*int(rand()*200)}]]
        return [dict create w $w l $l rows [expr {1+int(rand()*3)}] cols [expr {1+int(rand()*3)}]]
    }
}
