#!/usr/bin/env tclsh
# ar_run.tcl - the array read test (issue #9 item 7; docs/array_read.md): the pattern test's patterns written into the
# extracted array and read through the real read path, right after the write and after a hold of the worst-case
# retention time of the condition. Runs one ar_chain.tcl per (corner, temperature, VDD, pattern), at most JOBS at once
# (each chain runs its ngspice decks one after the other, one thread each), then writes the tables.
# usage: tclsh ar_run.tcl -run DIR -net ARRAY.spice -cell NAME -col COL.spice -sa SA.spice [-extdir build/extract]
#          [-blocks ext|sch] -chains {{corner T VDD pattern} ...} [-wwl -0.3] [-holds HOLDS.tsv] [-rows all|{..}]
#          [-fault none|sae_short|refsn_short|ref_lmin] [-phases {write read1 hold read2}] [-jobs 2] [-limit SPEC_DERIVED.tsv]
#          -out READS.tsv -summary SUMMARY.tsv
# HOLDS.tsv (corner temp_C vdd hold_us retention_us source): the hold of each condition, the worst-of-40 retention on
# the extracted column (docs/retention.md); a censored retention (">2000") is held for its bound (2000 us).
# -limit: the read_margin row of spec/derived/read_path.tsv gives the margin limit (default that file).
set here [file dirname [file normalize [info script]]]
proc die {m} { puts stderr "ar_run: $m"; exit 2 }
array set O {-extdir build/extract -blocks ext -wwl -0.3 -rows all -fault none -phases {write read1 hold read2} -jobs 2 -chains {}}
set O(-holds) [file join $here ret_hold.tsv]
set O(-limit) [file normalize [file join $here .. .. spec derived read_path.tsv]]
set O(-pdk) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
if {[llength $argv] % 2} { die "odd argument list: $argv" }
foreach {k v} $argv { if {![info exists O($k)] && $k ni {-run -net -cell -col -sa -out -summary}} { die "unknown option $k" }; set O($k) $v }
foreach k {-run -net -cell -col -sa -out -summary} { if {![info exists O($k)]} { die "missing $k" } }
foreach k {-net -col -sa -holds -limit} { if {![file readable $O($k)]} { die "no file '$O($k)' ($k)" } }
if {![string is integer -strict $O(-jobs)] || $O(-jobs) < 1 || $O(-jobs) > 2} { die "bad -jobs '$O(-jobs)' (1 or 2: at most two ngspice processes)" }
if {[llength $O(-chains)] == 0} { die "no -chains given" }
if {$O(-fault) ni {none sae_short refsn_short ref_lmin}} { die "unknown fault '$O(-fault)' (none sae_short refsn_short ref_lmin)" }
if {$O(-blocks) ni {ext sch}} { die "unknown -blocks '$O(-blocks)' (ext sch)" }
if {$O(-rows) ne "all"} { foreach r $O(-rows) { if {![string is integer -strict $r] || $r < 0 || $r > 15} { die "-rows: no row '$r' (0 .. 15, or all)" } } }
foreach p $O(-phases) { if {$p ni {write read1 hold read2}} { die "unknown phase '$p' (write read1 hold read2)" } }
if {![string is double -strict $O(-wwl)] || $O(-wwl) > 0 || $O(-wwl) < -1} { die "bad WWL level '$O(-wwl)' (-1 .. 0 V)" }
foreach ch $O(-chains) {
  if {[llength $ch] != 4} { die "bad chain '$ch' ({corner T VDD pattern})" }
  lassign $ch c t v p
  if {$c ni {tt ss ff sf fs}} { die "unknown corner '$c' in chain '$ch' (tt ss ff sf fs)" }
  if {$p ni {all0 all1 cb icb}} { die "unknown pattern '$p' in chain '$ch' (all0 all1 cb icb)" }
  if {![string is double -strict $t] || ![string is double -strict $v]} { die "bad chain '$ch' ({corner T VDD pattern})" }
}
# the read_margin limit (">=50" mV)
set LIM ""
set f [open $O(-limit)]
foreach l [split [read $f] \n] { set r [split $l \t]; if {[lindex $r 0] eq "read_margin"} { set LIM [lindex $r 3] } }
close $f
if {![regexp {^>=([0-9.]+)$} $LIM -> LIMV]} { die "no read_margin limit '>=N' in $O(-limit) (got '$LIM')" }
# holds
set f [open $O(-holds)]
while {[gets $f l] >= 0} {
  if {[string index $l 0] eq "#" || [string trim $l] eq "" || [string match corner\t* $l]} continue
  lassign [split $l \t] c t v h ret
  set HOLD($c,[expr {double($t)}],[expr {double($v)}]) [list $h $ret]
}
close $f
set chains {}
foreach ch $O(-chains) {
  lassign $ch c t v p
  set k $c,[expr {double($t)}],[expr {double($v)}]
  if {"hold" in $O(-phases)} {
    if {![info exists HOLD($k)]} { die "no retention hold for $c $t C $v V in $O(-holds)" }
    lassign $HOLD($k) h ret
  } else { set h 0; set ret - }
  lappend chains [list $c $t $v $p $h $ret]
}
# the flattened array and its storage-node map, from the pattern test's deck generator (the same reading of the netlist)
set fd [file join $O(-run) flat]
# the run directory is replaced: refuse one that holds anything but a previous run of this script
if {[file isdirectory $O(-run)] && [llength [glob -nocomplain -directory $O(-run) *]] && ![file isdirectory $fd]} {
  die "-run '$O(-run)' exists and is not an ar_run directory (no flat/): not replacing it"
}
file delete -force $O(-run); file mkdir $fd
if {[catch {exec tclsh [file normalize $here/../pattern/pattern.tcl] -net $O(-net) -cell $O(-cell) -corner tt -out $fd \
    -plan write-corners -rmerge 1 -pdk $O(-pdk)} msg]} { file delete -force $O(-run); die "pattern.tcl: $msg" }
