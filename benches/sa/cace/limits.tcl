#!/usr/bin/env tclsh
# limits.tcl - the sense amplifier's CACE datasheet limits must equal the project's rows.
# usage: tclsh limits.tcl sa.yaml spec/spec.tsv spec/derived/sa.tsv ; exit 1 on any difference.
# Every YAML parameter (two-space indented key under `parameters:`) with `maximum|minimum: {value: X}` and
# `unit:` is looked up by name in the tables (column limit: <X, <=X, >X, >=X; CACE's maximum/minimum are
# inclusive, so "<X" and "<=X" both read as maximum X) and compared, unit too.
set yaml [lindex $argv 0]
set f [open $yaml]; set Y [split [read $f] \n]; close $f
set in 0; set cur ""; set D {}
foreach l $Y {
    if {[regexp {^parameters:} $l]} { set in 1; continue }
    if {!$in} continue
    if {[regexp {^  ([A-Za-z0-9_]+):\s*$} $l - cur]} continue
    if {$cur eq ""} continue
    if {[regexp {^    unit:\s*(\S+)} $l - u]} { dict set D $cur unit $u }
    if {[regexp {^ {6,}(minimum|maximum):\s*\{\s*value:\s*([-0-9.eE+]+)} $l - k v]} { dict set D $cur limit [list $k $v] }
}
set T {}
foreach tsv [lrange $argv 1 end] {
    set f [open $tsv]; set L [split [read -nonewline $f] \n]; close $f
    set hdr [split [lindex $L 0] \t]
    foreach l [lrange $L 1 end] {
        set r {}; foreach h $hdr v [split $l \t] { dict set r $h $v }
        dict set T [dict get $r parameter] $r
    }
}
set bad 0
dict for {p y} $D {
    if {![dict exists $T $p]} { puts "differ: CACE parameter $p is in no table"; set bad 1; continue }
    set lim [dict get $T $p limit]; set u [dict get $T $p unit]
    if {![regexp {^(<=|<|>=|>)([-0-9.eE+]+)$} $lim - op v]} { puts "differ: $p table limit '$lim' is not a bound"; set bad 1; continue }
    set k [expr {[string index $op 0] eq "<" ? "maximum" : "minimum"}]
    lassign [dict get $y limit] yk yv
    if {$k ne $yk || $v != $yv} { puts "differ: $p table $lim, CACE $yk $yv"; set bad 1 } else { puts "same: $p $lim (CACE $yk $yv)" }
    if {$u ne [dict get $y unit]} { puts "differ: $p unit $u in the table, [dict get $y unit] in CACE"; set bad 1 }
}
puts "[dict size $D] CACE parameters: [expr {$bad ? "DIFFERENT" : "same limits and units as the tables"}]"
exit $bad
