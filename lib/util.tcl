# Shared helpers for ucharge-tiles generators: parameter dicts, grid arithmetic, painting in nm,
# ports, and the atomic write of one cell (.mag + .sym + .sch + .meta) into build/cells/NAME/.
namespace eval ::uct {
    variable here [file dirname [file normalize [info script]]]

    # Merge user parameters over documented defaults; an unknown key is an error.
    proc params {what defaults user} {
        if {[llength $user] % 2} { error "$what: parameters must be a Tcl dict (key value ...), got '$user'" }
        dict for {k v} $user {
            if {![dict exists $defaults $k]} {
                error "$what: unknown parameter '$k' (known: [join [dict keys $defaults] {, }])"
            }
        }
        return [dict merge $defaults $user]
    }

    # Micron string -> integer nm, refusing values off the 5 nm manufacturing grid.
    proc nm {what key value} {
        if {![string is double -strict $value]} { error "$what: $key='$value' is not a number (um)" }
        set v [expr {$value * 1000.0}]
        set r [expr {round($v)}]
        set g [rules::get grid]
        if {abs($v - $r) > 1e-6 || $r % $g} {
            error "$what: $key=$value um is off the [expr {$g}] nm manufacturing grid (rule [rules::id grid])"
        }
        return $r
    }
    proc need_int {what key value lo hi {rule ""}} {
        if {![string is integer -strict $value]} { error "$what: $key='$value' must be an integer" }
        if {$value < $lo || $value > $hi} { error "$what: $key=$value out of range $lo..$hi${rule}" }
        return $value
    }
    proc need_bool {what key value} {
        if {![string is boolean -strict $value]} { error "$what: $key='$value' must be 0 or 1" }
        return [expr {$value ? 1 : 0}]
    }
    # lorule/hirule: rule-table names cited in the message (hirule defaults to lorule)
    proc need_range {what key nmval lo hi lorule {hirule ""}} {
        if {$hirule eq ""} { set hirule $lorule }
        if {$nmval < $lo} {
            error "$what: $key=[um $nmval] um below minimum [um $lo] um (rule [rules::id $lorule]: [rules::note $lorule])"
        }
        if {$nmval > $hi} {
            error "$what: $key=[um $nmval] um above maximum [um $hi] um (rule [rules::id $hirule]: [rules::note $hirule])"
        }
    }
    proc need_oneof {what key value choices} {
        if {$value ni $choices} { error "$what: $key='$value' not one of: [join $choices {, }]" }
        return $value
    }
    proc um {nmval} { return [format %.3f [expr {$nmval / 1000.0}]] }
    proc snapup {v} { set g [rules::get grid]; return [expr {(($v + $g - 1) / $g) * $g}] }

    # ---- painting (Magic), coordinates in nm ----
    proc box {x1 y1 x2 y2} {
        magic::box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    }
    # Every painted shape grows the running bounding box (nm), read back with bbox.
    variable bb {}
    proc paint {layer x1 y1 x2 y2} {
        variable bb
        box $x1 $y1 $x2 $y2
        magic::paint $layer
        if {$bb eq {}} { set bb [list $x1 $y1 $x2 $y2]; return }
        lassign $bb a b c d
        set bb [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
    }
    proc bbox {} { variable bb; return $bb }
    # Paint a shape list {{layer x0 y0 x1 y1 ?tag?} ...} layer by layer in the given order (so that shared
    # contacts painted by neighbouring tiles land identically); a layer missing from the order is an error.
    proc paint_ordered {what order shapes} {
        set by [dict create]
        foreach s $shapes { dict lappend by [lindex $s 0] [lrange $s 1 4] }
        foreach lay $order {
            if {![dict exists $by $lay]} continue
            foreach b [dict get $by $lay] { paint $lay {*}$b }
            dict unset by $lay
        }
        if {[dict size $by]} { error "$what: layer(s) not in the paint order: [dict keys $by]" }
    }
    # Port: label NAME on LAYER over the box, made a port (Magic orders ports by creation).
    variable portidx 0
    proc port {name layer x1 y1 x2 y2 {dir inout}} {
        variable portidx
        box $x1 $y1 $x2 $y2
        magic::label $name FreeSans 0.1um 0 0 0 c $layer
        magic::port make [incr portidx]
        magic::port class $dir
        magic::port use signal
    }
    # Plain (non-port) label, for naming internal nets.
    proc netlabel {name layer x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        magic::label $name FreeSans 0.1um 0 0 0 c $layer
    }

    # ---- cell life cycle ----
    # Start a fresh cell in memory. Nothing touches disk until cell_write succeeds.
    # Track packing: put the interval [a, b] (nm) of a horizontal metal track into the lowest row of the
    # dict in rowsVar (row -> list of {c e}) where it keeps spacing ms from every interval there, counting
    # the via landing half-width hw at both ends; returns the row.
    proc track_row {rowsVar a b ms {hw 160}} {
        upvar 1 $rowsVar rows
        for {set r 0} 1 {incr r} {
            set ok 1
            if {[dict exists $rows $r]} {
                foreach iv [dict get $rows $r] {
                    lassign $iv c e
                    if {$a - $hw < $e + $hw + $ms && $c - $hw < $b + $hw + $ms} { set ok 0; break }
                }
            }
            if {$ok} break
        }
        dict lappend rows $r [list $a $b]
        return $r
    }

    proc cell_begin {name} {
        variable portidx 0
        variable bb {}
        # a fresh cell every time: drop any in-memory copy (never read an old .mag from disk)
        if {$name in [magic::cellname list allcells]} { magic::load __uct_scratch -silent; magic::cellname delete $name }
        magic::load $name -silent
        magic::box values 0 0 0 0
    }

    # Write NAME.mag, NAME.sym, NAME.sch, NAME.meta into outdir/NAME via a temporary directory,
    # renamed into place only when every file is written (no half-written cell on failure).
    proc cell_write {name outroot sch meta} {
        set final [file join $outroot $name]
        set tmp [file join $outroot .tmp.$name.[pid]]
        file delete -force $tmp
        file mkdir $tmp
        if {[catch {
            magic::select top cell
            magic::save [file join $tmp $name.mag]
            xs::write $tmp $name $sch
            set f [open [file join $tmp $name.meta] w]
            puts $f $meta
            close $f
        } err]} {
            file delete -force $tmp
            error $err
        }
        file delete -force $final
        file rename $tmp $final
        return $final
    }
}
