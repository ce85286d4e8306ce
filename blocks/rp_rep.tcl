# Replica column (issue #9 items 3 and 8; docs/read_path.md "replica column", docs/read_path_layout.md):
# `rows` real 2T gain cells of lib/gc2t.tcl in one column, built as a rows x 1 lib/gcarray.tcl array (dummy
# rows and columns of real cells, the array's tap frame), with every control line tied so that the column
# holds its levels by itself:
#   - the top active row (i = rows-1) is the replica cell: it holds a strong '1' (SN = VDD through its write
#     device, gate WWL at VSS, WBL segment at VDD) and its read word line is the pin RWLREP;
#   - its WBL partner (i = rows-2, the row sharing its WBL contact) holds the same '1'; its read word line is
#     tied to RBLREP, so its read device (D = S = RBLREP) loads the line like a cell and draws no current;
#   - every other row holds a '0': WWL at VSS, WBL at VSS (the write device passes the pfet's weak '0'), RWL at
#     VDD (read device off): the replica line discharges like a '1' line with no unselected cell pulling it up.
# The WBL column is cut below the partner row: the upper segment goes up over the top frame to its VDD rail, the
# lower one has a via1 onto the bottom VSS rail. All WWL pins are joined by a metal1 bar in the left margin that
# runs from the bottom to the top VSS rail; the RWL lines of the '0' rows join the bottom dummy row's VDD jumper
# (metal2 in the right margin, extended upwards); the partner's RWL reaches RBL0 through via2 + metal3 over the
# array. One closed p+ guard ring round everything, tied to the VSS rail.
#
# Parameters (dict, defaults in rp_rep::defaults):
#   rows          active rows (even, 2..; LU.2 limit of lib/gcarray.tcl)    cell_params  gc2t parameters
# Pins: RBLREP RWLREP VDD VSS; storage nodes labelled SN<i>_0.
namespace eval ::uct::rp_rep {
    namespace path ::uct
    variable defaults [dict create rows 16 cell_params {}]
    variable pins {RBLREP inout RWLREP in VDD inout VSS inout}

    proc check {user} {
        variable defaults
        set p [params rp_rep $defaults $user]
        set R [dict get $p rows]
        if {![string is integer -strict $R] || $R < 2 || $R % 2} {
            error "rp_rep: rows=$R must be even and >= 2 (rule [rules::id rp_rep_even]: [rules::note rp_rep_even])"
        }
        if {[catch {gcarray::check [dict create rows $R cols 1 cell_params [dict get $p cell_params]]} gp]} { error "rp_rep: $gp" }
        dict set p gp $gp
        return $p
    }

    # net of a schematic device terminal after the ties
    proc ren {R inst t n} {
        if {[regexp {^WWL\d+$} $n]} { return VSS }
        if {$n eq "RBL0"} { return RBLREP }
        if {[regexp {^RWL(\d+)$} $n -> i]} {
            if {$i == $R-1} { return RWLREP }
            if {$i == $R-2} { return RBLREP }
            return VDD
        }
        if {$n eq "WBL0"} {
            regexp {_(\d+)_\d+$} $inst -> r
            return [expr {$r >= $R-1 ? "VDD" : "VSS"}]
        }
        return $n
    }

