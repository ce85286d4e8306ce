# Gain-cell array: R x C 2T cells (lib/gc2t.tcl shapes, painted flat), a dummy row and a dummy column of
# real cells on every edge, and a tap frame (p-tap and n-tap rows) above and below. Own paint code.
#
# Parameters (dict, defaults in gcarray::defaults):
#   rows cols     active rows / columns, 1..array_dim_max; rows also limited by LU.2 (taps sit only in
#                 the top and bottom frame, so the array half-height must stay within 15 um of them)
#   cell_params   gc2t parameter dict (ww lw wr lr; gc2t defaults fill the rest)
#
# Physical grid: rows r = 0..R+1 (0 and R+1 dummy), columns k = 0..C+1 (0 and C+1 dummy); odd rows are
# mirrored in y (they share the WBL contact row below / the RBL contact row above), odd columns in x
# (write strips pair up in one nwell). With R odd the top dummy row would sit unmirrored on a WBL edge;
# it is mirrored anyway and lifted by a gap (gc_odd_gap) so that no contact is shared there.
#
# Dummies (real cells, every gate tied, nothing floating):
#   dummy rows:    WWL = VSS (write device on, SN pulled to WBL), own edge WBL contact = VSS (metal1 to the
#                  frame VSS rail, no via1 to the column), RWL = VDD (read device off: its gate SN is low and
#                  its source sits at VDD above any RBL level); the RBL contact is shared with the adjacent
#                  active row, so the dummy loads RBL exactly as an active cell holding '0'.
#   dummy columns: WBL = VSS and RBL = VDD (their metal2 columns run into the frame rails top and bottom:
#                  they also join the top and bottom VSS / VDD rails); WWL, RWL are the rows' own lines.
# Pins: WWL<i> (metal1, left edge), RWL<i> (metal1, right edge), WBL<j> and RBL<j> (metal2, bottom edge),
# VDD and VSS (metal1 frame rails, bottom). Active storage nodes carry labels SN<i>_<j> (li).
namespace eval ::uct::gcarray {
    namespace path ::uct
    variable defaults [dict create rows 2 cols 2 cell_params {}]
    variable order {nwell pdiff ndiff psubdiff nsubdiff poly pfethvt nfetlvt pdiffc ndiffc polycont \
        psubdiffcont nsubdiffcont locali mcon metal1 via1 metal2}
    # odd-R top gap (nm): the lifted, mirrored top dummy row faces the last row's WBL edge contact with its
    # SN side; the gap keeps its SN li li.3 from that contact's li pad, its write diffusion difftap.3 from
    # the contact's diffusion and its read diffusion poly.4 from the last row's WWL poly. From the cell
    # frame, on the 5 nm grid.
    proc gap {f} {
        dict with f {}
        set li [expr {[rules::get li_s] + $h + [rules::get li_enc_licon1] - ($py - $pcy1)}]
        set df [expr {[rules::get diff_s] + $hs - ($py - $wtop)}]
        # poly.4: the lifted row's read diffusion (hs past its edge) against the last row's WWL poly (wg0
        # inside that row's edge); binds when a long read L makes the pitch tall enough for li and df to vanish
        set pd [expr {[rules::get poly_s_diff] + $hs - $wg0}]
        set g [expr {(max($li, $df, $pd, 0) + 4)/5*5}]
        # implant: the lifted row's read diffusion faces the last row's across g + yr0 - hs; their nsdm
        # (grown nsdm_enc_ndiff each) must either merge in Magic's output or keep nsdm.1
        set e2 [expr {2*[rules::get nsdm_enc_ndiff]}]
        set sp [expr {$g + $yr0 - $hs - $e2}]
        if {$sp >= [rules::get nsdm_merge] && $sp < [rules::get nsdm_s]} { incr g [expr {[rules::get nsdm_s] - $sp}] }
        return $g
    }

    proc check {user} {
        variable defaults
        set p [params gcarray $defaults $user]
        set dmax [rules::get array_dim_max]
        need_int gcarray rows [dict get $p rows] 1 $dmax " (rule [rules::id array_dim_max])"
        need_int gcarray cols [dict get $p cols] 1 $dmax " (rule [rules::id array_dim_max])"
        set cp [gc2t::check [dict get $p cell_params]]
        dict set p cp $cp
        # LU.2: the farthest n diff (array middle) to the nearest frame p-tap contact
        set f [gc2t::frame $cp]
        set N [expr {[dict get $p rows] + 2}]
        # the n-tap row is the farther frame row (LU.3 p diff to n tap, same 15 um): its inner edge lies
        # hs + 2 x difftap.3 + 0.27 um tap height outside the array's edge (see layout)
        set tapd [expr {[dict get $f hs] + 2*[rules::get diff_s] + 270}]
        set g [gap $f]                                       ;# odd-R lift (bounds any R)
        set half [expr {($N * [dict get $f py] + $g) / 2 + $tapd}]
        if {$half >= [rules::get gc_rows_lu]} {
            set rmax [expr {(2*([rules::get gc_rows_lu] - $tapd) - $g) / [dict get $f py] - 2}]
            error "gcarray: rows=[dict get $p rows] puts the middle row [um $half] um from the frame taps, above [rules::cite gc_rows_lu] (at most $rmax rows with these cells)"
        }
        return $p
    }

