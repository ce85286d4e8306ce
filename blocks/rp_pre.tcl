# Read bit-line PMOS precharge (issue #9 items 1 and 8; benches/read_path/rp_blocks.spice rp_pre;
# docs/read_path.md "Session 6"). One pfet_01v8 between VDD and RBL, gate PCB (low = precharge): RBL
# charges to VDD, above the level at which unselected fresh '1' cells clamp a line being read (an NMOS
# precharge stops at VDD - Vtn(body), below it at 1.62 V). Drawn by the read-path row engine
# (blocks/rp_rows.tcl): one p row with a dummy at both ends, n+ tap strip in the nwell, closed p+ guard ring
# (its metal1 carries the VSS port).
#
# Parameters (dict, defaults in rp_pre::defaults; um):
#   w   precharge W (rp_blocks.spice PREW, default 4)      l   its L (default 0.15)
# Pins: RBL PCB VDD VSS (as the rp_pre subcircuit).
namespace eval ::uct::rp_pre {
    namespace path ::uct
    variable defaults [dict create w 4 l 0.15]
    variable pins {RBL inout PCB in VDD inout VSS inout}

    proc check {user} {
        variable defaults
        set p [params rp_pre $defaults $user]
        dict set p w [rprows::size rp_pre w [dict get $p w] pfet_01v8 w]
        dict set p l [rprows::size rp_pre l [dict get $p l] pfet_01v8 l]
        return $p
    }
    proc columns {p} {
        return [list [list - [list M1 pfet_01v8 [dict get $p w] [dict get $p l] {D RBL G PCB S VDD B VDD}]]]
    }
    proc generate {name user outroot} {
        variable pins
        set p [check $user]
        dict set p _outroot $outroot
        return [rprows::generate rp_pre $name $p [columns $p] {RBL PCB} 0 $pins {} $user]
    }
}
