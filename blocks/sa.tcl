# Latch sense amplifier (StrongARM, NMOS input) for the gain-cell read path: RBL against RBL_ref, clocked by
# the sense enable. Every device of the block is one matched, common-centroid structure inside one p+ guard
# ring (docs/sa.md).
#
# Circuit (letter = device group in the layout pattern):
#   A  input    D=XP   G=INP  S=TAIL  (input model, in_w/in_l, in_nf fingers)   B  input  D=XM G=INN S=TAIL
#   T  tail     D=TAIL G=CLK  S=VSS   nfet_01v8 tail_w/tail_l
#   C  latch N  D=OUTM G=OUTP S=XP    nfet_01v8 ln_w/ln_l                       E  latch N D=OUTP G=OUTM S=XM
#   F  latch P  D=OUTM G=OUTP S=VDD   pfet_01v8 lp_w/lp_l                       G  latch P D=OUTP G=OUTM S=VDD
#   H  reset    D=OUTM G=CLK  S=VDD   pfet_01v8 rst_w/rst_l                     I  reset   D=OUTP G=CLK  S=VDD
#   J  reset    D=XP   G=CLK  S=VDD   pfet_01v8 rst_w/rst_l                     K  reset   D=XM   G=CLK  S=VDD
#   L  inv N    D=QP   G=OUTM S=VSS   nfet_01v8 invn_w/inv_l                    M  inv N   D=QM   G=OUTP S=VSS
#   N  inv P    D=QP   G=OUTM S=VDD   pfet_01v8 invp_w/inv_l                    O  inv P   D=QM   G=OUTP S=VDD
#   D  dummy    D=G=S=body (VSS for n rows, VDD for p rows), the unit of its row-end neighbour
# CLK low: OUTP/OUTM/XP/XM reset to VDD, QP = QM = 0. CLK high: INP > INN + Vos -> OUTM falls -> QP = 1.
#
# Parameters (dict, defaults in sa::defaults; W/L in um, per finger):
#   in_model nfet_01v8_lvt | nfet_01v8     in_w in_l in_nf    input pair (A, B), in_nf fingers each
#   ln_w ln_l ln_nf     latch NMOS (C, E)       tail_w tail_l tail_nf   tail (T)
#   lp_w lp_l lp_nf     latch PMOS (F, G)       rst_w rst_l rst_nf      each of the four reset PMOS (H I J K)
#   invn_w invp_w inv_l inv_nf                  output inverters (L M N O)
#   Every finger count is a multiple of 4 (rule sa.nf4: two mirrored rows, each a palindrome) and <= 32.
#
# Layout: rows of unit fingers (each finger its own diffusion island S | gate | D, gate contacted on a pad
# below, the finger and strap geometry of lib/pair.tcl's matched-array engine), top half from the top:
#   P row (F G H I J K N O), LN row (C E T L M), IN row (A B: uct::pattern::common_centroid, ABBA..)
# and the bottom half the same rows mirrored in y (drawn upside down) with every pair's letters swapped, so
# A/B, C/E, F/G ... are cross-coupled (ABBA over BAAB) and every group's centroid is the block centre.
# Every row is a palindrome with a dummy at both ends. Each row has metal2 rails: its source/drain nets on
# the diffusion side, its gate nets on the gate side; one metal1 column per net runs the full height on
# both sides, with one via1 per rail of its net. p-tap strips between the n rows (li to the ring), n-tap
# strips in the nwell beyond each P row (li to the VDD columns), one closed p+ guard ring
# (uct::guardring::ring) around the block, tied to VSS through the strips. Ports (metal1, left columns):
# CLK INP INN QP QM OUTP OUTM VDD VSS; TAIL XP XM are labelled.
namespace eval ::uct::sa {
    namespace path ::uct
    variable defaults [dict create in_model nfet_01v8_lvt in_w 4.0 in_l 0.5 in_nf 8 \
        ln_w 4.0 ln_l 0.3 ln_nf 4 tail_w 4.0 tail_l 0.15 tail_nf 4 lp_w 2.0 lp_l 0.3 lp_nf 4 \
        rst_w 1.0 rst_l 0.15 rst_nf 4 invn_w 1.0 invp_w 1.5 inv_l 0.15 inv_nf 4]
    variable swap {A B B A C E E C L M M L F G G F H I I H J K K J N O O N T T D D}
    variable pins {CLK in INP in INN in QP out QM out OUTP out OUTM out VDD inout VSS inout}
    # column order (inner to outer) and rail order: pairs adjacent, so the mirrored half swaps neighbours
    variable colorder {VSS VDD CLK TAIL XP XM OUTM OUTP QP QM INP INN}

