# Sense-enable path of the replica (issue #9 items 3 and 8; rp_blocks.spice rp_sae; docs/read_path_layout.md):
# the replica line's load CREP (an nfet gate, S = D = B = VSS), N1 = NOR(RBLREP, PC) (the precharge resets the
# whole path), SAE = NOT NOT N1 (NX = NOT N1, then the latch clock), and the isolation control ISO = NOR(N1, PC),
# ISOB = NOT ISO: the sense amplifier's input gates are open only while PC is low and the sense has not started,
# so they close with SAE's rise and stay closed through the precharge and the latch reset, which would otherwise
# kick the bit lines through them (session 8, docs/read_path.md); they reopen when PC falls. Drawn by the
# read-path row engine (blocks/rp_rows.tcl): n row and p row (each inverter / NOR input pair one column), dummies
# at the row ends, tap strips, closed p+ guard ring.
#
# Parameters (dict; defaults in rp_sae::defaults = signoff/cellsets/read_path.tsv row rp_sae, which is also what
# benches/read_path/rp_deck.tcl puts into rp_blocks.spice: one parameter set; um):
#   i1pw i1pl i1nw   NOR2 RBLREP input: pfet W / L, nfet W (I1PW I1PL I1NW; nfet L = l)
#   i1rpw i1rnw      NOR2 PC input: series pfet W (I1RPW), parallel nfet W (I1RNW)
#   i2pw i2nw        ISO = NOR(N1, PC), N1 input: series pfet W (I2PW), parallel nfet W (I2NW)
#   i2rpw i2rnw      ISO NOR, PC input: series pfet W (I2RPW, on VDD), parallel nfet W (I2RNW)
#   i4pw i4nw        NX inverter (I4PW I4NW)      i3pw i3nw  SAE inverter (I3PW I3NW, the latch's CLK)
#   i5pw i5nw        ISOB inverter (I5PW I5NW)    crepw crepl replica load CREP (CREPW CREPL)
#   l                L of every other device (default 0.15)
# Pins: RBLREP PC SAE ISO ISOB VDD VSS; N1 N1A NX ISOA labelled.
namespace eval ::uct::rp_sae {
    namespace path ::uct
    variable defaults [dict create i1pw 0.42 i1pl 0.15 i1nw 1 i1rpw 2 i1rnw 0.42 i2pw 2 i2nw 1 i2rpw 4 i2rnw 0.42 \
        i4pw 2 i4nw 1 i3pw 4 i3nw 2 i5pw 2 i5nw 1 crepw 4 crepl 3 l 0.15]
    variable pins {RBLREP in PC in SAE out ISO out ISOB out VDD inout VSS inout}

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
        # N1 = NOR(RBLREP, PC), NX = NOT N1, SAE = NOT NX, ISO = NOR(N1, PC), ISOB = NOT ISO; the NOR's PC devices
        # beside the first stage, every N1 gate next to it (N1 is driven by the weakest device of the path: short
        # wiring). ISO must rise within ~0.1 ns of PC's fall (the word line follows 0.1 ns later), hence the wide
        # series pfets of the ISO NOR.
        return [list \
            [list [list XCR $N $crepw $crepl {D VSS G RBLREP S VSS B VSS}] -] \
            [list [list XN1 $N $i1nw $l {D N1 G RBLREP S VSS B VSS}] [list XP1 $P $i1pw $i1pl {D N1 G RBLREP S N1A B VDD}]] \
            [list [list XN1B $N $i1rnw $l {D N1 G PC S VSS B VSS}] [list XP1B $P $i1rpw $l {D N1A G PC S VDD B VDD}]] \
            [list [list XN4 $N $i4nw $l {D NX G N1 S VSS B VSS}] [list XP4 $P $i4pw $l {D NX G N1 S VDD B VDD}]] \
            [list [list XN2 $N $i2nw $l {D ISO G N1 S VSS B VSS}] [list XP2 $P $i2pw $l {D ISO G N1 S ISOA B VDD}]] \
            [list [list XN2B $N $i2rnw $l {D ISO G PC S VSS B VSS}] [list XP2B $P $i2rpw $l {D ISOA G PC S VDD B VDD}]] \
            [list [list XN3 $N $i3nw $l {D SAE G NX S VSS B VSS}] [list XP3 $P $i3pw $l {D SAE G NX S VDD B VDD}]] \
            [list [list XN5 $N $i5nw $l {D ISOB G ISO S VSS B VSS}] [list XP5 $P $i5pw $l {D ISOB G ISO S VDD B VDD}]]]
    }
    proc generate {name user outroot} {
        set p [check $user]
        set cols [columns $p]
        dict set p _outroot $outroot
        variable pins
        return [rprows::generate rp_sae $name $p $cols {N1 RBLREP NX SAE ISO ISOB PC N1A ISOA} 0 $pins {N1 N1A NX ISOA} $user]
    }
}
