# Placement patterns for matched device groups, kept separate from the devices they place.
#
# A pattern is a list of rows; a row is a list of single upper-case device letters, read left to right.
# The FIRST row is the TOP row as drawn. Letter D is reserved for dummies; any other letter (A, B, ...)
# names a matched device. Example (common centroid, dummies on all sides):
#     {{D D D D D D} {D A B B A D} {D B A A B D} {D D D D D D}}
# Positions are in slot units: slot (col, row) has x = col, y = -row (rows run downwards); a generator
# maps slots to nm with its own pitches (see centroids' px/py arguments).
#
# Procs: plain, interdigitated, common_centroid (build standard patterns from letter counts),
# validate (check a pattern, return it), counts, centroids, dummy_style (none|row_ends|all_sides),
# style_of (plain|ID|CC, for intent metadata).
namespace eval ::uct::pattern {

    # Check a pattern; returns it unchanged or errors with the reason.
    proc validate {pat} {
        if {![llength $pat]} { error "pattern: empty pattern (need at least one row)" }
        set n -1
        set r 0
        foreach row $pat {
            if {![llength $row]} { error "pattern: row $r is empty" }
            if {$n >= 0 && [llength $row] != $n} {
                error "pattern: row $r has [llength $row] slots, row 0 has $n (rows must be equal length)"
            }
            set n [llength $row]
            foreach s $row {
                if {![regexp {^[A-Z]$} $s]} { error "pattern: row $r slot '$s' is not a single upper-case letter" }
            }
            incr r
        }
        set c [counts $pat]
        if {[llength [dict keys [dict remove $c D]]] == 0} { error "pattern: no device letters (only dummies)" }
        return $pat
    }

    # dict letter -> number of slots
    proc counts {pat} {
        set c [dict create]
        foreach row $pat { foreach s $row { dict incr c $s } }
        return $c
    }

    # dict letter -> {x y}: mean slot position (x = column, y = -row), or scaled by pitches px, py.
    proc centroids {pat {px 1.0} {py 1.0}} {
        set sx [dict create]; set sy [dict create]; set n [dict create]
        set r 0
        foreach row $pat {
            set c 0
            foreach s $row {
                if {![dict exists $sx $s]} { dict set sx $s 0.0; dict set sy $s 0.0 }
                dict set sx $s [expr {[dict get $sx $s] + $c * $px}]
                dict set sy $s [expr {[dict get $sy $s] - $r * $py}]
                dict incr n $s
                incr c
            }
            incr r
        }
        set out [dict create]
        dict for {s k} $n {
            dict set out $s [list [expr {[dict get $sx $s] / $k}] [expr {[dict get $sy $s] / $k}]]
        }
        return $out
    }

    # Dummy placement of a pattern: all_sides (first/last row all dummies and every row starts and
    # ends with D), row_ends (every row starts and ends with D), else none.
    proc dummy_style {pat} {
        set ends 1
        foreach row $pat { if {[lindex $row 0] ne "D" || [lindex $row end] ne "D"} { set ends 0 } }
        if {!$ends} { return none }
        if {[llength $pat] >= 3} {
            set top [lsort -unique [lindex $pat 0]]; set bot [lsort -unique [lindex $pat end]]
            if {$top eq "D" && $bot eq "D"} { return all_sides }
        }
        return row_ends
    }

    # Add one dummy at both ends of every row; with rows=1 also a full dummy row on top and bottom.
    proc add_dummies {rows {tb 0}} {
        set out {}
        foreach row $rows { lappend out [list D {*}$row D] }
        if {$tb} {
            set n [llength [lindex $out 0]]
            set d [lrepeat $n D]
            set out [list $d {*}$out $d]
        }
        return $out
    }

    # Side by side: all A then all B (etc., letters in dict order), one row, optional end dummies.
    proc plain {cnt {dummies 0}} {
        set row {}
        dict for {s k} $cnt { lappend row {*}[lrepeat $k $s] }
        set pat [list $row]
        if {$dummies} { set pat [add_dummies $pat] }
        return [validate $pat]
    }

