#!/usr/bin/env tclsh
# spec_check.tcl - holds every measured figure against spec/spec.tsv.
# usage: tclsh signoff/spec_check.tcl [-spec spec/spec.tsv] [-derived spec/derived/X.tsv ...] [-out build/reports/spec.tsv] MEASURED.tsv...
# -derived: tables of rows the brief does not give (same columns as spec.tsv; brief_limit "-" and the
# engineering reason in `reason`), checked exactly like the brief's rows and reported after them.
# Measured files (written by benches/analysis): header + rows  parameter corner temp_C measured unit [source]
# [replaces]. A censored figure (a bound, not a value: ">2000" = not reached within a 2000 us window) passes a
# lower-bound limit when the bound meets it and fails any other limit; it is printed as measured, never as
# the number. A row with a `replaces` glob drops the rows of the same parameter/corner/temp whose `source`
# matches it (the retention benches replace the hand prediction of size_write.tcl).
# Report: parameter corner temp_C brief_limit limit measured unit pass  (tab separated, header line).
# A row is checked at every measured corner; release-1 rows must be measured at tt and at least two other
# corners. Rows whose bench comes later print "not measured (Release N)". Exit 1 if a measured figure
# misses its limit or a release-1 row lacks its corners; exit 0 otherwise.
set spec spec/spec.tsv; set out build/reports/spec.tsv; set files {}; set derived {}
for {set i 0} {$i < [llength $argv]} {incr i} {
  set a [lindex $argv $i]
  switch -- $a { -spec { set spec [lindex $argv [incr i]] } -derived { lappend derived [lindex $argv [incr i]] } -out { set out [lindex $argv [incr i]] } default { lappend files $a } }
}
proc rows {file} {
  set f [open $file]; set hdr {}; set r {}
  foreach l [split [read $f] \n] {
    if {[string trim $l] eq ""} continue
    set c [split $l \t]
    if {$hdr eq ""} { set hdr $c; continue }
    set d {}; foreach h $hdr v $c { dict set d $h $v }; lappend r $d
  }
  close $f; return $r
}
proc check {limit x} {
  # censored: ">x"/">=x" is a lower bound, "<x"/"<=x" an upper bound of the true figure
  if {[regexp {^(>=|>|<=|<)(-?[0-9.eE+-]+)$} $x - xop xv] && [string is double -strict $xv]} {
    if {[regexp {^(>=|>)(-?[0-9.eE+-]+)$} $limit - op v] && [string index $xop 0] eq ">"} {
      return [expr {$op eq ">=" ? $xv >= $v : ($xv > $v || ($xv == $v && $xop eq ">"))}]
    }
    if {[regexp {^(<=|<)(-?[0-9.eE+-]+)$} $limit - op v] && [string index $xop 0] eq "<"} {
      return [expr {$op eq "<=" ? $xv <= $v : ($xv < $v || ($xv == $v && $xop eq "<"))}]
    }
    return 0
  }
  if {![string is double -strict $x]} { return 0 }
  if {[regexp {^(-?[0-9.eE+-]+)\.\.(-?[0-9.eE+-]+)$} $limit - lo hi]} { return [expr {$x >= $lo && $x <= $hi}] }
  if {[regexp {^(>=|<=|<|>|=)(-?[0-9.eE+-]+)$} $limit - op v]} {
    switch -- $op { >= { return [expr {$x >= $v}] } <= { return [expr {$x <= $v}] } < { return [expr {$x < $v}] }
      > { return [expr {$x > $v}] } = { return [expr {abs($x-$v) < 1e-9}] } }
  }
  error "unparsable limit '$limit'"
}
set meas {}
foreach f $files { foreach r [rows $f] { lappend meas $r } }
# rows carrying `replaces` supersede matching-source rows of the same parameter/corner/temp
set drop {}
foreach m $meas {
  if {![dict exists $m replaces] || [dict get $m replaces] in {"" -}} continue
  set i 0
  foreach n $meas {
    if {[dict get $n parameter] eq [dict get $m parameter] && [dict get $n corner] eq [dict get $m corner] \
        && [dict get $n temp_C] eq [dict get $m temp_C] && [dict exists $n source] \
        && [string match [dict get $m replaces] [dict get $n source]]} { lappend drop $i }
    incr i
  }
}
set k -1
set meas [lmap m $meas { if {[lsearch -exact $drop [incr k]] >= 0} continue; set m }]
file mkdir [file dirname $out]
set o [open $out.tmp w]
puts $o [join {parameter corner temp_C brief_limit limit measured unit pass} \t]
set bad 0; set nmeas 0; set nnot 0
puts [format "%-24s %-6s %-6s %-10s %-12s %-30s %s" parameter corner temp measured limit brief result]
set specrows [rows $spec]
foreach d $derived { lappend specrows {*}[rows $d] }
foreach s $specrows {
  dict with s {}
  set hits [lmap m $meas { expr {[dict get $m parameter] eq $parameter && ($temp_C eq "all" || [dict get $m temp_C] eq $temp_C) ? $m : [continue]} }]
  if {$release eq "-"} continue
  if {$hits eq ""} {
    foreach c {tt ss ff} {
      puts $o [join [list $parameter $c $temp_C $brief_limit $limit "not measured (Release $release)" $unit n/a] \t]
      puts [format "%-24s %-6s %-6s %-10s %-12s %-30s %s" $parameter $c $temp_C - $limit "(brief: $brief_limit)" "not measured (Release $release)"]
    }
    incr nnot
    if {$release eq "1"} { puts "FAIL: $parameter ($temp_C C) is a Release 1 row but has no measured figure"; set bad 1 }
    continue
  }
  set cs {}
  foreach m $hits {
    set x [dict get $m measured]; set c [dict get $m corner]; lappend cs $c
    set ok [check $limit $x]
    if {!$ok} { set bad 1 }
    incr nmeas
    puts $o [join [list $parameter $c [dict get $m temp_C] $brief_limit $limit $x $unit [expr {$ok ? "pass" : "FAIL"}]] \t]
    puts [format "%-24s %-6s %-6s %-10s %-12s %-30s %s" $parameter $c [dict get $m temp_C] $x $limit "(brief: $brief_limit)" [expr {$ok ? "pass" : "FAIL"}]]
  }
  set cs [lsort -unique $cs]
  if {"tt" ni $cs || [llength $cs] < 3} { puts "FAIL: $parameter ($temp_C C) measured only at $cs (need tt and two extreme corners)"; set bad 1 }
}
close $o; file rename -force $out.tmp $out
foreach m $meas {
  set p [dict get $m parameter]
  if {![llength [lmap s $specrows {expr {[dict get $s parameter] eq $p ? 1 : [continue]}}]]} { set info($p) 1 }
}
if {[array size info]} { puts "info (no spec row, not checked): [lsort [array names info]]" }
puts "spec check: $nmeas measured figures, $nnot rows not measured yet -> [expr {$bad ? "FAIL" : "PASS"}] ($out)"
exit $bad
