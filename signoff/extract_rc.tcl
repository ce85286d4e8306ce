# Magic parasitic extraction, run in Magic (batch). Env: UCT_CELLDIR (holds NAME.mag), UCT_CELL, UCT_OUT.
# Writes OUT/NAME_rcx.spice: .subckt NAME with every device, every coupling and ground capacitance
# (cthresh 0) and the series resistance of the nets that extresist splits (tolerance 10: nets whose
# R x C delay matters against the drivers). The scratch .ext/.sim/.nodes files stay in OUT (build/ only).
set cell $env(UCT_CELL)
set out  $env(UCT_OUT)
if {[catch {
    file mkdir $out
    file copy -force [file join $env(UCT_CELLDIR) $cell.mag] [file join $out $cell.mag]
    cd $out
    load $cell
    select top cell
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o ${cell}_rcx.spice.tmp
    if {![file exists ${cell}_rcx.spice.tmp]} { error "ext2spice wrote nothing" }
    file rename -force ${cell}_rcx.spice.tmp ${cell}_rcx.spice
} err]} {
    puts stderr "extract_rc: $err"
    exit 1
}
quit -noprompt