    proc check {user} {
        variable defaults
        set p [params sa $defaults $user]
        need_oneof sa in_model [dict get $p in_model] {nfet_01v8 nfet_01v8_lvt}
        foreach w {in_w ln_w tail_w lp_w rst_w invn_w invp_w} {
            set v [nm sa $w [dict get $p $w]]
            need_range sa $w $v [rules::get mos_w_min] [rules::get sa_w_max] mos_w_min sa_w_max
            dict set p $w $v
        }
        foreach l {in_l ln_l tail_l lp_l rst_l inv_l} {
            set v [nm sa $l [dict get $p $l]]
            need_range sa $l $v [rules::get poly_w] [rules::get sa_l_max] poly_w sa_l_max
            if {$v % [rules::get sa_l10]} {
                error "sa: $l=[um $v] um is not a multiple of 0.01 um (rule [rules::id sa_l10]: [rules::note sa_l10])"
            }
            dict set p $l $v
        }
        foreach k {in_nf ln_nf tail_nf lp_nf rst_nf inv_nf} {
            set v [dict get $p $k]
            if {![string is integer -strict $v]} { error "sa: $k='$v' must be an integer" }
            if {$v < 4 || $v > [rules::get pair_nf_max] || $v % 4} {
                error "sa: $k=$v must be a multiple of 4 in 4..[rules::get pair_nf_max] (rule [rules::id sa_nf4]: [rules::note sa_nf4])"
            }
        }
        return $p
    }

    # letter -> {model w l D G S}
    proc devices {p} {
        set im [dict get $p in_model]
        set d [dict create]
        foreach {s model wk lk D G S} [list \
            A $im in_w in_l XP INP TAIL      B $im in_w in_l XM INN TAIL \
            T nfet_01v8 tail_w tail_l TAIL CLK VSS \
            C nfet_01v8 ln_w ln_l OUTM OUTP XP   E nfet_01v8 ln_w ln_l OUTP OUTM XM \
            L nfet_01v8 invn_w inv_l QP OUTM VSS M nfet_01v8 invn_w inv_l QM OUTP VSS \
            F pfet_01v8 lp_w lp_l OUTM OUTP VDD  G pfet_01v8 lp_w lp_l OUTP OUTM VDD \
            H pfet_01v8 rst_w rst_l OUTM CLK VDD I pfet_01v8 rst_w rst_l OUTP CLK VDD \
            J pfet_01v8 rst_w rst_l XP CLK VDD   K pfet_01v8 rst_w rst_l XM CLK VDD \
            N pfet_01v8 invp_w inv_l QP OUTM VDD O pfet_01v8 invp_w inv_l QM OUTP VDD] {
            dict set d $s [dict create model $model w [dict get $p $wk] l [dict get $p $lk] D $D G $G S $S]
        }
        return $d
    }

    # Half row (outside in) holding k of each letter of the pairs, alternating within a pair.
    proc half {pairs} {
        set out {}
        foreach {a b k} $pairs {
            for {set i 0} {$i < $k} {incr i} { lappend out [expr {$i % 2 ? $b : $a}] [expr {$i % 2 ? $a : $b}] }
        }
        return $out
    }
    proc mirror_row {h} { return [concat D $h [lreverse $h] D] }
    proc swap_row {row} { variable swap; return [lmap s $row {dict get $swap $s}] }

    # The pattern: top-half rows from the top (P, LN, IN); the bottom half follows in build_rows.
    proc top_rows {p} {
        set q {apply {{n} {expr {$n / 4}}}}
        # P row: inverters outermost, then X resets, OUT resets, latch P at the centre
        set prow [mirror_row [half [list N O [{*}$q [dict get $p inv_nf]] J K [{*}$q [dict get $p rst_nf]] \
                                         H I [{*}$q [dict get $p rst_nf]] F G [{*}$q [dict get $p lp_nf]]]]]
        # LN row: inverters, tail, latch N at the centre (tail letters are unpaired: T T per step)
        set h [half [list M L [{*}$q [dict get $p inv_nf]]]]
        for {set i 0} {$i < [{*}$q [dict get $p tail_nf]]} {incr i} { lappend h T }
        set h [concat $h [half [list E C [{*}$q [dict get $p ln_nf]]]]]
        set lnrow [mirror_row $h]
        # IN row: the library's common-centroid pattern of the pair (first row; the mirror row is its swap)
        set cc [pattern::common_centroid [list A [dict get $p in_nf] B [dict get $p in_nf]] 2 0]
        set inrow [concat D [lindex $cc 0] D]
        return [list [list p $prow] [list n $lnrow] [list n $inrow]]
    }

