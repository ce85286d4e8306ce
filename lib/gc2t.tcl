# 2T gain cell: pfet_01v8_hvt write device + nfet_01v8_lvt read device whose gate is the storage node.
# Own paint code; the array (lib/gcarray.tcl) tiles the same shape list, so cell and array never differ.
#
# Parameters (dict, defaults in gc2t::defaults; W from analysis/size_write.tcl (Release 1), write L from the
# extracted retention bench (Release 2, see defaults)):
#   ww lw   write device W / L, um (pfet_01v8_hvt; W >= 0.42, L >= 0.15, multiples of 0.01 um so that
#           contacts centre on the 5 nm grid)
#   wr lr   read device W / L, um (nfet_01v8_lvt; same limits)
#
# Netlist: write  D = SN, G = WWL, S = WBL, B = VDD (nwell)      read  D = RBL, G = SN, S = RWL, B = VSS
#
# Geometry (nm, unmirrored cell, pitch box [0,px] x [0,py]; the array mirrors odd columns in x and odd
# rows in y, so half-shapes on the box edges coincide with the neighbour's):
#   x: | diff_s/2 | write p strip (ww) | gap: nwell edge + SN poly contact | read n strip (wr) | endcap |
#      The gap is max(difftap.8 + difftap.9 = 0.52, licon.9 + licon.1 + licon.14 = 0.595) um: the SN poly
#      contact sits between the strips. Columns mirrored in x pair their write strips in one shared nwell
#      and face read strip to read strip (poly.8 endcap + poly.2/2 between read gates).
#   y, write strip: WBL contact centred on y=0 (shared with the row below), WWL gate, SN contact at the
#      strip end. WWL is poly along the whole row (the word line itself), so the read strip starts poly.4
#      above it: RWL contact, read gate (SN poly, taken left into the gap to its contact, joined in li to
#      the SN diffusion contact), RBL contact centred on y=py (shared with the row above).
#   RBL edge: the storage-node shield (li strip + n diffusion, both RBL) between the mirrored rows' SN
#      poly and li; it sets py (see frame).
#   Metal: WBL and RBL metal2 columns over the strips (via1 on the shared edge contacts), RWL a metal1
#      line along the row over the RWL contact; WWL poly. metal3 and above stay free for the periphery.
namespace eval ::uct::gc2t {
    namespace path ::uct
    # lw 0.19, not the Release 1 hand choice 0.25. The extracted column sets a window (docs/retention.md,
    # "Write L"): the weak '0' at slow-p corners, 27 C, 1.62 V, WWL -0.24 V must stay under Vref - 0.2 V
    # (release feedthrough the hand model lacks; L 0.25 fails it) and fs 85 C must hold 20 us (leakage;
    # L 0.18 fails it even with the SN shield). Worst of 40, extracted, with the shield: L 0.18 0.834 V /
    # 19.3 us, L 0.19 0.851 V / 24.3 us, L 0.20 0.868 V / 37.9 us; 0.19 keeps margin on both.
    variable defaults [dict create ww 0.42 lw 0.19 wr 0.42 lr 0.15]

    proc check {user} {
        variable defaults
        set p [params gc2t $defaults $user]
        foreach {k model} {ww pfet_01v8_hvt lw pfet_01v8_hvt wr nfet_01v8_lvt lr nfet_01v8_lvt} {
            set v [nm gc2t $k [dict get $p $k]]
            if {[string index $k 0] eq "w"} {
                need_range gc2t $k $v [rules::get mos_w_min] [rules::get gc_w_max] mos_w_min gc_w_max
            } else {
                need_range gc2t $k $v [rules::lmin $model] [rules::get gc_l_max] poly_w gc_l_max
            }
            if {$v % 10} {
                error "gc2t: $k=[um $v] um must be a multiple of 0.01 um (rule [rules::id gc_grid10]: [rules::note gc_grid10])"
            }
            dict set p $k $v
        }
        return $p
    }

    # y of the read gate's lower edge (the read strip stack above the WWL band), as in frame
    proc poly_read_gate_y0 {lw lr} {
        set c [rules::get licon_w]; set g [dict get [mos::k] g]
        set yr0 [expr {$c/2 + $g + $lw + [rules::get poly_s_diff]}]
        return [expr {max($yr0 + [rules::get diff_enc_licon] + $c + $g, $yr0 + [rules::get diff_ext_gate])}]
    }

