# readbits.tcl - the read decision shared by pattern_eval.tcl and write_eval.tcl (docs/pattern_test.md,
# docs/write_test.md). Sourced; needs rawread.tcl's data dict in the caller's variable `d` and the output
# grid in the global GRID.
# Read decision (an ideal sampling comparator, bench side): RBL is sampled at the end of precharge / start of
# the RWL fall (3.0 ns into the read cycle) and at 3.0 ns + tsense; the bit is '1' when the drop exceeds thr.

# value of waveform NAME at time T (nearest grid point)
proc at {name t} {
  upvar d d
  global GRID
  return [lindex [dict get $d [string tolower $name]] [expr {round($t / $GRID)}]]
}

# one read cycle starting at T0 with expected word DATA (a string of 0/1, column 0 first) over C columns:
# returns one {want got drop vs} per column (vs = RBL at the sense time)
proc read_cycle {t0 data C ts thr} {
  upvar d d
  set out {}
  for {set c 0} {$c < $C} {incr c} {
    set vpre [uplevel 1 [list at v(rbl$c) [expr {$t0 + 3e-9}]]]
    set vs [uplevel 1 [list at v(rbl$c) [expr {$t0 + 3e-9 + $ts}]]]
    set drop [expr {$vpre - $vs}]
    lappend out [list [string index $data $c] [expr {$drop > $thr}] $drop $vs]
  }
  return $out
}