    # Rows top to bottom: {kind row flip}; the bottom half mirrors the top half with the letters swapped.
    proc all_rows {p} {
        set top [top_rows $p]
        set rows {}
        foreach r $top { lappend rows [list {*}$r 0] }
        foreach r [lreverse $top] { lassign $r k row; lappend rows [list $k [swap_row $row] 1] }
        return $rows
    }

    # The full pattern (first row = top row as drawn), for the intent metadata
    proc pattern_of {p} {
        set out {}
        foreach r [all_rows $p] { lappend out [lindex $r 1] }
        return $out
    }

    # ---- geometry (nm) ----
    variable RW 260
    variable RP 400

    # Nets of a slot: {D G S} (dummies: all on the row's body net)
    proc slot_nets {devs kind s} {
        if {$s eq "D"} { set b [expr {$kind eq "p" ? "VDD" : "VSS"}]; return [list $b $b $b] }
        return [list [dict get $devs $s D] [dict get $devs $s G] [dict get $devs $s S]]
    }
    # Unit {model w l} of each slot of a row; a dummy takes its row-end neighbour's unit
    proc slot_units {devs kind row} {
        set out {}
        set n [llength $row]
        for {set i 0} {$i < $n} {incr i} {
            set s [lindex $row $i]
            if {$s eq "D"} { set s [lindex $row [expr {$i == 0 ? 1 : $n - 2}]] }
            set d [dict get $devs $s]
            lappend out [list [dict get $d model] [dict get $d w] [dict get $d l]]
        }
        return $out
    }
    proc order_nets {nets {order {}}} {
        variable colorder
        if {$order eq ""} { set order $colorder }
        set o {}
        foreach n $order { if {$n in $nets} { lappend o $n } }
        return $o
    }
    # rail order from the islands outwards: the fast differential nets nearest (shortest straps)
    variable railorder {OUTM VDD VSS CLK OUTP XP TAIL XM INP INN QP QM}

