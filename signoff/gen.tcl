# Run inside Magic (batch). Generates one cell from env UCT_FAMILY, UCT_NAME, UCT_PARAMS into UCT_OUTROOT.
# Exit 1 with the generator's message on bad parameters (and nothing written).
source [file join [file dirname [file normalize [info script]]] .. lib uct.tcl]
if {[catch {
    uct::generate $env(UCT_FAMILY) $env(UCT_NAME) $env(UCT_PARAMS) $env(UCT_OUTROOT)
} err]} {
    puts stderr "ERROR: $err"
    exit 1
}
quit -noprompt
