# Read bit-line NMOS precharge (issue #9 items 1 and 8; benches/read_path/rp_blocks.spice rp_pre;
# docs/read_path_layout.md). One nfet_01v8 between VDD and RBL, gate PC (high = precharge): RBL charges to
# about VDD - Vtn(body). Drawn by the read-path row engine (blocks/rp_rows.tcl): one n row with a dummy at
# both ends, p+ tap strip, closed p+ guard ring.
#
# Parameters (dict, defaults in rp_pre::defaults; um):
#   w   precharge W (rp_blocks.spice PREW, default 4)      l   its L (default 0.15)
# Pins: RBL PC VDD VSS (as the rp_pre subcircuit).
namespace eval ::uct::rp_pre {
    namespace path ::uct
    variable defaults [dict create w 4 l 0.15]
    variable pins {RBL inout PC in VDD inout VSS inout}

    proc check {user} {
        variable defaults
        set p [params rp_pre $defaults $user]
        dict set p w [rprows::size rp_pre w [dict get $p w] nfet_01v8 w]
        dict set p l [rprows::size rp_pre l [dict get $p l] nfet_01v8 l]
        return $p
    }
    proc columns {p} {
        return [list [list [list M1 nfet_01v8 [dict get $p w] [dict get $p l] {D VDD G PC S RBL B VSS}] -]]
    }
    proc generate {name user outroot} {
        variable pins
        set p [check $user]
        dict set p _outroot $outroot
        return [rprows::generate rp_pre $name $p [columns $p] {RBL PC VDD} 0 $pins {} $user]
    }
}
