# 1:N current mirror, placed and routed by the matched-array engine of lib/pair.tcl.
#
# Parameters (dict, defaults in mirror::defaults):
#   model  nfet_01v8 | nfet_01v8_lvt | pfet_01v8 | pfet_01v8_hvt
#   w      width of one finger, um (>= 0.42)        l  gate length, um (>= 0.15)
#   nf     fingers of the input (diode) device A, 1..32; the output device B has n x nf fingers
#   n      mirror ratio N, 1..8 (n x nf <= 64)
#   style  id (one symmetric interleaved row per row, dummy at both row ends; odd nf allowed)
#          | cc (even nf; rows top half spread, bottom half the point reflection: both centroids at the
#          array centre; dummies on all sides)
#   rows   auto (id 1, cc 2) or a count dividing nf and n x nf (cc: even)
#   ring   1 = closed guard ring;  tap  1 = tap strips above/below (ignored when ring=1)
# Ports: IN (diode side: drain and gate of A, gate of B), OUT (drain of B), S (source rail), B (body).
# Letters: A = input device, B = output device, D = dummy (D=G=S=S).
namespace eval ::uct::mirror {
    namespace path ::uct
    variable defaults [dict create model nfet_01v8 w 1.0 l 0.5 nf 2 n 1 style id rows auto ring 0 tap 1]

    proc check {user} {
        variable defaults
        set p [params mirror $defaults $user]
        set p [pair::check_common mirror $p]
        need_oneof mirror style [dict get $p style] {id cc}
        set nf [dict get $p nf]
        need_int mirror nf $nf 1 [rules::get pair_nf_max] " (rule [rules::id pair_nf_max])"
        need_int mirror n [dict get $p n] 1 [rules::get mirror_n_max] " (rule [rules::id mirror_n_max])"
        set nb [expr {$nf * [dict get $p n]}]
        if {$nb > [rules::get mirror_fingers_max]} {
            error "mirror: n x nf = $nb output fingers above [rules::get mirror_fingers_max] (rule [rules::id mirror_fingers_max])"
        }
        if {[dict get $p style] eq "cc" && $nf % 2} {
            error "mirror: nf=$nf is odd for style cc (rule [rules::id pat_nf_even]: [rules::note pat_nf_even])"
        }
        dict set p rows [pair::check_rows mirror [dict get $p style] [dict get $p rows] [list $nf $nb]]
        return $p
    }

    proc pattern_of {p} {
        set cnt [list A [dict get $p nf] B [expr {[dict get $p nf] * [dict get $p n]}]]
        switch -- [dict get $p style] {
            id { return [pattern::interdigitated $cnt [dict get $p rows] 1] }
            cc { return [pattern::common_centroid $cnt [dict get $p rows] 1] }
        }
    }
    proc nets_of {p} { return {A {D IN G IN} B {D OUT G IN}} }
    proc port_order {p} { return {IN inout OUT inout S inout} }

    proc schematic {p} { return [pair::schematic_of $p [pattern_of $p] [nets_of $p] [port_order $p]] }
    proc draw {p} { return [pair::draw_array $p [pattern_of $p] [nets_of $p]] }

    proc generate {name user outroot} {
        set p [check $user]
        return [pair::build mirror $name $user $outroot $p [pattern_of $p] [nets_of $p] [port_order $p]]
    }

    proc finger_positions {params} {
        set p [check $params]
        return [pair::finger_positions_of $p [pattern_of $p] [nets_of $p]]
    }

    proc fuzz_params {} {
        set model [lindex $::uct::mos::models [expr {int(rand()*4)}]]
        set style [lindex {id cc} [expr {int(rand()*2)}]]
        set n [lindex {1 2 3 4 8} [expr {int(rand()*5)}]]
        set nf [expr {$style eq "cc" ? 2 : 1 + int(rand()*2)}]
        set w [format %.2f [expr {0.42 + 0.01*int(rand()*200)}]]
        set l [format %.2f [expr {0.15 + 0.05*int(rand()*20)}]]
        return [dict create model $model w $w l $l nf $nf n $n style $style ring [expr {rand() < 0.5}] tap 1]
    }
}
