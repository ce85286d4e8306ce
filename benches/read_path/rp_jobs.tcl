# rp_jobs.tcl - the read-path benches' job pool: run deck.spice in each directory, at most JOBS ngspice
# processes at once (one thread each), and return when all have ended. Sourced by rp_run.tcl and rp_ext.tcl.
proc rp_run_decks {dirs jobs} {
  set running {}
  while {[llength $dirs] || [llength $running]} {
    while {[llength $dirs] && [llength $running] < $jobs} {
      set d [lindex $dirs 0]; set dirs [lrange $dirs 1 end]
      lappend running [exec sh -c "cd '$d' && OMP_NUM_THREADS=1 exec ngspice -b deck.spice > ngspice.out 2> ngspice.err" &]
    }
    after 500
    set running [lmap p $running { expr {[file exists /proc/$p] && ![catch {exec ps -o stat= -p $p} st] && ![string match Z* [string trim $st]] ? $p : [continue]} }]
  }
}