    # Plan: rows with their rails and origins, columns, extents. Pure Tcl.
    proc plan {p} {
        variable RW; variable RP; variable swap; variable colorder
        set devs [devices $p]
        set K [mos::k]; dict with K {}
        set rows [all_rows $p]
        set nr [llength $rows]
        set gap [rules::get m1_s]
        # per row: units, pitch, rails (nets in canonical order of the top-half row; the mirrored row uses the
        # swapped names at the same positions), local extents: gate side ylo (< 0), diffusion side yhi
        set R {}
        set i 0
        foreach r $rows {
            lassign $r kind row flip
            set units [slot_units $devs $kind $row]
            set iwmax 0; set wmax 0
            foreach u $units {
                lassign $u m w l
                set iwmax [expr {max($iwmax, 2*$sd + $l)}]
                set wmax [expr {max($wmax, $w)}]
            }
            set P [expr {$iwmax + [rules::get diff_s]}]
            if {$P % 10} { incr P 5 }
            # rail nets from the unswapped row (mirror rows: same row before the swap)
            set base [expr {$flip ? [swap_row $row] : $row}]
            set tn {}; set bn {}
            foreach s $base {
                lassign [slot_nets $devs $kind $s] D G S
                lappend tn $D $S; lappend bn $G
            }
            variable railorder
            set tn [order_nets [lsort -unique $tn] $railorder]; set bn [order_nets [lsort -unique $bn] $railorder]
            if {$flip} {
                set sw {XP XM XM XP OUTP OUTM OUTM OUTP QP QM QM QP INP INN INN INP}
                set tn [lmap n $tn {expr {[dict exists $sw $n] ? [dict get $sw $n] : $n}}]
                set bn [lmap n $bn {expr {[dict exists $sw $n] ? [dict get $sw $n] : $n}}]
            }
            set nt [llength $tn]; set nb [llength $bn]
            set ylo [expr {-525 - ($nb-1)*$RP - $RW - 30}]
            set yhi [expr {$wmax + 200 + ($nt-1)*$RP + $RW + 30}]
            lappend R [dict create kind $kind row $row flip $flip units $units P $P wmax $wmax \
                top $tn bot $bn ylo $ylo yhi $yhi]
            incr i
        }
        # stack: the mirror axis y = 0 between the two middle rows (gate sides facing it)
        set h [expr {$nr / 2}]
        set y [expr {$gap / 2}]
        set org [lrepeat $nr 0]
        for {set k [expr {$h - 1}]} {$k >= 0} {incr k -1} {
            set r [lindex $R $k]
            # unflipped row: band [Yo+ylo, Yo+yhi], placed with its bottom at y
            set Yo [expr {$y - [dict get $r ylo]}]
            lset org $k $Yo
            lset org [expr {$nr - 1 - $k}] [expr {-$Yo}]
            set y [expr {$Yo + [dict get $r yhi] + $gap}]
        }
        set i 0
        foreach r $R { dict set r Yo [lindex $org $i]; lset R $i $r; incr i }
        # x: rows centred on x = 0
        set half 0
        foreach r $R { set half [expr {max($half, [llength [dict get $r row]] * [dict get $r P] / 2)}] }
        set nets {}
        foreach r $R { lappend nets {*}[dict get $r top] {*}[dict get $r bot] }
        set nets [order_nets [lsort -unique $nets]]
        # Columns: the common nets (VSS VDD CLK TAIL) on both sides; of each differential pair one net on the
        # left (XP OUTM QP INP) and its partner on the right at the same place. With the bottom half drawn
        # rotated by 180 degrees, the whole block is point-symmetric with P and M swapped: every parasitic
        # of a net equals its partner's. A rail of a one-sided net runs from its column to the far edge of
        # the devices only.
        set cols {}
        set j 0
        set xdev [expr {$half + 100}]
        set span [dict create]
        foreach {l r} {VSS VSS VDD VDD CLK CLK TAIL TAIL XP XM OUTM OUTP QP QM INP INN} {
            if {$l ni $nets && $r ni $nets} continue
            set x1 [expr {-$half - 300 - $j*$RP}]
            lappend cols [list $l [expr {$x1 - $RW}] $x1 L]
            set x0 [expr {$half + 300 + $j*$RP}]
            lappend cols [list $r $x0 [expr {$x0 + $RW}] R]
            incr j
        }
        set xl [expr {-$half - 300 - ($j-1)*$RP - $RW - 30}]
        set xr [expr {-$xl}]
        foreach n $nets {
            set sides [lmap c $cols {expr {[lindex $c 0] eq $n ? [lindex $c 3] : [continue]}}]
            if {[llength $sides] == 2} { dict set span $n [list $xl $xr] } \
            elseif {$sides eq "L"} { dict set span $n [list $xl $xdev] } \
            else { dict set span $n [list [expr {-$xdev}] $xr] }
        }
        return [dict create rows $R cols $cols nets $nets xl $xl xr $xr half $half devs $devs gap $gap span $span]
    }

    # ---- painting with the current row's y transform ----
    variable Yo 0
    variable flip 0
    proc gy {y} { variable Yo; variable flip; return [expr {$flip ? $Yo - $y : $Yo + $y}] }
    proc gx {x} { variable flip; return [expr {$flip ? -$x : $x}] }
    proc rp {layer x0 y0 x1 y1} {
        set a [gy $y0]; set b [gy $y1]; set c [gx $x0]; set d [gx $x1]
        paint $layer [expr {min($c,$d)}] [expr {min($a,$b)}] [expr {max($c,$d)}] [expr {max($a,$b)}]
    }
    proc rvia1 {xc yc} {
        set h [expr {[rules::get via_w] / 2 + [rules::get m1_enc_via]}]
        rp via1 [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]
    }

