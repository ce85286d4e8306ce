# rp_worst.tcl - how the read-path evaluators pick the worst of several figures (sourced by rp_run.tcl and
# rp_ext.tcl, which both reduce per-run figures to per-condition and per-corner rows).
#   rp_rank X        a number to compare figures by: a censored ">X" ranks above every plain value (X + 1000),
#                    a missing figure "nan" above everything (1e12)
#   rp_worse W X BIG 1 when figure X is worse than the current worst W ("" = none yet): for BIG 1 the larger rank
#                    is worse (times, residuals), for BIG 0 the smaller value (gaps, margins); "nan" is always worst
proc rp_rank {x} {
  if {$x eq "nan"} { return 1e12 }
  if {[string index $x 0] eq ">"} { return [expr {[string range $x 1 end] + 1000}] }
  return $x
}
proc rp_worse {w x big} {
  if {$w eq "" || $x eq "nan"} { return 1 }
  if {$w eq "nan"} { return 0 }
  return [expr {$big ? [rp_rank $x] > [rp_rank $w] : $x < $w}]
}
