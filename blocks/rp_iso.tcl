# Sense-amplifier input isolation, input precharge and hold capacitors (issue #9 items 5 and 8;
# rp_blocks.spice rp_iso; docs/read_path_layout.md). Per input a transmission gate (nfet gate ISO, pfet gate
# ISOB) from the bit line (RBL -> INP, RBLREF -> INN), a PMOS precharge of the input to VDD (gate PCBI = NOT PC,
# from the block's own inverter: the inputs are restored while the gates are closed, rp_sae keeps them closed
# through the precharge, so the inputs must reach the lines' level, VDD, by themselves) and a kick-compensation
# capacitor (nfet gate on the input, S = D = SAE, B = VSS).
# Every device of the two matched sides is nf fingers of W/nf; the column list is a palindrome
# (QA QB NA NB PA PB CA CB | I | CB CA PB PA NB NA QB QA: the p fingers in their own columns, the PC inverter I alone
# on the centre line), so in the n row and in
# the p row the centroids of all matched groups fall on the block's centre line (layout check `pattern CCrow`),
# with channels centred on the row (centre=1). Read-path row engine (blocks/rp_rows.tcl): dummies at the row
# ends, tap strips, closed p+ guard ring.
#
# Parameters (dict, defaults in rp_iso::defaults = rp_blocks.spice sizes; um):
#   isow   W of each transmission-gate device (ISOW)       prew  input precharge pfet W (IPREW)
#   pcpw pcnw  the PC inverter's pfet / nfet W (IPCPW IPCNW; one finger each, on the centre line)
#   chw chl  hold capacitor W / L (CHW CHL)                 l     L of the gates and the precharge (0.15)
#   nf     fingers per device (even, default 2); every W / nf must be >= 0.42 and on the grid
#   iso_nmodel  model of the transmission gates' nfets: nfet_01v8_lvt (default, the circuit) | nfet_01v8
#   cap_net     the capacitors' source/drain net: SAE (default, the circuit: kick-compensation capacitor to SAE,
#               pin SAE after PC) | VSS (a hold capacitor; no SAE pin)
# Defaults = signoff/cellsets/read_path.tsv row rp_iso = what benches/read_path/rp_deck.tcl puts into rp_blocks.spice.
# Pins: RBL RBLREF INP INN ISO ISOB PC SAE VDD VSS.
namespace eval ::uct::rp_iso {
    namespace path ::uct
    variable defaults [dict create isow 8 prew 4 pcpw 2 pcnw 1 chw 0.84 chl 0.15 l 0.15 nf 2 iso_nmodel nfet_01v8_lvt cap_net SAE]
    proc pins {p} {
        if {[dict get $p cap_net] eq "SAE"} { return {RBL inout RBLREF inout INP inout INN inout ISO in ISOB in PC in SAE in VDD inout VSS inout} }
        return {RBL inout RBLREF inout INP inout INN inout ISO in ISOB in PC in VDD inout VSS inout}
    }

    proc check {user} {
        variable defaults
        set p [params rp_iso $defaults $user]
        need_oneof rp_iso iso_nmodel [dict get $p iso_nmodel] {nfet_01v8 nfet_01v8_lvt}
        need_oneof rp_iso cap_net [dict get $p cap_net] {VSS SAE}
        set nf [dict get $p nf]
        if {![string is integer -strict $nf] || $nf < 2 || $nf % 2 || $nf > 16} {
            error "rp_iso: nf=$nf must be even in 2..16 (rule [rules::id pat_nf_even]: [rules::note pat_nf_even])"
        }
        foreach k {isow prew chw} {
            set wt [rprows::size rp_iso $k [dict get $p $k] nfet_01v8 w]
            set wf [expr {$wt / $nf}]
            if {$wf * $nf != $wt || $wf % [rules::get grid]} {
                error "rp_iso: $k=[dict get $p $k] um / nf=$nf is off the [rules::cite grid] grid"
            }
            need_range rp_iso "$k/nf" $wf [rules::get mos_w_min] [rules::get rp_w_max] mos_w_min rp_w_max
            dict set p $k $wf
        }
        dict set p pcpw [rprows::size rp_iso pcpw [dict get $p pcpw] pfet_01v8 w]
        dict set p pcnw [rprows::size rp_iso pcnw [dict get $p pcnw] nfet_01v8 w]
        foreach k {chl l} { dict set p $k [rprows::size rp_iso $k [dict get $p $k] nfet_01v8 l] }
        return $p
    }
    proc unit {p g k} {
        dict with p {}
        set N nfet_01v8
        switch -- $g {
            QA { return [list - [list XQA$k pfet_01v8 $prew $l {D INP G PCBI S VDD B VDD}]] }
            QB { return [list - [list XQB$k pfet_01v8 $prew $l {D INN G PCBI S VDD B VDD}]] }
            I  { return [list [list XIN $N $pcnw $l {D PCBI G PC S VSS B VSS}] [list XIP pfet_01v8 $pcpw $l {D PCBI G PC S VDD B VDD}]] }
            NA { return [list [list XNA$k $iso_nmodel $isow $l {D INP G ISO S RBL B VSS}] -] }
            NB { return [list [list XNB$k $iso_nmodel $isow $l {D INN G ISO S RBLREF B VSS}] -] }
            PA { return [list - [list XPA$k pfet_01v8 $isow $l {D INP G ISOB S RBL B VDD}]] }
            PB { return [list - [list XPB$k pfet_01v8 $isow $l {D INN G ISOB S RBLREF B VDD}]] }
            CA { return [list [list XCA$k $N $chw $chl [list D $cap_net G INP S $cap_net B VSS]] -] }
            CB { return [list [list XCB$k $N $chw $chl [list D $cap_net G INN S $cap_net B VSS]] -] }
        }
    }
    proc order {p} {
        set half {}
        for {set i 0} {$i < [dict get $p nf] / 2} {incr i} {
            # alternate which side leads in each repeat, so that A and B interleave along the row
            foreach g {Q N P C} { lappend half {*}[expr {$i % 2 ? [list ${g}B ${g}A] : [list ${g}A ${g}B]}] }
        }
        return [concat $half I [lreverse $half]]
    }
    proc columns {p} {
        set cols {}; set k 0
        foreach g [order $p] { lappend cols [unit $p $g [expr {$g eq "I" ? "" : [incr k]}]] }
        return $cols
    }
    proc generate {name user outroot} {
        set p [check $user]
        dict set p _outroot $outroot
        return [rprows::generate rp_iso $name $p [columns $p] {RBL INP ISO INN RBLREF ISOB PC PCBI SAE VDD} 1 [pins $p] {PCBI} $user {pattern CCrow}]
    }
}
