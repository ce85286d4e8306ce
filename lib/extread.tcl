# Reader for the `device` records of a Magic .ext file. Pure Tcl (no Magic calls): sourced by
# signoff/layoutcheck.tcl (in Magic), analysis/mismatch_mc.tcl and tests/t_30_pair_mirror.sh (tclsh).
#
# Record layout (Magic extract):
#   device TYPE MODEL x0 y0 x1 y1 param=value ... SUBS GATE glen gattr T1 len attr T2 len attr ...
# x0 y0 is the lower-left corner of the channel, in .ext internal units; nets are quoted ("VSS").
namespace eval ::uct::extread {
    # One record -> dict {type model x0 y0 x1 y1 params sub gate terms}: params is a dict (name -> value,
    # as written), terms the diffusion-terminal nets after the gate (T1 T2 ...; a missing one reads "").
    proc parse_device {line} {
        set t [lrange $line 0 end]
        set params [dict create]
        set i 7
        while {[string first = [lindex $t $i]] > 0} {
            set tok [lindex $t $i]; set k [string first = $tok]
            dict set params [string range $tok 0 [expr {$k-1}]] [string range $tok [expr {$k+1}] end]
            incr i
        }
        set terms {}
        for {set j [expr {$i+4}]} {$j < [llength $t]} {incr j 3} { lappend terms [lindex $t $j] }
        return [dict create type [lindex $t 1] model [lindex $t 2] \
            x0 [lindex $t 3] y0 [lindex $t 4] x1 [lindex $t 5] y1 [lindex $t 6] params $params \
            sub [lindex $t $i] gate [lindex $t [expr {$i+1}]] terms $terms]
    }

    # All device records of an .ext file, in file order (list of parse_device dicts).
    proc devices {file} {
        set h [open $file]; set lines [split [read $h] \n]; close $h
        set out {}
        foreach l $lines {
            if {![string match "device *" $l]} continue
            lappend out [parse_device $l]
        }
        return $out
    }
}
