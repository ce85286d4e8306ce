#!/usr/bin/env tclsh
# Cross-check of the sense-amplifier bench's reduced extracted netlist (docs/sa.md):
#   tclsh analysis/sa_rcheck.tcl RUN_FAST RUN_FULL  > report.tsv
# Each RUN is an analysis/sa_mc.tcl run of the extracted view at one condition with -mm 0 (no kit mismatch:
# every sample differs only by its layout shifts, the same in both runs) and its -samples file beside the run
# directory (RUN.samples) and results (RUN.tsv). FAST = C only with the fingers of a device merged (what the
# benches use), FULL = every resistor of 50 ohm and more kept, one instance per finger. Prints
# quantity fast full difference, per-sample |dVos| max, and exits 1 if the offsets differ by more than 0.1 mV.
# (The resolve times differ by the contact/via resistors, ~7 %: analysis/sa_mc.tcl therefore runs its resolve
# check of the extracted view on the full netlist; the difference is printed for the record.)
lassign $argv fast full
proc samples {f} {
    set h [open $f]; gets $h; set d [dict create]
    while {[gets $h l] >= 0} { set c [split $l \t]; if {[lindex $c 0] eq "S"} { dict set d [lindex $c 5] [lindex $c 6] } }
    close $h; return $d
}
proc res {f} {
    set h [open $f]; set hdr [split [gets $h] \t]; set r [split [gets $h] \t]; close $h
    set d {}; foreach k $hdr v $r { dict set d $k $v }; return $d
}
set a [samples $fast.samples]; set b [samples $full.samples]
set mx 0.0
dict for {k v} $a { if {[dict exists $b $k]} { set mx [expr {max($mx, abs($v - [dict get $b $k]))}] } }
set ra [res $fast.tsv]; set rb [res $full.tsv]
puts [join {quantity fast full difference} \t]
foreach q {mean_mV sigma_mV tres_ns energy_pJ} {
    set x [dict get $ra $q]; set y [dict get $rb $q]
    puts [join [list $q $x $y [format %.4f [expr {$x - $y}]]] \t]
}
puts [join [list max_sample_dvos_mV - - [format %.4f [expr {$mx*1e3}]]] \t]
exit [expr {$mx > 1e-4}]
