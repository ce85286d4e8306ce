# tclsh signoff/fuzz.tcl SEED N OUT.tsv [FAMILY...]
# Writes a cell-set TSV of N random legal parameter sets per family (fixed seed), each passing check.
source [file join [file dirname [file normalize [info script]]] .. lib uct.tcl]
lassign $argv seed n out
set fams [lrange $argv 3 end]
# default: every loaded generator family that offers fuzz_params
if {![llength $fams]} {
    foreach ns [lsort [namespace children ::uct]] {
        if {[llength [info commands ${ns}::fuzz_params]]} { lappend fams [namespace tail $ns] }
    }
}
expr {srand($seed)}
set f [open $out.tmp w]
puts $f "name\tfamily\tparams"
foreach fam $fams {
    if {![llength [info commands ::uct::${fam}::fuzz_params]]} { continue }
    for {set i 0} {$i < $n} {incr i} {
        set p [::uct::${fam}::fuzz_params]
        ::uct::${fam}::check $p   ;# a fuzz set must be legal by construction
        puts $f [format "fz_%s_s%s_%03d\t%s\t%s" $fam $seed $i $fam $p]
    }
}
close $f
file rename -force $out.tmp $out
