# Reference generator (issue #9 items 2 and 8; rp_blocks.spice rp_ref; docs/read_path_layout.md): neq
# equalizing units on the equalized node E (each a pull-up pfet, gate EQB, and a pull-down nfet, gate EQ; the
# ratio sets E, the units in parallel average their mismatch) and a reference gain cell written from E: the
# real 2T cell of lib/gc2t.tcl (write pfet_01v8_hvt, gate WREF, from E = its WBL onto SNREF; read
# nfet_01v8_lvt, gate SNREF, between RBLREF and RWLREF) with its write L and read L as parameters, placed as a
# 1 x 1 lib/gcarray.tcl array (the cell with its dummy ring of real cells and the array's tap frame).
# Layout: the equalizing units in the read-path row engine (blocks/rp_rows.tcl: n row of pull-downs, p row of
# pull-ups, dummies at the row ends, tap strips), the array to the right with its VSS rail on the engine's VSS
# strip; E runs from its track down a metal2 vertical to a metal2 bus under everything and up the array's WBL0
# column; VDD joins the array's VDD rail through a metal2 vertical. One closed p+ guard ring round all.
#
# Parameters (dict, defaults in rp_ref::defaults = rp_blocks.spice sizes; um):
#   neq              equalizing units (1..16, default 4)
#   eqpw eqpl        pull-up pfet_01v8 W / L (EQPW EQPL)     eqnw eqnl  pull-down nfet_01v8 W / L (EQNW EQNL)
#   ref_ww ref_lw    reference cell write device W / L (0.42 / 0.25)
#   ref_wr ref_lr    reference cell read device W / L (RDL; 0.42 / 0.45; L in 0.01 um steps, lib.gc_grid)
# Defaults = signoff/cellsets/read_path.tsv row rp_ref = what benches/read_path/rp_deck.tcl puts into rp_blocks.spice.
# Pins: RBLREF RWLREF EQ EQB WREF SNREF VDD VSS (as the rp_ref subcircuit); E labelled.
namespace eval ::uct::rp_ref {
    namespace path ::uct
    variable defaults [dict create neq 4 eqpw 2 eqpl 0.5 eqnw 0.42 eqnl 2 ref_ww 0.42 ref_lw 0.25 ref_wr 0.42 ref_lr 0.45]
    variable pins {RBLREF inout RWLREF inout EQ in EQB in WREF in SNREF inout VDD inout VSS inout}

    proc check {user} {
        variable defaults
        set p [params rp_ref $defaults $user]
        need_int rp_ref neq [dict get $p neq] 1 16 " (library limit)"
        foreach {k m kind} {eqpw pfet_01v8 w eqpl pfet_01v8 l eqnw nfet_01v8 w eqnl nfet_01v8 l} {
            dict set p $k [rprows::size rp_ref $k [dict get $p $k] $m $kind]
        }
        set cp [dict create ww [dict get $p ref_ww] lw [dict get $p ref_lw] wr [dict get $p ref_wr] lr [dict get $p ref_lr]]
        if {[catch {gcarray::check [dict create rows 1 cols 1 cell_params $cp]} gp]} { error "rp_ref: reference cell: $gp" }
        dict set p gp $gp
        return $p
    }
    proc columns {p} {
        dict with p {}
        set cols {}
        for {set i 1} {$i <= $neq} {incr i} {
            lappend cols [list [list XMN$i nfet_01v8 $eqnw $eqnl {D E G EQ S VSS B VSS}] \
                               [list XMP$i pfet_01v8 $eqpw $eqpl {D E G EQB S VDD B VDD}]]
        }
        return $cols
    }
    variable ren {WWL0 WREF RWL0 RWLREF WBL0 E RBL0 RBLREF SN0_0 SNREF}