    # One row (local y: islands from 0 up to w, gate pads below, S/D rails above, gate rails below)
    proc draw_row {r pl} {
        variable RW; variable RP; variable Yo; variable flip
        set Yo [dict get $r Yo]; set flip [dict get $r flip]
        set devs [dict get $pl devs]
        set K [mos::k]; dict with K {}
        set m1e1 [rules::get m1_enc_mcon1]
        set v1e1 [rules::get m1_enc_via1]
        set lie1 [rules::get li_enc_licon1]
        set de [rules::get diff_enc_licon]
        set pe1 [rules::get poly_enc_licon1]
        set gky1 -240; set gky0 [expr {$gky1 - $c}]
        set wmax [dict get $r wmax]
        set top [dict create]; set bot [dict create]
        set i 0
        foreach n [dict get $r top] { dict set top $n [expr {$wmax + 200 + $i*$RP + $RW/2}]; incr i }
        set i 0
        foreach n [dict get $r bot] { dict set bot $n [expr {-525 - $i*$RP - $RW/2}]; incr i }
        set ytop [expr {[tcl::mathfunc::max {*}[dict values $top]] + $v1e1 + 75}]
        set ybot [expr {[tcl::mathfunc::min {*}[dict values $bot]] - $v1e1 - 75}]
        set row [dict get $r row]; set n [llength $row]; set P [dict get $r P]
        set xs [expr {-$n * $P / 2}]
        set k 0
        set fingers {}
        foreach s $row u [dict get $r units] {
            lassign $u model w l
            lassign [slot_nets $devs [dict get $r kind] $s] dn gn sn
            set t [mos::types $model]
            set xc [expr {$xs + $k*$P + $P/2}]
            set iw [expr {2*$sd + $l}]
            set x0 [expr {$xc - $iw/2}]
            set gxa [expr {$x0 + $sd}]
            rp [dict get $t diff] $x0 0 [expr {$x0 + $iw}] $w
            set kx0 [expr {$sd + 5*int(floor(($l - $c) / 10.0))}]
            set kx1 [expr {$kx0 + $c}]
            rp poly [expr {min($gxa, $x0+$kx0-50)}] [expr {$gky0-$pe1}] [expr {max($gxa+$l, $x0+$kx1+50)}] [expr {$gky1+$pe1}]
            rp poly $gxa $gky1 [expr {$gxa+$l}] [expr {$w+[rules::get poly_endcap]}]
            rp [dict get $t fet] $gxa 0 [expr {$gxa+$l}] $w
            set a [expr {$x0+$kx0}]; set b [expr {$x0+$kx1}]
            rp polycont $a $gky0 $b $gky1
            rp locali [expr {$a-$lie1}] $gky0 [expr {$b+$lie1}] $gky1
            rp mcon $a $gky0 $b $gky1
            # straps end just past their own rail (the rotated half gives every net its partner's strap lengths)
            rp metal1 [expr {$a-45}] [expr {[dict get $bot $gn] - $v1e1 - 75}] [expr {$b+45}] [expr {$gky1+$m1e1}]
            rvia1 [expr {($a+$b)/2}] [dict get $bot $gn]
            foreach {cx net} [list [expr {$x0+$g}] $sn [expr {$x0+$sd+$l+$g}] $dn] {
                set cx1 [expr {$cx + $c}]
                rp [dict get $t dc] $cx $de $cx1 [expr {$w-$de}]
                rp locali $cx [expr {$de-$lie1}] $cx1 [expr {$w-$de+$lie1}]
                rp mcon $cx $de $cx1 [expr {$w-$de}]
                rp metal1 [expr {$cx-45}] [expr {$de-$m1e1}] [expr {$cx1+45}] [expr {[dict get $top $net] + $v1e1 + 75}]
                rvia1 [expr {($cx+$cx1)/2}] [dict get $top $net]
            }
            lappend fingers [list $s [gx $xc] [gy [expr {$w/2.0}]] $w $l]
            incr k
        }
        # rails (global x: from the net's column(s) across the devices), one via1 at each column of the net
        set rails {}
        foreach {side d} [list top $top bot $bot] {
            dict for {net yc} $d {
                set yg [gy $yc]
                lassign [dict get $pl span $net] xa xb
                paint metal2 $xa [expr {$yg-$RW/2}] $xb [expr {$yg+$RW/2}]
                foreach col [dict get $pl cols] {
                    lassign $col cn cx0 cx1
                    if {$cn eq $net} { pair::via1_at [expr {($cx0+$cx1)/2}] $yg }
                }
                lappend rails [list $net $yg]
            }
        }
        return [dict create fingers $fingers rails $rails band [list [gy [dict get $r ylo]] [gy [dict get $r yhi]]]]
    }

