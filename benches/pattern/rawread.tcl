# Reader for ngspice binary raw files (real data, one plot), used by pattern_eval.tcl.
# rawread FILE -> dict: names {v(rbl0) ...} (lower case), npts N, data {name -> list of values}
proc rawread {file} {
  set f [open $file rb]
  set hdr ""
  while {[gets $f line] >= 0} {
    if {[string match Binary:* $line]} break
    append hdr $line \n
  }
  regexp {No. Variables:\s*(\d+)} $hdr -> nv
  regexp {No. Points:\s*(\d+)} $hdr -> np
  if {[string first complex [string tolower [lindex [regexp -inline {Flags:[^\n]*} $hdr] 0]]] >= 0} {
    error "$file: complex data not supported"
  }
  set names {}
  set vsec [string range $hdr [string first "\nVariables:" $hdr]+1 end]
  foreach line [lrange [split $vsec \n] 1 end] {
    if {[llength $line] >= 3} { lappend names [string tolower [lindex $line 1]] }
  }
  set bin [read $f [expr {8 * $nv * $np}]]
  close $f
  binary scan $bin q* vals
  set np [expr {[llength $vals] / $nv}]
  set data [dict create]
  for {set i 0} {$i < $nv} {incr i} {
    set col {}
    for {set k $i} {$k < $nv * $np} {incr k $nv} { lappend col [lindex $vals $k] }
    dict set data [lindex $names $i] $col
  }
  return [dict create names $names npts $np data $data]
}