    proc generate {name user outroot} {
        variable pins
        set p [check $user]
        set gp [dict get $p gp]; set R [dict get $p rows]
        set AF [rprows::array_frame $gp]
        set f [dict get $AF f]; set py [dict get $f py]; set px [dict get $f px]
        set v 130
        lassign [lindex [dict get $AF cx] 0] wx rx
        lassign [dict get $AF vss] s0 s1; set sc [expr {($s0+$s1)/2}]
        lassign [dict get $AF vdd] d0 d1; set dc [expr {($d0+$d1)/2}]
        set XL0 [dict get $AF XL0]; set XA1 [expr {3*$px}]; set jx [expr {$XA1 + 360}]
        set Ytop [expr {($R + 2) * $py}]
        set rwc [expr {([dict get $f rw0] + [dict get $f rw1]) / 2}]
        # RWL line centre of active row i (physical row i+1; odd physical rows mirrored)
        set rwy {apply {{i py rwc} { set r [expr {$i+1}]; expr {$r % 2 ? $r*$py + $py - $rwc : $r*$py + $rwc} }}}
        set X {}
        # lower WBL segment: via1 onto the bottom VSS rail
        lappend X [list via1 [expr {$wx-$v}] [expr {$sc-$v}] [expr {$wx+$v}] [expr {$sc+$v}]]
        # upper WBL segment: up over the top frame to its VDD rail (mirrored: Ytop - d1 .. Ytop - d0)
        set tdc [expr {$Ytop - $dc}]
        lappend X [list metal2 [expr {$wx-130}] [expr {$Ytop - 100}] [expr {$wx+130}] [expr {$tdc+160}]]
        lappend X [list via1 [expr {$wx-$v}] [expr {$tdc-$v}] [expr {$wx+$v}] [expr {$tdc+$v}]]
        # WWL bar: all WWL pins to both VSS rails
        lappend X [list metal1 $XL0 $s0 [expr {$XL0+300}] [expr {$Ytop - $s0}]]
        # '0' rows' RWL: the bottom dummy row's VDD jumper (metal2 at jx) extended up with a via1 per row
        set ytop0 [{*}$rwy [expr {$R-3}] $py $rwc]
        if {$R >= 3} {
            lappend X [list metal2 [expr {$jx-130}] $d0 [expr {$jx+130}] [expr {$ytop0+160}]]
            for {set i 0} {$i <= $R-3} {incr i} {
                set y [{*}$rwy $i $py $rwc]
                lappend X [list metal1 [expr {$jx-160}] [expr {$y-160}] [expr {$jx+160}] [expr {$y+160}]]
                lappend X [list via1 [expr {$jx-$v}] [expr {$y-$v}] [expr {$jx+$v}] [expr {$y+$v}]]
            }
        }
        # partner row's RWL -> RBL0: via1 + via2 at jx, metal3 to the RBL column, via2 on a metal2 pad there
        set yp [{*}$rwy [expr {$R-2}] $py $rwc]
        lappend X [list metal1 [expr {$jx-160}] [expr {$yp-160}] [expr {$jx+160}] [expr {$yp+160}]]
        lappend X [list via1 [expr {$jx-$v}] [expr {$yp-$v}] [expr {$jx+$v}] [expr {$yp+$v}]]
        foreach x [list $jx $rx] {
            lappend X [list metal2 [expr {$x-140}] [expr {$yp-185}] [expr {$x+140}] [expr {$yp+185}]]
            lappend X [list via2 [expr {$x-140}] [expr {$yp-140}] [expr {$x+140}] [expr {$yp+140}]]
        }
        lappend X [list metal3 [expr {$rx-200}] [expr {$yp-200}] [expr {$jx+200}] [expr {$yp+200}]]
        cell_begin $name
        set A [rprows::array_paint $gp 0 0 $X]
        # cut the WBL column at the RBL-shared edge below the partner row (physical rows R-2 | R-1)
        set yc [expr {($R-1) * $py}]
        uct::box [expr {$wx-135}] [expr {$yc-150}] [expr {$wx+135}] [expr {$yc+150}]
        magic::erase metal2
        set pb [dict create]
        foreach pt [dict get $A ports] {
            lassign $pt n lay x0 y0 x1 y1
            switch -- $n RBL0 { dict set pb RBLREP [list $lay $x0 $y0 $x1 $y1] } \
                RWL[expr {$R-1}] { dict set pb RWLREP [list $lay $x0 $y0 $x1 $y1] } \
                VDD - VSS { dict set pb $n [list $lay $x0 $y0 $x1 $y1] }
        }
        foreach lb [dict get $A labels] { netlabel {*}$lb }
        # ring, tied to the bottom VSS rail
        set ring [guardring::ring [bbox] ptap ""]
        lassign [dict get $ring hole] hx0
        paint metal1 [expr {$hx0 - 60}] $s0 [expr {$XL0 + 10}] $s1
        foreach {n d} $pins { port $n {*}[dict get $pb $n] $d }
        set devs {}
        foreach d [dict get [gcarray::schematic $gp] devices] {
            lassign $d inst sym props conns
            dict for {t n} $conns { dict set conns $t [ren $R $inst $t $n] }
            lappend devs [list $inst $sym $props $conns]
        }
        set meta [dict create family rp_rep params $user intent [dict create ringed 1] \
            ring [dict create tap [dict get $ring tap] hole [dict get $ring hole]] pitch_um [list [um $px] [um $py]]]
        return [cell_write $name $outroot [dict create pins $pins devices $devs] $meta]
    }
}
dict set ::uct::rules::R rp_rep_even {2 rp_rep.even "replica column: an even row count, so that the replica row and its WBL partner are the top row pair"}
