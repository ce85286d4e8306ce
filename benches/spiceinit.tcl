#!/usr/bin/env tclsh
# spiceinit.tcl - writes DIR/.spiceinit for every ngspice run of the project: the kit's spinit
# ($PDK_ROOT/sky130A/libs.tech/ngspice/spinit: ngbehavior=hsa, ng_nomodcheck) plus `set num_threads=1`.
#
# Why num_threads: this ngspice is built with OpenMP and starts a second thread for the BSIM4 loads unless the
# variable num_threads says otherwise (OMP_NUM_THREADS does not: ngspice sets the count itself; the thread
# appears when the first analysis starts, after the model load). Every bench of the project already runs one
# ngspice per core (JOBS processes), so the second thread only oversubscribes the cores, and libgomp's
# spin-waiting barrier then stalls each device-load pass on a descheduled partner: measured 2026-12-16 on
# 2 pinned cores with 2 decks (benches/retention rd_tt, 20 DC sweeps of 5 devices): 789 s with the default,
# 10 s single-threaded (docs/benchmark.md, session 7).
#
# usage:  tclsh benches/spiceinit.tcl DIR [DIR ...]        (from a shell script)
#         source benches/spiceinit.tcl; spiceinit DIR ?PDK_ROOT?   (from Tcl; defines the proc only)
proc spiceinit {dir {pdk {}}} {
  global env
  if {$pdk eq ""} {
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { error "spiceinit: PDK_ROOT is not set" }
    set pdk $env(PDK_ROOT)
  }
  set kit [file join $pdk sky130A libs.tech ngspice spinit]
  if {![file readable $kit]} { error "spiceinit: the kit's spinit $kit is missing" }
  if {![file isdirectory $dir]} { error "spiceinit: folder $dir does not exist" }
  set f [open $kit]; set body [read $f]; close $f
  append body "\n* one thread per ngspice process (benches/spiceinit.tcl): the benches run one process per core\nset num_threads=1\n"
  # written beside and renamed: parallel benches sharing a folder never read a half-written file
  set tmp [file join $dir .spiceinit.[pid]]
  set f [open $tmp w]; puts -nonewline $f $body; close $f
  file rename -force $tmp [file join $dir .spiceinit]
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {![llength $argv]} { puts stderr "usage: tclsh spiceinit.tcl DIR \[DIR ...\]"; exit 2 }
  foreach d $argv {
    if {[catch {spiceinit $d} msg]} { puts stderr $msg; exit 1 }
  }
}