    # WWL row-end contact centred at (pcx0 + licon/2, yc): poly pad (licon.8a in x, licon.8 in y), licon, li
    proc wwl_pad {pcx0 yc} {
        set c [rules::get licon_w]; set h [expr {$c/2}]
        set pe [rules::get poly_enc_licon]; set pe1 [rules::get poly_enc_licon1]
        set li1 [rules::get li_enc_licon1]; set padh [expr {$h + $pe}]
        return [list [list poly [expr {$pcx0-$pe1}] [expr {$yc-$padh}] [expr {$pcx0+$c+$pe}] [expr {$yc+$padh}]] \
            [list polycont $pcx0 [expr {$yc-$h}] [expr {$pcx0+$c}] [expr {$yc+$h}]] \
            [list locali [expr {$pcx0-$li1}] [expr {$yc-$h}] [expr {$pcx0+$c+$li1}] [expr {$yc+$h}]]]
    }

    # Physical row r: {oy mirrored}
    proc rowpos {p f r} {
        set R [dict get $p rows]; set py [dict get $f py]
        if {$r == $R + 1 && $R % 2} { return [list [expr {$r*$py + [gap $f]}] 1] }
        return [list [expr {$r*$py}] [expr {$r % 2}]]
    }

    proc xf {s ox oy fx fy px py} {
        lassign $s lay x0 y0 x1 y1
        if {$fx} { lassign [list [expr {$px - $x1}] [expr {$px - $x0}]] x0 x1 }
        if {$fy} { lassign [list [expr {$py - $y1}] [expr {$py - $y0}]] y0 y1 }
        return [list $lay [expr {$ox+$x0}] [expr {$oy+$y0}] [expr {$ox+$x1}] [expr {$oy+$y1}] {*}[lrange $s 5 end]]
    }