    proc draw {p} {
        set pl [plan $p]
        set gap [dict get $pl gap]
        set xl [dict get $pl xl]; set xr [dict get $pl xr]
        set th [rules::get tap_w_min]
        set drawn {}
        foreach r [dict get $pl rows] { lappend drawn [draw_row $r $pl] }
        # metal1 columns: each over the rails of its net (VDD also over the n-tap strips)
        set yr [dict create]
        set e1 [expr {130 + [rules::get m1_enc_via1] - [rules::get m1_enc_via]}]
        foreach d $drawn { foreach rl [dict get $d rails] { lassign $rl n y
            if {![dict exists $yr $n]} { dict set yr $n [list $y $y] }
            lassign [dict get $yr $n] a b
            dict set yr $n [list [expr {min($a, $y)}] [expr {max($b, $y)}]] } }
        dict for {n ab} $yr { lassign $ab a b; dict set yr $n [list [expr {int($a) - $e1}] [expr {int($b) + $e1}]] }
        # n-tap strip of each p row on its outer (diffusion) side; the VDD columns reach over them
        set nstrips {}
        foreach r [dict get $pl rows] d $drawn {
            if {[dict get $r kind] ne "p"} continue
            lassign [lsort -integer [dict get $d band]] b0 b1
            if {[dict get $r Yo] > 0} { set y0 [expr {$b1 + $gap/2 - $th/2}] } else { set y0 [expr {$b0 - $gap/2 - $th/2}] }
            lappend nstrips [list $y0 $b0 $b1 [expr {[dict get $r Yo] > 0}]]
            lassign [dict get $yr VDD] a b
            dict set yr VDD [list [expr {min($a, $y0 - 10)}] [expr {max($b, $y0 + $th + 10)}]]
        }
        set colbox [dict create]
        foreach col [dict get $pl cols] {
            lassign $col n x0 x1 side
            lassign [dict get $yr $n] ymin ymax
            paint metal1 $x0 $ymin $x1 $ymax
            if {$side eq "L" || ![dict exists $colbox $n]} { dict set colbox $n [list $x0 $ymin $x1 $ymax] }
        }
        set xcol [dict create]
        foreach col [dict get $pl cols] { lassign $col n x0 x1; dict lappend xcol $n [expr {($x0+$x1)/2}] }
        set mc [rules::get mcon_w]
        set spans {apply {{xs mc} { lmap x $xs { list [expr {$x - $mc/2}] [expr {$x + $mc/2}] } }}}
        # tap strips: p-tap between neighbouring n rows (contacted to the VSS columns; li joined to the
        # ring below), n-tap beyond each p row (contacted to the VDD columns), nwell over p rows + strip
        set R [dict get $pl rows]
        set nr [llength $R]
        set ptaps {}
        set tn [mos::types nfet_01v8]; set tp [mos::types pfet_01v8]
        for {set k 0} {$k < $nr - 1} {incr k} {
            set a [lindex $R $k]; set b [lindex $R [expr {$k+1}]]
            if {[dict get $a kind] eq "n" && [dict get $b kind] eq "n"} {
                set yc [expr {[lindex [lsort -integer [dict get [lindex $drawn [expr {$k+1}]] band]] 1] + $gap/2}]
                pair::tap_strip $tn $xl $xr [expr {$yc - $th/2}] [{*}$spans [dict get $xcol VSS] $mc]
                lappend ptaps $yc
            }
        }
        set e [rules::get nwell_enc_pdiff]; set en [rules::get nwell_enc_ntap]
        foreach st $nstrips {
            lassign $st y0 b0 b1 up
            if {$up} { set nw [list [expr {$xl-$en}] $b0 [expr {$xr+$en}] [expr {$y0+$th+$en}]] } \
            else { set nw [list [expr {$xl-$en}] [expr {$y0-$en}] [expr {$xr+$en}] $b1] }
            pair::tap_strip $tp $xl $xr $y0 [{*}$spans [dict get $xcol VDD] $mc]
            paint nwell {*}$nw
        }
        # guard ring (no label: tied to VSS through the p-tap strips' li)
        set ring [guardring::ring [bbox] ptap ""]
        lassign [dict get $ring hole] hx0 hy0 hx1 hy1
        set e0 [rules::get tap_enc_licon0]; set ea [rules::get tap_enc_licon]; set lie1 [rules::get li_enc_licon1]
        foreach yc $ptaps {
            set ky0 [expr {$yc - $th/2 + $e0}]; set ky1 [expr {$ky0 + [rules::get licon_w]}]
            paint locali [expr {$hx0 - $e0}] $ky0 [expr {$xl + $ea - $lie1}] $ky1
            paint locali [expr {$xr - $ea + $lie1}] $ky0 [expr {$hx1 + $e0}] $ky1
        }
        set fingers {}
        foreach d $drawn { lappend fingers {*}[dict get $d fingers] }
        return [dict create plan $pl colbox $colbox ring $ring fingers $fingers]
    }