    # Positions (0..n-1) for k items spread evenly and mirror-symmetrically over n slots.
    proc spread {k n} {
        set pos {}
        set h [expr {$k / 2}]
        for {set i 0} {$i < $h} {incr i} {
            lappend pos [expr {int(floor(($i + 0.5) * $n / double($k)))}]
        }
        set right {}
        foreach q [lreverse $pos] { lappend right [expr {$n - 1 - $q}] }
        if {$k % 2} { lappend pos [expr {($n - 1) / 2}] }
        return [lsort -integer [concat $pos $right]]
    }

    # One row holding a of A and b of B: equal counts alternate ABAB...; otherwise the minority letter
    # is spread evenly and symmetrically among the majority letter.
    proc id_row {a b {A A} {B B}} {
        set n [expr {$a + $b}]
        if {$a == $b} {
            set row {}
            for {set i 0} {$i < $a} {incr i} { lappend row $A $B }
            return $row
        }
        if {$a > $b} { return [id_row $b $a $B $A] }
        set row [lrepeat $n $B]
        foreach q [spread $a $n] { lset row $q $A }
        return $row
    }

    # Interdigitated: rows identical rows of the ID sequence of two letters, dummies at both row ends.
    # cnt = {A na B nb}; each count must divide by rows.
    proc interdigitated {cnt {rows 1} {dummies 1}} {
        lassign [dict keys $cnt] A B
        set a [dict get $cnt $A]; set b [dict get $cnt $B]
        if {$rows < 1 || $a % $rows || $b % $rows} { error "pattern: interdigitated counts $a/$b do not divide into $rows rows" }
        set row [id_row [expr {$a / $rows}] [expr {$b / $rows}] $A $B]
        set pat [lrepeat $rows $row]
        if {$dummies} { set pat [add_dummies $pat] }
        return [validate $pat]
    }

    # Common centroid in rows (even, >= 2) with dummies on all sides (dummy rows top and bottom).
    # Equal counts: the classic ABBA / BAAB tiling, every second row the complement of the one above.
    # Unequal counts: the top half of the rows is filled with each letter spread evenly (left-biased),
    # the bottom half is the point reflection of the top half, so every letter's centroid is the array
    # centre. Each count must divide by rows.
    proc common_centroid {cnt {rows 2} {dummies 1}} {
        lassign [dict keys $cnt] A B
        set a [dict get $cnt $A]; set b [dict get $cnt $B]
        if {$rows < 2 || $rows % 2} { error "pattern: common centroid needs an even number of rows >= 2, got $rows" }
        if {$a % $rows || $b % $rows} { error "pattern: common centroid counts $a/$b do not divide into $rows rows" }
        set ra [expr {$a / $rows}]; set rb [expr {$b / $rows}]
        set pat {}
        if {$a == $b} {
            set unit [list $A $B $B $A]
            set row {}
            for {set i 0} {$i < 2*$ra} {incr i} { lappend row [lindex $unit [expr {$i % 4}]] }
            set comp [string map [list $A $B $B $A] $row]
            for {set r 0} {$r < $rows} {incr r} { lappend pat [expr {$r % 2 ? $comp : $row}] }
        } else {
            # minority letter positions, left-biased, shifted by one slot on every other row
            set n [expr {$ra + $rb}]
            if {$ra <= $rb} { set m $A; set M $B; set k $ra } else { set m $B; set M $A; set k $rb }
            set top {}
            for {set r 0} {$r < $rows / 2} {incr r} {
                set row [lrepeat $n $M]
                for {set i 0} {$i < $k} {incr i} {
                    set q [expr {(int(floor(($i + 0.25) * $n / double($k))) + $r) % $n}]
                    while {[lindex $row $q] eq $m} { set q [expr {($q + 1) % $n}] }
                    lset row $q $m
                }
                lappend top $row
            }
            set bot {}
            foreach row [lreverse $top] { lappend bot [lreverse $row] }
            set pat [concat $top $bot]
        }
        if {$dummies} { set pat [add_dummies $pat 1] }
        return [validate $pat]
    }

    # plain|ID|CC as used in intent metadata (from the generator's style name)
    proc style_of {style} { return [dict get {plain plain id ID cc CC} $style] }
}
