# Run inside Magic (batch). Env: UCT_CELLDIR (dir holding NAME.mag), UCT_CELL (NAME), UCT_OUT (work dir).
# Writes OUT/NAME.gds, OUT/NAME_lay.spice (LVS netlist), OUT/magic_drc.txt (count + reasons),
# OUT/bbox.txt (x0 y0 x1 y1 in um).
set cell $env(UCT_CELL)
set out  $env(UCT_OUT)
if {[catch {
    addpath $env(UCT_CELLDIR)
    load [file join $env(UCT_CELLDIR) $cell] -dereference
    select top cell
    # area from the cell bounding box (um)
    set s [expr {[lindex [cif scale out] 0]}]
    lassign [box values] x0 y0 x1 y1
    set f [open [file join $out bbox.txt] w]
    puts $f [format "%.3f %.3f %.3f %.3f" [expr {$x0*$s}] [expr {$y0*$s}] [expr {$x1*$s}] [expr {$y1*$s}]]
    close $f
    # full DRC: count every error (toolnotes: plain 'drc count' can print 0 while errors exist)
    drc style drc(full)
    drc check
    drc catchup
    select top cell
    set n 0
    set why [drc listall why]
    foreach {msg boxes} $why { incr n [llength $boxes] }
    set f [open [file join $out magic_drc.txt] w]
    puts $f $n
    foreach {msg boxes} $why { puts $f "[llength $boxes]\t$msg" }
    close $f
    gds write [file join $out $cell.gds]
    cd $out
    extract all
    ext2spice lvs
    ext2spice -o [file join $out ${cell}_lay.spice]
} err]} {
    puts stderr "magic_check: $err"
    exit 1
}
quit -noprompt
