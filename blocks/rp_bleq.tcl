# Bit-line equalizer (issue #9 items 2 and 8; rp_blocks.spice rp_bleq; docs/read_path_layout.md): two pfets,
# gate EQB (low = on, with the precharge), EA joins RBL and RBL_ref, EB joins RBL_rep and RBL_ref, so that the
# three lines start every read from one level. Each pfet is drawn as nf fingers of w/nf in one p row, the two
# devices in a palindrome (EA EB .. EB EA: both centroids on the row's centre) with a dummy at both ends, n+ tap
# strip in the nwell, closed p+ guard ring (its metal1 carries the VSS port).
#
# Parameters (dict, defaults in rp_bleq::defaults; um):
#   w    total W of each pfet (rp_blocks.spice BLEQW, default 2)     l  L (default 0.15)
#   nf   fingers per pfet (even, default 2: the palindrome needs an even count), finger W = w/nf >= 0.42
# Pins: RBL RBLREF RBLREP EQB VDD VSS (the rp_blocks.spice subcircuit + VSS for the guard ring).
namespace eval ::uct::rp_bleq {
    namespace path ::uct
    variable defaults [dict create w 2 l 0.15 nf 2]
    variable pins {RBL inout RBLREF inout RBLREP inout EQB in VDD inout VSS inout}

    proc check {user} {
        variable defaults
        set p [params rp_bleq $defaults $user]
        set nf [dict get $p nf]
        if {![string is integer -strict $nf] || $nf < 2 || $nf % 2 || $nf > 16} {
            error "rp_bleq: nf=$nf must be even in 2..16 (rule [rules::id pat_nf_even]: [rules::note pat_nf_even])"
        }
        set wt [rprows::size rp_bleq w [dict get $p w] pfet_01v8 w]
        set wf [expr {$wt / $nf}]
        if {$wf * $nf != $wt || $wf % [rules::get grid]} {
            error "rp_bleq: w=[dict get $p w] um / nf=$nf is off the [rules::cite grid] grid"
        }
        need_range rp_bleq "w/nf" $wf [rules::get mos_w_min] [rules::get rp_w_max] mos_w_min rp_w_max
        dict set p wf $wf
        dict set p l [rprows::size rp_bleq l [dict get $p l] pfet_01v8 l]
        return $p
    }
    proc columns {p} {
        set half {}
        for {set i 0} {$i < [dict get $p nf] / 2} {incr i} { lappend half [expr {$i % 2 ? "B" : "A"}] [expr {$i % 2 ? "A" : "B"}] }
        set row [concat $half [lreverse $half]]
        set cols {}; set k 0
        foreach s $row {
            set nets [expr {$s eq "A" ? {D RBLREF G EQB S RBL B VDD} : {D RBLREF G EQB S RBLREP B VDD}}]
            lappend cols [list - [list ME$s[incr k] pfet_01v8 [dict get $p wf] [dict get $p l] $nets]]
        }
        return $cols
    }
    proc generate {name user outroot} {
        variable pins
        set p [check $user]
        dict set p _outroot $outroot
        return [rprows::generate rp_bleq $name $p [columns $p] {RBL RBLREF RBLREP EQB} 1 $pins {} $user {pattern CC}]
    }
}