    # Frame: every coordinate from the rule table (nm).
    proc frame {p} {
        dict with p {}
        set c [rules::get licon_w]; set h [expr {$c/2}]
        set g [dict get [mos::k] g]                         ;# licon to gate (>= licon.11), as uct::mos
        set denc [rules::get diff_enc_licon]
        set hs0 [expr {$h + $g}]
        set xw0 [expr {[rules::get diff_s]/2}]
        set xw1 [expr {$xw0 + $ww}]
        set pc0 [expr {$xw1 + [rules::get plicon_s_pdiff]}]
        set pc1 [expr {$pc0 + $c}]
        set xr0 [expr {max($pc1 + [rules::get plicon_s_diff], $xw1 + [rules::get nwell_enc_pdiff] + [rules::get nwell_s_ndiff])}]
        # lvtn.9: the read gate (LVTN) must clear the write gate (HVTP) by 0.74 um in x or in y; in y that
        # would cost 0.4 um of pitch height, in x 0.145 um of width, so the strips move apart in x.
        set dy [expr {[poly_read_gate_y0 $lw $lr] - ($hs0 + $lw)}]
        if {$dy < [rules::get lvt_s_hvt_gate]} { set xr0 [expr {max($xr0, $xw1 + [rules::get lvt_s_hvt_gate])}] }
        set xr1 [expr {$xr0 + $wr}]
        set px  [expr {$xr1 + max([rules::get diff_s]/2, [rules::get poly_endcap] + [rules::get poly_s]/2)}]
        # y
        set hs [expr {$h + $g}]                             ;# 145: half the shared edge contact
        set wg0 $hs; set wg1 [expr {$hs + $lw}]             ;# WWL gate
        # SN diffusion contact: as far from the WWL gate as the SN poly pad (poly.2 above WWL), not at the
        # licon-to-gate minimum. The write strip has the room (py is set higher up), and the SN li then
        # runs poly.2 clear of the WWL poly instead of 0.06 um: less WWL->SN release feedthrough, which
        # lifts the weak '0' (docs/retention.md, finding 1).
        set sn0 [expr {max($wg1 + $g, $wg1 + [rules::get poly_s])}]; set sn1 [expr {$sn0 + $c}]
        set wtop [expr {$sn1 + $denc}]
        set yr0 [expr {$wg1 + [rules::get poly_s_diff]}]    ;# read strip bottom, poly.4 above WWL
        set rw0 [expr {$yr0 + $denc}]; set rw1 [expr {$rw0 + $c}]
        set rg0 [expr {max($rw1 + $g, $yr0 + [rules::get diff_ext_gate])}]; set rg1 [expr {$rg0 + $lr}]
        # SN poly pad in the gap: poly.2 above WWL; licon.8 (0.05) in y, licon.8a (0.08) in x (a taller pad
        # would come within poly.2 of the y-mirrored neighbour's pad)
        set pe1 [rules::get poly_enc_licon1]; set pe [rules::get poly_enc_licon]
        set pp0 [expr {$wg1 + [rules::get poly_s]}]
        set pcy0 [expr {$pp0 + $pe}]; set pcy1 [expr {$pcy0 + $c}]
        set pp1 [expr {$pcy1 + $pe}]
        if {$pp1 < $rg1} { set pp1 $rg1 }
        # py: the RBL edge also carries the storage-node shield (below): its li strip needs li.3 from the
        # SN li (top at the SN poly contact, pcy1), its diffusion poly.4 from the read gate and SN pad on
        # both sides of the edge; these, not the read stack, set the height (+45 nm at the defaults).
        set py  [expr {max($rg1 + $hs, $wtop + [rules::get diff_s]/2, $pcy1 + [rules::get li_s] + $h, \
            $pp1 + [rules::get poly_s_diff] + [rules::get diff_w]/2)}]
        set wcx [expr {($xw0 + $xw1)/2}]; set rcx [expr {($xr0 + $xr1)/2}]
        # Storage-node shield on the RBL edge. Rows mirrored about that edge face SN to SN (read gate, SN
        # poly pad, SN li) across 0.29 um: 80 aF that stepped a held '0' by 0.145 V when the neighbour row
        # flipped (docs/retention.md). Both parts belong to RBL, which is precharged and quiet in hold:
        #   li strip on the edge from the column edge (li.3/2) to the RBL pad;
        #   n diffusion on the edge between the two gates' poly (poly.4 each side), from difftap.9 outside
        #   the write nwell to the read strip, and past the read strip to difftap.3/2 from the column edge.
        set shx0 [expr {[rules::get li_s]/2}]
        set nwx1 [expr {$xw1 + [rules::get nwell_enc_pdiff]}]
        set sdx0 [expr {$nwx1 + [rules::get nwell_s_ndiff]}]
        set sdh  [expr {$py - $pp1 - [rules::get poly_s_diff]}]
        # licon.14 from the SN poly contact's corner (euclidean), rounded up to the grid
        set dyc [expr {$py - $sdh - $pcy1}]; set dmin [rules::get plicon_s_diff]
        if {$dyc < $dmin} {
            set sdx0 [expr {max($sdx0, $pc1 + (int(ceil(sqrt($dmin*$dmin - $dyc*$dyc))) + 4)/5*5)}]
        }
        set sdx1 [expr {$px - [rules::get diff_s]/2}]
        return [dict create c $c h $h hs $hs xw0 $xw0 xw1 $xw1 pc0 $pc0 pc1 $pc1 xr0 $xr0 xr1 $xr1 px $px \
            wg0 $wg0 wg1 $wg1 sn0 $sn0 sn1 $sn1 wtop $wtop yr0 $yr0 rw0 $rw0 rw1 $rw1 rg0 $rg0 rg1 $rg1 py $py \
            pp0 $pp0 pp1 $pp1 pcy0 $pcy0 pcy1 $pcy1 wcx $wcx rcx $rcx shx0 $shx0 sdx0 $sdx0 sdx1 $sdx1 sdh $sdh nwx1 $nwx1]
    }