    proc generate {name user outroot} {
        variable pins; variable ren
        set p [check $user]
        set gp [dict get $p gp]
        cell_begin $name
        set AF [rprows::array_frame $gp]
        # engine first (dry run for its extent), then the real draw with E extended to the connection x
        set cols [columns $p]
        set geo [rprows::draw $cols {E EQ EQB} 0]
        set xend [dict get $geo xend]; set Yp [dict get $geo Yp]
        set xc [expr {$xend + 600}]; set xv [expr {$xc + 500}]
        cell_begin $name
        set geo [rprows::draw $cols {E EQ EQB} 0 [dict create E $xc]]
        array set TY [dict get $geo TY]
        # array: its VSS rail centred on the engine's VSS strip (y -880..-620)
        lassign [dict get $AF vss] v0 v1
        set ay [expr {-750 - ($v0 + $v1)/2}]
        set ax [expr {$xv + 1400 - [dict get $AF XL0]}]
        set A [rprows::array_paint $gp $ax $ay]
        lassign [lindex [dict get $AF cx] 0] wx rx
        set wx [expr {$wx + $ax}]
        set nwb [expr {[dict get $AF nwb] + $ay}]
        set yb [expr {$nwb - 330}]
        # E: track -> via1 -> metal2 down to the bus -> bus -> up the WBL0 column to the array's bottom edge
        wwl_ls::via1 $xc $TY(E)
        wwl_ls::tp metal2 [expr {$xc-130}] [expr {$yb-130}] [expr {$xc+130}] [expr {$TY(E)+160}]
        wwl_ls::tp metal2 [expr {$xc-130}] [expr {$yb-130}] [expr {$wx+130}] [expr {$yb+130}]
        wwl_ls::tp metal2 [expr {$wx-130}] [expr {$yb-130}] [expr {$wx+130}] [expr {$nwb+300}]
        # VSS: engine strip -> array VSS rail (metal1)
        set xl [expr {$ax + [dict get $AF XL0]}]
        wwl_ls::tp metal1 $xend -880 [expr {$xl + 10}] -620
        # VDD: p strip -> metal1 -> via1 -> metal2 down -> via1 -> metal1 -> array VDD rail
        lassign [dict get $AF vdd] d0 d1
        set d0 [expr {$d0 + $ay}]; set d1 [expr {$d1 + $ay}]; set dc [expr {($d0 + $d1)/2}]
        wwl_ls::tp metal1 $xend [expr {$Yp-880}] [expr {$xv+160}] [expr {$Yp-620}]
        wwl_ls::via1 $xv [expr {$Yp-750}]
        wwl_ls::tp metal2 [expr {$xv-130}] [expr {$dc-160}] [expr {$xv+130}] [expr {$Yp-750+160}]
        wwl_ls::via1 $xv $dc
        wwl_ls::tp metal1 [expr {$xv-160}] $d0 [expr {$xl + 10}] $d1
        # ports of the array part
        set pb [dict create]
        foreach pt [dict get $A ports] {
            lassign $pt n lay x0 y0 x1 y1
            if {[dict exists $ren $n] && [dict get $ren $n] in {WREF RWLREF RBLREF}} { dict set pb [dict get $ren $n] [list $lay $x0 $y0 $x1 $y1] }
        }
        foreach lb [dict get $A labels] {
            lassign $lb n lay x0 y0 x1 y1
            if {$n eq "SN0_0"} { dict set pb SNREF [list $lay $x0 $y0 $x1 $y1] }
        }
        set ring [rprows::finish $geo $pins {E} $pb]
        set devs [concat [rprows::sch_devices $cols] [rprows::array_devices $gp $ren]]
        set meta [dict create family rp_ref params $user \
            intent [dict create ringed 1] \
            ring [dict create tap [dict get $ring tap] hole [dict get $ring hole]] fingers [dict get $geo fingers] \
            array_origin [list $ax $ay] ref_frame [dict get $AF f]]
        return [cell_write $name $outroot [dict create pins $pins devices $devs] $meta]
    }
}