    # Everything as {layer x0 y0 x1 y1}; ports; labels.
    proc layout {p} {
        set cp [dict get $p cp]; set f [gc2t::frame $cp]; dict with f {}
        set GAP [gap $f]
        set R [dict get $p rows]; set C [dict get $p cols]
        set N [expr {$R + 2}]; set K [expr {$C + 2}]
        lassign [rowpos $p $f [expr {$N-1}]] oyt
        set Ytop [expr {$oyt + $py}]
        set XA1 [expr {$K * $px}]
        set cs [gc2t::shapes $cp]
        set S {}; set ports {}; set labels {}
        set v [expr {[rules::get via_w]/2 + [rules::get m1_enc_via]}]   ;# Magic via1 drawn size 0.26
        # ---- cells ----
        for {set r 0} {$r < $N} {incr r} {
            lassign [rowpos $p $f $r] oy fy
            set drow [expr {$r == 0 || $r == $N-1}]
            for {set k 0} {$k < $K} {incr k} {
                set ox [expr {$k*$px}]; set fx [expr {$k % 2}]
                set dcol [expr {$k == 0 || $k == $K-1}]
                foreach s $cs {
                    set tag [lindex $s 5]
                    if {$tag eq "wblvia" && $drow} continue
                    # the lifted top dummy row (odd R) shares no RBL edge: nothing to shield there
                    if {$tag eq "shield" && $r == $N-1 && $R % 2} continue
                    set t [xf $s $ox $oy $fx $fy $px $py]
                    if {$tag eq "sn" && !$drow && !$dcol} {
                        lappend labels [list SN[expr {$r-1}]_[expr {$k-1}] locali {*}[lrange $t 1 4]]
                    }
                    lappend S [lrange $t 0 4]
                }
            }
        }
        # odd R: fill the continuous layers (nwell, metal2 columns) across the gap under the top row
        if {$R % 2} {
            set g0 [expr {$N-1}]; set y0 [expr {($N-1)*$py}]; set y1 [expr {$y0 + $GAP}]
            for {set k 0} {$k < $K} {incr k} {
                set ox [expr {$k*$px}]; set fx [expr {$k % 2}]
                foreach s $cs {
                    if {[lindex $s 0] ni {nwell metal2}} continue
                    set t [xf $s $ox 0 $fx 0 $px $py]
                    lappend S [list [lindex $t 0] [lindex $t 1] $y0 [lindex $t 3] $y1]
                }
            }
        }
        # ---- frame (bottom; the top is its mirror image about the array's middle) ----
        set c [rules::get licon_w]; set h [expr {$c/2}]
        set te [rules::get tap_enc_licon]; set ls [rules::get licon_s]
        set XL0 -790
        set XE [expr {$XA1 + 700}]
        set F {}
        # y levels (nm below the array's lower edge): p-tap row, n-tap row, rails
        set pt1 [expr {-$hs - [rules::get diff_s]}]; set pt0 [expr {$pt1 - 270}]
        set nt1 [expr {$pt0 - [rules::get diff_s]}]; set nt0 [expr {$nt1 - 270}]
        set nwb [expr {$nt0 - [rules::get nwell_enc_ntap]}]
        set vss0 [expr {$pt0 - 30}]; set vss1 [expr {$pt1 + 30}]
        set vdd0 [expr {$nt0 - 30}]; set vdd1 [expr {$nt1 + 30}]
        # nwell strips (merged x intervals of all columns' nwell)
        set nws {}
        foreach s $cs {
            if {[lindex $s 0] ne "nwell"} continue
            for {set k 0} {$k < $K} {incr k} {
                set t [xf $s [expr {$k*$px}] 0 [expr {$k % 2}] 0 $px $py]
                lappend nws [list [lindex $t 1] [lindex $t 3]]
            }
        }
        set nws [merge [lsort -integer -index 0 $nws]]
        # nwell down to the n-tap row, n taps inside each strip
        foreach iv $nws {
            lassign $iv a b
            lappend F [list nwell $a $nwb $b 0]
            set ta [expr {$a + [rules::get nwell_enc_ntap]}]; set tb [expr {$b - [rules::get nwell_enc_ntap]}]
            lappend F [list nsubdiff $ta $nt0 $tb $nt1]
            lappend F {*}[tapconts nsubdiffcont $ta $tb [expr {$nt0 + 50}] $te $ls]
            lappend F [list locali $ta [expr {$nt0 + 50}] $tb [expr {$nt1 - 50}]]
        }
        # p taps between the strips (difftap.11 from the nwell)
        set gaps {}; set x $XL0
        foreach iv $nws {
            lassign $iv a b
            lappend gaps [list $x [expr {$a - [rules::get nwell_s_ptap]}]]
            set x [expr {$b + [rules::get nwell_s_ptap]}]
        }
        lappend gaps [list $x $XE]
        foreach gp $gaps {
            lassign $gp a b
            if {$b - $a < $c + 2*$te} continue
            lappend F [list psubdiff $a $pt0 $b $pt1]
            lappend F {*}[tapconts psubdiffcont $a $b [expr {$pt0 + 50}] $te $ls]
        }
        lappend F [list locali $XL0 [expr {$pt0 + 50}] $XE [expr {$pt1 - 50}]]
        # rails: VSS over the p-tap row, VDD over the n-tap row (mcon on every tap contact)
        lappend F [list metal1 $XL0 $vss0 $XE $vss1]
        lappend F [list metal1 $XL0 $vdd0 $XE $vdd1]
        # metal2 columns run down to the bottom edge (pins) or into their rail (dummy columns)
        set wv [list]; set rv [list]
        for {set k 0} {$k < $K} {incr k} {
            set fx [expr {$k % 2}]; set ox [expr {$k*$px}]
            set wx [expr {$ox + ($fx ? $px - $wcx : $wcx)}]
            set rx [expr {$ox + ($fx ? $px - $rcx : $rcx)}]
            set dcol [expr {$k == 0 || $k == $K-1}]
            # the dummy row's WBL contact: metal1 down to VSS
            lappend F [list metal1 [expr {$wx - 160}] $vss1 [expr {$wx + 160}] 0]
            if {$dcol} {
                lappend F [list metal2 [expr {$wx-130}] [expr {$vss0}] [expr {$wx+130}] 0]
                lappend F [list via1 [expr {$wx-$v}] [expr {($vss0+$vss1)/2-$v}] [expr {$wx+$v}] [expr {($vss0+$vss1)/2+$v}]]
                lappend F [list metal2 [expr {$rx-130}] [expr {$vdd0}] [expr {$rx+130}] 0]
                lappend F [list via1 [expr {$rx-$v}] [expr {($vdd0+$vdd1)/2-$v}] [expr {$rx+$v}] [expr {($vdd0+$vdd1)/2+$v}]]
            } else {
                lappend S [list metal2 [expr {$wx-130}] $nwb [expr {$wx+130}] 0]
                lappend S [list metal2 [expr {$rx-130}] $nwb [expr {$rx+130}] 0]
                lappend ports [list WBL[expr {$k-1}] metal2 [expr {$wx-130}] $nwb [expr {$wx+130}] [expr {$nwb+300}]]
                lappend ports [list RBL[expr {$k-1}] metal2 [expr {$rx-130}] $nwb [expr {$rx+130}] [expr {$nwb+300}]]
            }
        }
        # dummy row ties at the edges: WWL poly contact + li down to the p-tap li (left margin);
        # RWL metal1 -> via1 -> metal2 jumper -> VDD rail (right margin)
        # WWL contact pad at the row end: licon.8a (0.08) taken in x, so the pad is only licon + 2 x licon.8
        # tall; rows sharing a WBL edge have their WWL lines wg0 + wg1 apart, and each pad moves away from
        # that edge by what poly.2 still needs (short write L brings the two pads within 0.21 um).
        set pe [rules::get poly_enc_licon]; set pe1 [rules::get poly_enc_licon1]
        set padh [expr {$h + $pe}]
        set pshift [expr {max(0, [rules::get poly_s] - ($wg0 + $wg1 - 2*$padh))}]
        set pshift [expr {(($pshift + 1)/2 + 4)/5*5}]
        set wyc [expr {($wg0 + $wg1)/2 + $pshift}]
        set pcx0 -600
        lappend F [list poly -650 $wg0 0 $wg1]
        lappend F {*}[wwl_pad $pcx0 $wyc]
        lappend F [list locali [expr {$pcx0-80}] [expr {$pt0+50}] [expr {$pcx0+90}] [expr {$wyc+$h}]]
        set rwc [expr {($rw0 + $rw1)/2}]
        set jx [expr {$XA1 + 360}]
        lappend F [list metal1 $XA1 [expr {$rw0-30}] $XE [expr {$rw1+30}]]
        lappend F [list metal1 [expr {$jx-160}] [expr {$rwc-160}] [expr {$jx+160}] [expr {$rwc+160}]]
        lappend F [list via1 [expr {$jx-$v}] [expr {$rwc-$v}] [expr {$jx+$v}] [expr {$rwc+$v}]]
        lappend F [list metal2 [expr {$jx-130}] $vdd0 [expr {$jx+130}] [expr {$rwc+160}]]
        lappend F [list via1 [expr {$jx-$v}] [expr {($vdd0+$vdd1)/2-$v}] [expr {$jx+$v}] [expr {($vdd0+$vdd1)/2+$v}]]
        # bottom frame as is, top frame mirrored about the array's middle (y -> Ytop - y)
        foreach s $F {
            lappend S $s
            lassign $s lay x0 y0 x1 y1
            lappend S [list $lay $x0 [expr {$Ytop - $y1}] $x1 [expr {$Ytop - $y0}]]
        }
        # nwell strips through the array height are in the cells already; close any seam at the gap
        # ---- active rows: WWL contact + metal1 pin on the left, RWL line to the right edge ----
        for {set r 1} {$r <= $R} {incr r} {
            lassign [rowpos $p $f $r] oy fy
            set i [expr {$r - 1}]
            set my [expr {$fy ? {apply {{oy py y} {expr {$oy + $py - $y}}}} : {apply {{oy py y} {expr {$oy + $y}}}}}]
            set a [{*}$my $oy $py $wg0]; set b [{*}$my $oy $py $wg1]
            set y0 [expr {min($a,$b)}]; set y1 [expr {max($a,$b)}]
            set yc [expr {($y0+$y1)/2 + ($fy ? -$pshift : $pshift)}]   ;# away from the shared WBL edge
            lappend S [list poly -650 $y0 0 $y1]
            lappend S {*}[wwl_pad $pcx0 $yc]
            lappend S [list mcon $pcx0 [expr {$yc-$h}] [expr {$pcx0+$c}] [expr {$yc+$h}]]
            lappend S [list metal1 $XL0 [expr {$yc-115}] [expr {$pcx0+$c+60}] [expr {$yc+115}]]
            lappend ports [list WWL$i metal1 $XL0 [expr {$yc-115}] [expr {$XL0+300}] [expr {$yc+115}]]
            set a [{*}$my $oy $py [expr {$rw0-30}]]; set b [{*}$my $oy $py [expr {$rw1+30}]]
            set y0 [expr {min($a,$b)}]; set y1 [expr {max($a,$b)}]
            lappend S [list metal1 $XA1 $y0 $XE $y1]
            lappend ports [list RWL$i metal1 [expr {$XE-300}] $y0 $XE $y1]
        }
        lappend ports [list VSS metal1 $XL0 $vss0 [expr {$XL0+300}] $vss1]
        lappend ports [list VDD metal1 $XL0 $vdd0 [expr {$XL0+300}] $vdd1]
        return [dict create shapes $S ports $ports labels $labels Ytop $Ytop]
    }

