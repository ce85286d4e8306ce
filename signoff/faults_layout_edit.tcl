# Run in Magic: plant one layout-intent fault in a COPY of a generated (flat) cell, by Magic commands, and
# save it in place. Env: UCT_FE_DIR (copy's directory), UCT_FE_CELL (name), UCT_FE_KIND, UCT_FE_WORK.
# The target geometry (ring, dummy gate, finger vias) is located from the layout itself with the
# layoutcheck procs (flattened rects + extracted devices), never from generator parameters.
#   ring_removed   erase every tap and tap contact of the cell (the guard ring)
#   ring_gap       erase tap + tap contact in a 0.6 um slot across the ring's left side
#   dummy_array    erase the gate poly of the bottom-row dummy in the second column (array)
#   dummy_row_end  erase the gate poly of the first dummy of the bottom row (matched row)
#   cc_swap        swap the via1 landings of the first A-type and the first B-type finger that sit side by
#                  side in the bottom active row (each finger then lands on the other device's rails)
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib uct.tcl]
source [file join $here layoutcheck.tcl]
proc fe_box {r} { lassign $r a b c d; box values $a $b $c $d }
proc fe_overlap {r s} {
    lassign $r a b c d; lassign $s e f g h
    expr {$a < $g && $e < $c && $b < $h && $f < $d}
}
if {[catch {
    set dir $env(UCT_FE_DIR); set name $env(UCT_FE_CELL); set kind $env(UCT_FE_KIND)
    set A [lc_analyze $dir $name $env(UCT_FE_WORK)]
    set R [dict get $A R]; set devs [dict get $A devs]; set bb [dict get $A bb]
    load __fe_scratch -silent
    catch {cellname delete lcflat_$name}
    load [file join $dir $name] -silent
    # internal units from here on: box values are in internal units (snap internal)
    snap internal
    set done ""
    switch -- $kind {
        ring_removed {
            fe_box $bb
            erase psubdiffcont,nsubdiffcont
            erase psubdiff,nsubdiff
            set done "erased all tap in $bb (internal units)"
        }
        ring_gap {
            set tap [lc_layers $R {^(mv)?[pn]subdiff(cont)?$}]
            set x0 1e18; foreach r $tap { set x0 [expr {min($x0, [lindex $r 0])}] }
            set yc [expr {([lindex $bb 1] + [lindex $bb 3]) / 2}]
            set u [expr {round(100 * [dict get $A nm2u])}]
            set slot [list $x0 [expr {$yc - 3*$u}] [expr {$x0 + 5*$u}] [expr {$yc + 3*$u}]]
            fe_box $slot
            erase psubdiffcont,nsubdiffcont
            erase psubdiff,nsubdiff
            set done "slot $slot"
        }
        dummy_array - dummy_row_end {
            set rows [lc_rows $devs]
            set row [lindex $rows 0]
            set d [expr {$kind eq "dummy_array" ? [lindex $row 1] : [lindex $row 0]}]
            if {![dict get $d dummy]} { error "target device is not a dummy" }
            fe_box [dict get $d box]
            erase poly
            set done "erased gate poly [dict get $d box] (gate [dict get $d gate])"
        }
        cc_swap {
            set key {apply {{d} {return "[dict get $d gate]:[join [lsort [list [dict get $d src] [dict get $d drn]]] ,]"}}}
            set pick {}
            foreach row [lc_rows $devs] {
                set prev {}
                foreach d $row {
                    if {$prev ne {} && ![dict get $d dummy] && ![dict get $prev dummy] && [{*}$key $d] ne [{*}$key $prev]} {
                        set pick [list $prev $d]; break
                    }
                    set prev $d
                }
                if {$pick ne {}} break
            }
            if {$pick eq {}} { error "no adjacent A/B fingers" }
            # metal1 straps (metal1 + via1 + mcon tiles, connected) touching each finger's neighbourhood
            set m1 [lc_layers $R {^(metal1|via1|viali)$}]
            set regs [lc_regions $m1]
            set v1 [lc_layers $R {^via1$}]
            set u [expr {[dict get $A nm2u]}]
            set vias {}
            foreach d $pick {
                lassign [dict get $d box] a b c e
                set nb [list [expr {$a - round(300*$u)}] [expr {$b - round(450*$u)}] [expr {$c + round(300*$u)}] $e]
                set vs {}
                foreach rg $regs {
                    set hit 0; foreach r $rg { if {[fe_overlap $r $nb]} { set hit 1; break } }
                    if {!$hit} continue
                    foreach v $v1 { foreach r $rg { if {[fe_overlap $v $r] || $v eq $r} { lappend vs $v; break } } }
                }
                lappend vias [lsort -unique $vs]
            }
            lassign $pick d1 d2
            set dx [expr {round([dict get $d2 cx] - [dict get $d1 cx])}]
            foreach vs $vias { foreach v $vs { fe_box $v; erase via1; paint metal1; paint metal2 } }
            foreach v [lindex $vias 0] { lassign $v a b c e; box values [expr {$a+$dx}] $b [expr {$c+$dx}] $e; paint via1 }
            foreach v [lindex $vias 1] { lassign $v a b c e; box values [expr {$a-$dx}] $b [expr {$c-$dx}] $e; paint via1 }
            set done "swapped [llength [lindex $vias 0]]+[llength [lindex $vias 1]] via1 landings of [{*}$key $d1] and [{*}$key $d2] (dx [format %.3f [expr {$dx*[dict get $A um]}]] um)"
        }
        default { error "unknown fault kind $kind" }
    }
    select top cell
    save [file join $dir $name.mag]
    puts "FAULT_EDIT: $done"
} err]} { puts stderr "faults_layout_edit: $err"; exit 1 }
quit -noprompt
