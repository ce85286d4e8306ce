# Run in Magic: load UCT_CELLDIR/UCT_CELL.mag, run the Tcl edit in UCT_EDIT (may use uct::paint etc.,
# coordinates in nm), save in place. Used only on copies of generated cells for planted faults.
source [file join [file dirname [file normalize [info script]]] .. lib uct.tcl]
if {[catch {
    addpath $env(UCT_CELLDIR)
    load [file join $env(UCT_CELLDIR) $env(UCT_CELL)]
    select top cell
    eval $env(UCT_EDIT)
    select top cell
    save [file join $env(UCT_CELLDIR) $env(UCT_CELL).mag]
} err]} { puts stderr "fault_edit: $err"; exit 1 }
quit -noprompt
