# Sense-enable path of the replica (issue #9 items 3 and 8; rp_blocks.spice rp_sae; docs/read_path_layout.md):
# the replica line's load CREP (an nfet gate, S = D = B = VSS), three inverters RBLREP -> N1 -> N2 -> SAE, and
# the isolation timing ISO = NOR(N1, SAE), ISOB = NOT ISO. Drawn by the read-path row engine
# (blocks/rp_rows.tcl): n row and p row (each inverter / NOR input pair one column), dummies at the row ends,
# tap strips, closed p+ guard ring.
#
# Parameters (dict, defaults in rp_sae::defaults = rp_blocks.spice sizes; um):
#   i1pw i1pl i1nw   first inverter (I1PW I1PL I1NW; its nfet L = l)   i2pw i2nw   second inverter
#   i3pw i3nw        third inverter (drives the latch's CLK)            norpw nornw NOR2 (both pfets / nfets)
#   i5pw i5nw        ISOB inverter                                      crepw crepl replica load CREP (CREPW CREPL)
#   l                L of every other device (default 0.15)
#   pc_reset 0|1     0 (default): the circuit of rp_blocks.spice at 46370a7 (above). 1: the read-circuit branch's
#                    5725492 version: N1 = NOR(RBLREP, PC) (XP1 in series with XP1B i1rpw, XN1B i1rnw, gates PC),
#                    ISO = NOT N1 (i2pw i2nw), SAE = NOT ISO (i3pw i3nw), ISOB = NOT ISO (i5pw i5nw), no NOR2
#                    (norpw nornw unused), pin PC
# Pins: RBLREP SAE ISO ISOB VDD VSS (pc_reset 1: RBLREP PC SAE ISO ISOB VDD VSS); N1 N2 NA (N1A) labelled.
namespace eval ::uct::rp_sae {
    namespace path ::uct
    variable defaults [dict create pc_reset 0 i1pw 0.42 i1pl 0.15 i1nw 1 i1rpw 2 i1rnw 0.42 i2pw 1 i2nw 0.5 i3pw 4 i3nw 2 \
        norpw 2 nornw 0.5 i5pw 1 i5nw 0.5 crepw 4 crepl 3 l 0.15]
    proc pins {p} {
        if {[dict get $p pc_reset]} { return {RBLREP in PC in SAE out ISO out ISOB out VDD inout VSS inout} }
        return {RBLREP in SAE out ISO out ISOB out VDD inout VSS inout}
    }

    proc check {user} {
        variable defaults
        set p [params rp_sae $defaults $user]
        set pc [need_bool rp_sae pc_reset [dict get $p pc_reset]]
        dict unset p pc_reset
        dict for {k v} $p {
            set model [expr {[string match *p* [string range $k 0 end-1]] && $k ne "crepw" && $k ne "crepl" ? "pfet_01v8" : "nfet_01v8"}]
            set kind [expr {[string index $k end] eq "w" ? "w" : "l"}]
            dict set p $k [rprows::size rp_sae $k $v $model $kind]
        }
        dict set p pc_reset $pc
        return $p
    }
    proc columns {p} {
        dict with p {}
        set N nfet_01v8; set P pfet_01v8
        if {$pc_reset} {
            # read-circuit 5725492: N1 = NOR(RBLREP, PC) (the precharge resets the path), ISO = NOT N1,
            # SAE = NOT ISO, ISOB = NOT ISO; the NOR's PC devices beside the first stage, every N1 gate next to it
            return [list \
                [list [list XCR $N $crepw $crepl {D VSS G RBLREP S VSS B VSS}] -] \
                [list [list XN1 $N $i1nw $l {D N1 G RBLREP S VSS B VSS}] [list XP1 $P $i1pw $i1pl {D N1 G RBLREP S N1A B VDD}]] \
                [list [list XN1B $N $i1rnw $l {D N1 G PC S VSS B VSS}] [list XP1B $P $i1rpw $l {D N1A G PC S VDD B VDD}]] \
                [list [list XN2 $N $i2nw $l {D ISO G N1 S VSS B VSS}] [list XP2 $P $i2pw $l {D ISO G N1 S VDD B VDD}]] \
                [list [list XN3 $N $i3nw $l {D SAE G ISO S VSS B VSS}] [list XP3 $P $i3pw $l {D SAE G ISO S VDD B VDD}]] \
                [list [list XN5 $N $i5nw $l {D ISOB G ISO S VSS B VSS}] [list XP5 $P $i5pw $l {D ISOB G ISO S VDD B VDD}]]]
        }
        # column order: the load, then every gate on N1 next to the first inverter (N1 is driven by the weakest
        # device of the path, I1's pfet: its wiring is kept short), then the SAE driver and the NOR's SAE input
        return [list \
            [list [list XCR $N $crepw $crepl {D VSS G RBLREP S VSS B VSS}] -] \
            [list [list XN1 $N $i1nw $l {D N1 G RBLREP S VSS B VSS}] [list XP1 $P $i1pw $i1pl {D N1 G RBLREP S VDD B VDD}]] \
            [list [list XNA $N $nornw $l {D ISO G N1 S VSS B VSS}] [list XPA $P $norpw $l {D NA G N1 S VDD B VDD}]] \
            [list [list XN2 $N $i2nw $l {D N2 G N1 S VSS B VSS}] [list XP2 $P $i2pw $l {D N2 G N1 S VDD B VDD}]] \
            [list [list XN3 $N $i3nw $l {D SAE G N2 S VSS B VSS}] [list XP3 $P $i3pw $l {D SAE G N2 S VDD B VDD}]] \
            [list [list XNB $N $nornw $l {D ISO G SAE S VSS B VSS}] [list XPB $P $norpw $l {D ISO G SAE S NA B VDD}]] \
            [list [list XN5 $N $i5nw $l {D ISOB G ISO S VSS B VSS}] [list XP5 $P $i5pw $l {D ISOB G ISO S VDD B VDD}]]]
    }
    proc generate {name user outroot} {
        set p [check $user]
        set cols [columns $p]
        dict set p _outroot $outroot
        return [rprows::generate rp_sae $name $p $cols {N1 RBLREP N2 SAE NA ISO ISOB PC N1A} 0 [pins $p] {N1 N2 NA N1A} $user]
    }
}
