# Run in Magic. For every tests/cases/illegal/FAMILY.tsv row (params, expect): uct::generate must fail
# with an error containing `expect`, and leave nothing in the output directory.
# Prints PASS:/FAIL: lines. Env: UCT_OUTROOT (scratch dir, must start empty).
source [file join [file dirname [file normalize [info script]]] .. lib uct.tcl]
set root [file join [file dirname [file normalize [info script]]] ..]
set out $env(UCT_OUTROOT)
foreach tsv [lsort [glob -nocomplain [file join $root tests cases illegal *.tsv]]] {
    set fam [file rootname [file tail $tsv]]
    set fh [open $tsv]; set lines [split [read -nonewline $fh] \n]; close $fh
    set i 0
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] params expect
        incr i
        set name bad_${fam}_$i
        set rc [catch {uct::generate $fam $name $params $out} err]
        # everything left behind, hidden files too (cell_write's .tmp.NAME.PID staging directory)
        set left [lsearch -all -inline -not -regexp [glob -nocomplain -directory $out * .*] {/\.\.?$}]
        if {!$rc} {
            puts "FAIL: $fam illegal #$i {$params} - accepted"
        } elseif {[string first $expect $err] < 0} {
            puts "FAIL: $fam illegal #$i {$params} - error '$err' lacks '$expect'"
        } elseif {[llength $left]} {
            puts "FAIL: $fam illegal #$i {$params} - left files: $left"
        } else {
            puts "PASS: $fam illegal #$i rejected: $err"
        }
        foreach f $left { file delete -force $f }
    }
    if {$i < 1} { puts "FAIL: no rows in [file tail $tsv]" }
}
quit -noprompt