    # merge sorted {a b} intervals that overlap or touch
    proc merge {ivs} {
        set out {}
        foreach iv $ivs {
            lassign $iv a b
            if {[llength $out] && $a <= [lindex $out end 1]} {
                lset out end 1 [expr {max([lindex $out end 1], $b)}]
            } else { lappend out [list $a $b] }
        }
        return $out
    }
    # a row of tap contacts (licon + mcon) along x in [a,b], bottom y0, licon.7 end enclosure te
    proc tapconts {layer a b y0 te ls} {
        set c [rules::get licon_w]
        set ls [expr {max($ls, [rules::get mcon_s])}]   ;# licon and mcon stacked: ct.2 sets the pitch
        set n [expr {max(1, ($b - $a - 2*$te + $ls) / ($c + $ls))}]
        set span [expr {$n*$c + ($n-1)*$ls}]
        set x [expr {$a + (($b - $a - $span)/2 / 5) * 5}]
        set out {}
        for {set i 0} {$i < $n} {incr i} {
            lappend out [list $layer $x $y0 [expr {$x+$c}] [expr {$y0+$c}]]
            lappend out [list mcon $x $y0 [expr {$x+$c}] [expr {$y0+$c}]]
            incr x [expr {$c + $ls}]
        }
        return $out
    }