    # Shapes of one unmirrored cell: {layer x0 y0 x1 y1 ?tag?}. Tags: wblvia / rblvia (the array drops
    # them where a contact must not reach the column line), sn (the storage-node li, for a net label).
    proc shapes {p} {
        set f [frame $p]; dict with f {}
        set li1 [rules::get li_enc_licon1]
        set pe [rules::get poly_enc_licon]
        set m1e [rules::get m1_enc_mcon]
        set v  [expr {[rules::get via_w]/2 + [rules::get m1_enc_via]}]   ;# Magic via1 is drawn with its 0.055 enclosure
        set vc [expr {[rules::get via_w]/2}]
        set vx [expr {$vc + [rules::get m1_enc_via1]}]      ;# via1 landing half-width (x): 160
        set vy [expr {$vc + [rules::get m1_enc_via]}]       ;# (y): 130
        set m2h [expr {$vc + [rules::get m2_enc_via]}]      ;# metal2 column half-width: 130
        set nwx0 [expr {min($xw0 - [rules::get nwell_enc_pdiff], $nwx1 - [rules::get nwell_w])}]
        set S {}
        lappend S [list nwell $nwx0 0 $nwx1 $py]
        lappend S [list pdiff $xw0 [expr {-$hs}] $xw1 $wtop]
        lappend S [list ndiff $xr0 $yr0 $xr1 [expr {$py + $hs}]]
        lappend S [list ndiff $sdx0 [expr {$py - $sdh}] $sdx1 [expr {$py + $sdh}] shield]
        # poly: WWL along the row; read gate with its pad in the gap
        lappend S [list poly 0 $wg0 $px $wg1]
        set pe1 [rules::get poly_enc_licon1]
        lappend S [list poly [expr {$pc0 - $pe1}] $rg0 [expr {$xr1 + [rules::get poly_endcap]}] $rg1]
        lappend S [list poly [expr {$pc0 - $pe1}] $pp0 [expr {$pc1 + $pe1}] $pp1]
        lappend S [list pfethvt $xw0 $wg0 $xw1 $wg1]
        lappend S [list nfetlvt $xr0 $rg0 $xr1 $rg1]
        # contacts: WBL (y=0 edge), SN, RWL, RBL (y=py edge), SN poly
        lappend S [list pdiffc [expr {$wcx-$h}] -$h [expr {$wcx+$h}] $h]
        lappend S [list pdiffc [expr {$wcx-$h}] $sn0 [expr {$wcx+$h}] $sn1]
        lappend S [list ndiffc [expr {$rcx-$h}] $rw0 [expr {$rcx+$h}] $rw1]
        lappend S [list ndiffc [expr {$rcx-$h}] [expr {$py-$h}] [expr {$rcx+$h}] [expr {$py+$h}]]
        lappend S [list polycont $pc0 $pcy0 $pc1 $pcy1]
        # li: WBL and RBL pads (li.5 in y), RWL pad (li.5 in x), SN: diff contact to poly contact
        lappend S [list locali [expr {$wcx-$h}] [expr {-$h-$li1}] [expr {$wcx+$h}] [expr {$h+$li1}]]
        lappend S [list locali [expr {$rcx-$h-$li1}] [expr {$py-$h}] [expr {$rcx+$h+$li1}] [expr {$py+$h}]]
        lappend S [list locali $shx0 [expr {$py-$h}] [expr {$rcx-$h}] [expr {$py+$h}] shield]
        lappend S [list locali [expr {$rcx-$h}] [expr {$rw0-$li1}] [expr {$rcx+$h}] [expr {$rw1+$li1}]]
        # SN li: li.5 met in x (0.08 left of the SN contact, 0.08 right of the poly contact) so that the li
        # stays clear of the WWL poly below it (an overlap there adds WWL->SN release feedthrough)
        lappend S [list locali [expr {$wcx-$h-$li1}] $sn0 [expr {$pc1+$li1}] $pcy1 sn]
        # mcon + metal1: WBL / RBL landings, RWL line along the row
        lappend S [list mcon [expr {$wcx-$h}] -$h [expr {$wcx+$h}] $h]
        lappend S [list mcon [expr {$rcx-$h}] [expr {$py-$h}] [expr {$rcx+$h}] [expr {$py+$h}]]
        lappend S [list mcon [expr {$rcx-$h}] $rw0 [expr {$rcx+$h}] $rw1]
        lappend S [list metal1 [expr {$wcx-$vx}] -$vy [expr {$wcx+$vx}] $vy]
        lappend S [list metal1 [expr {$rcx-$vx}] [expr {$py-$vy}] [expr {$rcx+$vx}] [expr {$py+$vy}]]
        lappend S [list metal1 0 [expr {$rw0-$m1e}] $px [expr {$rw1+$m1e}]]
        lappend S [list via1 [expr {$wcx-$v}] -$v [expr {$wcx+$v}] $v wblvia]
        lappend S [list via1 [expr {$rcx-$v}] [expr {$py-$v}] [expr {$rcx+$v}] [expr {$py+$v}] rblvia]
        lappend S [list metal2 [expr {$wcx-$m2h}] 0 [expr {$wcx+$m2h}] $py]
        lappend S [list metal2 [expr {$rcx-$m2h}] 0 [expr {$rcx+$m2h}] $py]
        return $S
    }

