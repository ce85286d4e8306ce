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
# Pins: RBLREP SAE ISO ISOB VDD VSS; N1 N2 NA labelled.
namespace eval ::uct::rp_sae {
    namespace path ::uct
    variable defaults [dict create i1pw 0.42 i1pl 0.15 i1nw 1 i2pw 1 i2nw 0.5 i3pw 4 i3nw 2 norpw 2 nornw 0.5 \
        i5pw 1 i5nw 0.5 crepw 4 crepl 3 l 0.15]
    variable pins {RBLREP in SAE out ISO out ISOB out VDD inout VSS inout}

    proc check {user} {
        variable defaults
        set p [params rp_sae $defaults $user]
        dict for {k v} $p {
            set model [expr {[string match *p* [string range $k 0 end-1]] && $k ne "crepw" && $k ne "crepl" ? "pfet_01v8" : "nfet_01v8"}]
            set kind [expr {[string index $k end] eq "w" ? "w" : "l"}]
            dict set p $k [rprows::size rp_sae $k $v $model $kind]
        }
        return $p
    }
    proc columns {p} {
        dict with p {}
        set N nfet_01v8; set P pfet_01v8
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
        variable pins
        set p [check $user]
        set cols [columns $p]
        dict set p _outroot $outroot
        return [rprows::generate rp_sae $name $p $cols {N1 RBLREP N2 SAE NA ISO ISOB} 0 $pins {N1 N2 NA} $user]
    }
}