    proc draw {p} {
        variable order
        set L [layout $p]
        paint_ordered gcarray $order [dict get $L shapes]
        return $L
    }

    proc schematic {p} {
        set cp [dict get $p cp]
        set R [dict get $p rows]; set C [dict get $p cols]
        set pins {}
        for {set i 0} {$i < $R} {incr i} { lappend pins WWL$i in }
        for {set i 0} {$i < $R} {incr i} { lappend pins RWL$i inout }
        for {set j 0} {$j < $C} {incr j} { lappend pins WBL$j inout }
        for {set j 0} {$j < $C} {incr j} { lappend pins RBL$j inout }
        lappend pins VDD inout VSS inout
        set devs {}
        for {set r 0} {$r < $R + 2} {incr r} {
            set drow [expr {$r == 0 || $r == $R+1}]
            for {set k 0} {$k < $C + 2} {incr k} {
                set dcol [expr {$k == 0 || $k == $C+1}]
                set i [expr {$r-1}]; set j [expr {$k-1}]
                # storage nodes named as the layout labels them (SN<i>_<j>; dummies SNd_<r>_<k>)
                set n [dict create VDD VDD VSS VSS SN [expr {$drow || $dcol ? "SNd_${r}_$k" : "SN${i}_$j"}]]
                dict set n WWL [expr {$drow ? "VSS" : "WWL$i"}]
                dict set n RWL [expr {$drow ? "VDD" : "RWL$i"}]
                dict set n WBL [expr {$drow || $dcol ? "VSS" : "WBL$j"}]
                dict set n RBL [expr {$dcol ? "VDD" : "RBL$j"}]
                lappend devs {*}[gc2t::devices $cp _${r}_$k $n]
            }
        }
        return [dict create pins $pins devices $devs]
    }

    proc generate {name user outroot} {
        set p [check $user]
        cell_begin $name
        set L [draw $p]
        foreach pt [dict get $L ports] { port {*}$pt }
        foreach lb [dict get $L labels] { netlabel {*}$lb }
        set f [gc2t::frame [dict get $p cp]]
        set meta [dict create family gcarray params $user \
            pitch_um [list [um [dict get $f px]] [um [dict get $f py]]] \
            intent [dict create gcarray [dict create rows [dict get $p rows] cols [dict get $p cols] \
                px [dict get $f px] py [dict get $f py]]]]
        return [cell_write $name $outroot [schematic $p] $meta]
    }

    proc fuzz_params {} {
        return [dict create rows [expr {1 + int(rand()*3)}] cols [expr {1 + int(rand()*3)}] \
            cell_params [gc2t::random_params]]
    }
}