    # Schematic: one device per letter (mult = finger count), dummies one device per unit and body.
    proc schematic {p} {
        variable pins
        set devs [devices $p]
        set cnt [dict create]; set dum [dict create]
        foreach r [all_rows $p] {
            lassign $r kind row
            foreach s $row u [slot_units $devs $kind $row] {
                if {$s eq "D"} { dict incr dum [list $kind {*}$u] } else { dict incr cnt $s }
            }
        }
        set out {}
        foreach s [lsort [dict keys $cnt]] {
            set d [dict get $devs $s]
            set b [expr {[mos::is_p [dict get $d model]] ? "VDD" : "VSS"}]
            lappend out [list M$s sky130_fd_pr/[dict get $d model].sym \
                [dict create W [um [dict get $d w]] L [um [dict get $d l]] nf 1 mult [dict get $cnt $s] model [dict get $d model] spiceprefix X] \
                [dict create D [dict get $d D] G [dict get $d G] S [dict get $d S] B $b]]
        }
        set i 0
        foreach k [lsort [dict keys $dum]] {
            lassign $k kind model w l
            set b [expr {$kind eq "p" ? "VDD" : "VSS"}]
            lappend out [list MD[incr i] sky130_fd_pr/$model.sym \
                [dict create W [um $w] L [um $l] nf 1 mult [dict get $dum $k] model $model spiceprefix X] \
                [dict create D $b G $b S $b B $b]]
        }
        return [dict create pins $pins devices $out]
    }

    proc intent_of {p} {
        set devs [devices $p]
        set nets [dict create]
        dict for {s d} $devs { dict set nets $s [dict create D [dict get $d D] G [dict get $d G] S [dict get $d S]] }
        dict set nets D {D body G body S body}
        return [dict create pattern CC dummies row_ends ringed 1 rows [pattern_of $p] nets $nets \
            unit [dict create in [list w [um [dict get $p in_w]] l [um [dict get $p in_l]]]]]
    }

    proc generate {name user outroot} {
        variable pins
        set p [check $user]
        cell_begin $name
        set geo [draw $p]
        foreach {n d} $pins { port $n metal1 {*}[dict get $geo colbox $n] $d }
        foreach n {TAIL XP XM} { netlabel $n metal1 {*}[dict get $geo colbox $n] }
        set r [dict get $geo ring]
        set meta [dict create family sa params $user intent [intent_of $p] \
            ring [dict create tap [dict get $r tap] hole [dict get $r hole]] fingers [dict get $geo fingers]]
        return [cell_write $name $outroot [schematic $p] $meta]
    }

    # Each finger {letter x y} (um, channel centre, cell coordinates) from the same plan draw paints.
    proc finger_positions {params} {
        set p [check $params]
        set pl [plan $p]
        set out {}
        foreach r [dict get $pl rows] {
            set n [llength [dict get $r row]]; set P [dict get $r P]
            set k 0
            foreach s [dict get $r row] u [dict get $r units] {
                set w [lindex $u 1]
                set xc [expr {-$n * $P / 2 + $k*$P + $P/2}]
                set y [expr {[dict get $r flip] ? [dict get $r Yo] - $w/2.0 : [dict get $r Yo] + $w/2.0}]
                if {[dict get $r flip]} { set xc [expr {-$xc}] }
                lappend out [list $s [format %.4f [expr {$xc/1000.0}]] [format %.4f [expr {$y/1000.0}]]]
                incr k
            }
        }
        return $out
    }

    proc fuzz_params {} {
        set pick {apply {{l} {lindex $l [expr {int(rand()*[llength $l])}]}}}
        return [dict create in_model [{*}$pick {nfet_01v8 nfet_01v8_lvt}] in_w [{*}$pick {1 1.5 2}] \
            in_l [{*}$pick {0.15 0.3 0.5}] in_nf [{*}$pick {4 8}] ln_w [{*}$pick {1 2}] ln_l [{*}$pick {0.15 0.3}] \
            lp_w [{*}$pick {0.5 1}] rst_nf 4 inv_nf 4 tail_nf [{*}$pick {4 8}]]
    }
}
