#!/usr/bin/env tclsh
# rp_mc_read.tcl - full-read mismatch Monte Carlo deck (docs/read_path.md 7.3b): from one deck written by rp_ext.tcl
# (RUN/ext/rcx_C/deck.spice, extracted blocks) or rp_deck.tcl, keeps one condition and stored state, switches the
# models to CORNER_mm (every device its own mismatch draw) and loops seeds 1..N (`setseed k; mc_source`, never 0).
# Each sample prints the deck's RP line with the seed after "RP" (rp_run.tcl's fields shifted by one).
# usage: tclsh rp_mc_read.tcl -deck SRC.spice -out OUT.spice -temp T -vdd V -data 0|1 [-n 12]
#        then: cd DIR && ngspice -b OUT.spice > ngspice.out (.spiceinit from benches/spiceinit.tcl)
# Bad input: a message naming the value, exit 2, no output file.
proc die {m} { puts stderr "rp_mc_read: $m"; exit 2 }
array set O {-deck {} -out {} -temp {} -vdd {} -data {} -n 12}
if {[llength $argv] % 2} { die "odd argument list" }
foreach {k v} $argv { if {![info exists O($k)]} { die "unknown option $k" }; set O($k) $v }
foreach k {-deck -out -temp -vdd -data} { if {$O($k) eq ""} { die "missing $k" } }
if {![file readable $O(-deck)]} { die "no deck '$O(-deck)'" }
if {$O(-data) ni {0 1}} { die "bad -data '$O(-data)' (0 or 1)" }
if {![string is integer -strict $O(-n)] || $O(-n) < 1} { die "bad -n '$O(-n)' (seeds 1..N, N >= 1)" }
set f [open $O(-deck)]; set L [split [read $f] \n]; close $f
set i0 [lsearch -glob $L "alterparam vdd=*"]
if {$i0 < 0} { die "'$O(-deck)' is not an rp_deck.tcl deck (no alterparam block)" }
set head [lrange $L 0 $i0-1]
if {![regexp {^\.lib (\S+) (tt|ss|ff|sf|fs)$} [lindex $head 1] - lib corner]} { die "line 2 of '$O(-deck)' is not the corner's .lib line" }
set head [lreplace $head 1 1 ".lib $lib ${corner}_mm"]
set blocks {}; set cur {}
foreach l [lrange $L $i0 end] { lappend cur $l; if {$l eq "destroy all"} { lappend blocks $cur; set cur {} } }
set b {}
foreach blk $blocks {
  set e [lsearch -inline -glob $blk "echo RP *"]
  if {[lindex $e 4] == $O(-temp) && [lindex $e 5] == $O(-vdd) && [lindex $e 6] eq $O(-data)} { set b $blk; break }
}
if {$b eq ""} { die "no run at T $O(-temp) C, VDD $O(-vdd) V, data $O(-data) in '$O(-deck)'" }
set P [dict create]
foreach l $b { if {[string match "alterparam *" $l]} { lassign [split [lindex $l 1] =] k v; dict set P $k $v } }
set head [lmap l $head {
  if {[regexp {^\.param vdd=\S+ vsel=\S+ vbg=\S+(.*)$} $l - rest]} { set l ".param vdd=[dict get $P vdd] vsel=[dict get $P vsel] vbg=[dict get $P vbg]$rest" }
  if {$l in {.control {set noaskquit} {option temp=27}}} continue
  set l
}]
set body {}
foreach l $b {
  if {[string match "alterparam*" $l] || [string match "reset*" $l] || [string match "option temp*" $l]} continue
  lappend body [string map {"echo RP" "echo RP $&sd"} $l]
}
set ctl [list .control "set noaskquit" "option temp=$O(-temp)" "let k = 0" "while k < $O(-n)" "  let sd = k + 1" "  setseed \$&sd" "  mc_source" "  option temp=$O(-temp)"]
foreach l $body { lappend ctl "  $l" }
lappend ctl "  let k = k + 1" end quit .endc .end
set o [open $O(-out).tmp w]; puts $o [join [concat $head $ctl] \n]; close $o
file rename -force $O(-out).tmp $O(-out)