set f [open $fd/gen.log w]; puts $f $msg; close $f
set f [open $fd/pattern_deck.spice]; set txt [read $f]; close $f
set a [string first "* ---- array under test" $txt]; set b [string first "* ---- bench" $txt]
if {$a < 0 || $b < 0} { die "pattern.tcl deck layout changed (no array section)" }
set a [expr {[string first \n $txt $a] + 1}]
set f [open $fd/array.cards w]; puts -nonewline $f [string range $txt $a $b-1]; close $f
# ---- run the chains, JOBS at a time
set todo {}
foreach ch $chains {
  lassign $ch c t v p h
  set d [file join $O(-run) ${c}_${t}_${v}_$p]
  lappend todo [list $d [list tclsh [file join $here ar_chain.tcl] -dir $d -flat $fd/array.cards -map $fd/map.tsv -col $O(-col) -sa $O(-sa) \
    -corner $c -temp $t -vdd $v -wwl $O(-wwl) -pattern $p -hold $h -blocks $O(-blocks) -extdir $O(-extdir) -fault $O(-fault) \
    -rows $O(-rows) -phases $O(-phases) -pdk $O(-pdk)]]
}
set running {}
while {[llength $todo] || [llength $running]} {
  while {[llength $todo] && [llength $running] < $O(-jobs)} {
    lassign [lindex $todo 0] d cmd; set todo [lrange $todo 1 end]
    file mkdir $d
    lappend running [exec {*}$cmd > $d/chain.log 2>@1 &]
  }
  after 1000
  set running [lmap p $running { expr {[file exists /proc/$p] && ![catch {exec ps -o stat= -p $p} st] && ![string match Z* [string trim $st]] ? $p : [continue]} }]
}
# ---- tables
proc rd {f} { if {![file exists $f]} { return {} }; set h [open $f]; set l [lrange [split [string trim [read $h]] \n] 1 end]; close $h; return $l }
set all {}
set sum {}
foreach ch $chains {
  lassign $ch c t v p h ret
  set d [file join $O(-run) ${c}_${t}_${v}_$p]
  set reads [rd $d/reads.tsv]
  set sn [rd $d/sn.tsv]
  set wall 0
  foreach ph $O(-phases) { if {[file exists $d/$ph/wall.txt]} { set g [open $d/$ph/wall.txt]; set wall [expr {$wall + [string trim [read $g]]}]; close $g } }
  foreach r $reads { lappend all [concat [list $c $t $v $O(-wwl) $p $h] [split $r \t]] }
  foreach ph {after_write after_hold} snph {write hold} {
    set n 0; set ok 0; set mg 1e9; set lw 1e9; set ta 0; set td 0; set tsa 0
    foreach r $reads {
      lassign [split $r \t] rph row col bit good m l tac tdv ts
      if {$rph ne $ph} continue
      incr n; incr ok $good
      set m [expr {$m eq "nan" ? -1e9 : $m}]; set l [expr {$l eq "nan" ? -1e9 : $l}]
      if {!$good} { set m [expr {min($m, 0.0)}] }
      set mg [expr {min($mg, $m)}]; set lw [expr {min($lw, $l)}]
      if {$good} { set ta [expr {max($ta, $tac)}]; set tsa [expr {max($tsa, $ts)}] }
      if {$tdv > 0} { set td [expr {max($td, $tdv)}] }
    }
    if {$n == 0} continue
    # storage-node levels the reads saw: at the end of the write deck (after_write) or of the hold deck (after_hold)
    set v1 9; set v0 -9
    foreach s $sn {
      lassign [split $s \t] sph row col bit x
      if {$sph ne $snph} continue
      if {$bit} { set v1 [expr {min($v1, $x)}] } else { set v0 [expr {max($v0, $x)}] }
    }
    set mgf [expr {$mg < -1e8 ? "<0" : [format %.1f $mg]}]
    set pass [expr {$ok == $n && $mg >= $LIMV ? "yes" : "no"}]
    lappend sum [list $c $t $v $O(-wwl) $p [expr {$ph eq "after_hold" ? $h : 0}] [expr {$ph eq "after_hold" ? $ret : "-"}] $ph $ok $n $mgf \
      [expr {$lw < -1e8 ? "nan" : [format %.1f $lw]}] [expr {$ok ? [format %.3f $ta] : "-"}] [format %.3f $td] [expr {$ok ? [format %.3f $tsa] : "-"}] \
      [expr {$v1 == 9 ? "-" : [format %.4f $v1]}] [expr {$v0 == -9 ? "-" : [format %.4f $v0]}] $O(-blocks) $O(-fault) [format %.0f $wall] $pass]
  }
  if {![llength $reads]} {
    lappend sum [list $c $t $v $O(-wwl) $p $h $ret none 0 0 <0 nan - - - - - $O(-blocks) $O(-fault) [format %.0f $wall] no]
    puts stderr "ar_run: chain $c $t $v $p gave no reads ([string trim [exec tail -n 2 $d/chain.log]])"
  }
}
proc wtsv {file hdr rows} {
  file mkdir [file dirname $file]
  set o [open $file.tmp w]; puts $o [join $hdr \t]; foreach r $rows { puts $o [join $r \t] }; close $o
  file rename -force $file.tmp $file
}
wtsv $O(-out) {corner temp_C vdd wwl pattern hold_us phase row col bit ok margin_mV line_mV t_access_ns t_dev_ns t_sa_ns wrong_max_V} $all
wtsv $O(-summary) {corner temp_C vdd wwl pattern hold_us retention_us phase bits_ok bits min_margin_mV min_line_mV t_access_max_ns t_dev_max_ns t_sa_max_ns v1_min_V v0_max_V blocks fault wall_s pass} $sum
puts "ar_run: [llength $all] reads, limit read_margin >= $LIMV mV -> $O(-out), $O(-summary)"