    # Schematic device pair of one cell; nets: dict with keys WWL WBL RWL RBL SN VDD VSS.
    proc devices {p suffix nets} {
        dict with nets {}
        return [list \
            [list MW$suffix sky130_fd_pr/pfet_01v8_hvt.sym \
                [dict create W [um [dict get $p ww]] L [um [dict get $p lw]] nf 1 mult 1 model pfet_01v8_hvt spiceprefix X] \
                [dict create D $SN G $WWL S $WBL B $VDD]] \
            [list MR$suffix sky130_fd_pr/nfet_01v8_lvt.sym \
                [dict create W [um [dict get $p wr]] L [um [dict get $p lr]] nf 1 mult 1 model nfet_01v8_lvt spiceprefix X] \
                [dict create D $RBL G $SN S $RWL B $VSS]] ]
    }

    # Random legal cell parameters, used by gcarray::fuzz_params (a bare cell is a tile, not signed off alone).
    proc random_params {} {
        set pick {apply {{l} {lindex $l [expr {int(rand()*[llength $l])}]}}}
        return [dict create ww [{*}$pick {0.42 0.5 0.64}] lw [{*}$pick {0.25 0.3 0.6 1.0}] \
            wr [{*}$pick {0.42 0.5 0.84}] lr [{*}$pick {0.15 0.18 0.25}]]
    }

    # The bare cell (pitch box, shared half-contacts, ports). It is a tile: a lone copy has no taps and
    # fails LU.2 by itself; sign-off is on arrays (gcarray, from 1x1 with its tap frame upwards).
    proc generate {name user outroot} {
        set p [check $user]
        set f [frame $p]
        cell_begin $name
        foreach s [shapes $p] { paint {*}[lrange $s 0 4] }
        dict with f {}
        port WWL poly 0 $wg0 100 $wg1
        port WBL metal2 [expr {$wcx-130}] 0 [expr {$wcx+130}] 100
        port RWL metal1 0 [expr {$rw0-30}] 100 [expr {$rw1+30}]
        port RBL metal2 [expr {$rcx-130}] 0 [expr {$rcx+130}] 100
        port VDD nwell [expr {$xw0}] [expr {$py-100}] [expr {$xw1}] $py
        netlabel SN locali [expr {$wcx-85}] $sn0 [expr {$wcx+85}] $sn1
        # VSS (substrate) has no shape in a bare tile: the array's tap frame provides it
        set sch [dict create pins {WWL in WBL inout RWL inout RBL inout VDD inout VSS inout} \
            devices [devices $p "" {WWL WWL WBL WBL RWL RWL RBL RBL SN SN VDD VDD VSS VSS}]]
        set meta [dict create family gc2t params $user pitch_um [list [um $px] [um $py]] \
            area_um2 [format %.4f [expr {$px*$py/1.0e6}]]]
        return [cell_write $name $outroot $sch $meta]
    }
}
