#!/usr/bin/env tclsh
# limits.tcl - the CACE datasheet's limits must equal the project's derived table.
# usage: tclsh limits.tcl wbl_drv.yaml spec/derived/wbl_drv.tsv ; exit 1 on any difference.
# Reads each parameter's `spec: minimum|maximum: {value: X}` and `unit:` from the YAML (the datasheet's own
# simple layout: two-space indented parameter keys) and compares with the TSV's limit (>=X / <=X) and unit.
lassign $argv yaml tsv
set f [open $yaml]; set Y [split [read $f] \n]; close $f
set in 0; set cur ""; set D {}
foreach l $Y {
    if {[regexp {^parameters:} $l]} { set in 1; continue }
    if {!$in} continue
    if {[regexp {^  ([A-Za-z0-9_]+):\s*$} $l - cur]} { continue }
    if {$cur eq ""} continue
    if {[regexp {^    unit:\s*(\S+)} $l - u]} { dict set D $cur unit $u }
    if {[regexp {^ {6,}(minimum|maximum):\s*\{\s*value:\s*([-0-9.eE+]+)} $l - k v]} {
        dict set D $cur limit [expr {$k eq "minimum" ? ">=" : "<="}]$v
    }
}
set f [open $tsv]; set T [lrange [split [read -nonewline $f] \n] 1 end]; close $f
set bad 0; set n 0
foreach l $T {
    lassign [split $l \t] p t b lim u
    incr n
    if {![dict exists $D $p]} { puts "differ: $p is in $tsv but not in the CACE datasheet"; set bad 1; continue }
    set yl [dict get $D $p limit]; set yu [dict get $D $p unit]
    regexp {^(>=|<=)(.*)$} $lim - op v
    regexp {^(>=|<=)(.*)$} $yl - yop yv
    if {$op ne $yop || $v != $yv} { puts "differ: $p limit $lim in $tsv, $yl in CACE"; set bad 1 } else { puts "same: $p $lim" }
    if {$u ne $yu} { puts "differ: $p unit $u in $tsv, $yu in CACE"; set bad 1 }
}
if {[dict size $D] != $n} { puts "differ: CACE has [dict size $D] parameters, $tsv has $n"; set bad 1 }
puts "[dict size $D] CACE parameters, $n table rows: [expr {$bad ? "DIFFERENT" : "same limits and units"}]"
exit $bad
