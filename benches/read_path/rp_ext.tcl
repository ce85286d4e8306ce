#!/usr/bin/env tclsh
# rp_ext.tcl - the read-path bench (rp_deck.tcl, unchanged) with the read-path blocks replaced by their extracted
# layouts (blocks/rp_*.tcl, signoff/extract_rc.sh; docs/read_path_layout.md), beside the same bench with the
# schematic blocks of rp_blocks.spice. Both use the extracted 16-row column and the extracted sense amplifier.
# In the ext view: rp_pre, rp_bleq (+ its VSS pin, the guard ring), rp_ref, rp_sae, rp_iso are the extracted cells
# (same subcircuit names and pins), and the replica column is the extracted rp_rep (its own ties hold the levels:
# the top row a strong '1', the rest '0'; no .ic on its storage nodes) instead of a bench column with row 5 set to
# '1' by .ic. Decks go to RUN/blk/rcx_C and RUN/ext/rcx_C, evaluation by rp_run.tcl -evalonly.
# usage: tclsh rp_ext.tcl -run DIR -extdir build/extract -colrcx COL.spice -sarcx SA.spice -corners "tt ss ff"
#          -temps "27" -vdds "1.8" -states {...} [-jobs 2] -out REPORT.tsv
set here [file dirname [file normalize [info script]]]
proc die {m} { puts stderr "rp_ext: $m"; exit 2 }
array set O {-run {} -extdir build/extract -colrcx {} -sarcx {} -corners {tt ss ff} -temps 27 -vdds 1.8 -jobs 2 -out {}
  -states {{0 0.9 0.8} {1 vdd vdd+0.25}}}
foreach {k v} $argv { if {![info exists O($k)]} { die "unknown option $k" }; set O($k) $v }
foreach k {-run -colrcx -sarcx -out} { if {$O($k) eq ""} { die "missing $k" } }
set cells {rp_pre rp_bleq rp_ref rp_sae rp_iso rp_rep}
foreach c $cells { if {![file readable $O(-extdir)/$c/${c}_rcx.spice]} { die "no extracted $c ($O(-extdir)/$c/${c}_rcx.spice)" } }
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set conds {}
foreach t $O(-temps) { foreach v $O(-vdds) { lappend conds [list $t $v] } }
set dirs {}
foreach kind {blk ext} {
  foreach c $O(-corners) {
    set d [file join $O(-run) $kind rcx_$c]
    file delete -force $d; file mkdir $d
    file copy -force $pdk/sky130A/libs.tech/ngspice/spinit $d/.spiceinit
    if {[catch {exec tclsh [file join $here rp_deck.tcl] -view rcx -corner $c -col $O(-colrcx) -sa $O(-sarcx) \
        -out $d/deck.spice -conds $conds -states $O(-states) -pdk $pdk} msg]} { die "rp_deck ($c): $msg" }
    if {$kind eq "ext"} {
      set f [open $d/deck.spice]; set txt [read $f]; close $f
      set a [string first ".subckt rp_pre " $txt]; set b [string first ".ends rp_bleq" $txt]
      if {$a < 0 || $b < 0} { die "deck layout changed: no rp_pre .. rp_bleq block in $d/deck.spice" }
      set inc [join [lmap x $cells { string cat ".include " [file normalize $O(-extdir)/$x/${x}_rcx.spice] }] \n]
      set txt [string cat [string range $txt 0 $a-1] "* read-path blocks: extracted layouts\n" $inc [string range $txt [expr {$b + 13}] end]]
      set n 0
      set out {}
      foreach l [split $txt \n] {
        if {[string match "XBLEQ *" $l]} { set l "XBLEQ vss [lrange $l 1 end]"; incr n }
        if {[string match "XP *gca_col16_ret" $l]} { set l "XP rblrep rwlr vdd vss rp_rep"; incr n }
        if {[string match ".ic *" $l]} { set l [join [lsearch -all -inline -not -glob $l "v(sp*"]]; incr n }
        lappend out $l
      }
      if {$n != 3} { die "deck layout changed: $n of 3 substitutions in $d/deck.spice" }
      set f [open $d/deck.spice w]; puts $f [join $out \n]; close $f
    }
    lappend dirs $d
  }
}
set running {}
while {[llength $dirs] || [llength $running]} {
  while {[llength $dirs] && [llength $running] < $O(-jobs)} {
    set d [lindex $dirs 0]; set dirs [lrange $dirs 1 end]
    lappend running [exec sh -c "cd '$d' && OMP_NUM_THREADS=1 exec ngspice -b deck.spice > ngspice.out 2> ngspice.err" &]
  }
  after 500
  set running [lmap p $running { expr {[file exists /proc/$p] && ![catch {exec ps -o stat= -p $p} st] && ![string match Z* [string trim $st]] ? $p : [continue]} }]
}
foreach kind {blk ext} {
  exec tclsh [file join $here rp_run.tcl] -run [file join $O(-run) $kind] -evalonly 1 -views rcx -corners $O(-corners) \
    -temps $O(-temps) -vdds $O(-vdds) -states $O(-states) -colrcx $O(-colrcx) -sarcx $O(-sarcx) \
    -out [file join $O(-run) $kind rows.tsv] -summary [file join $O(-run) $kind summary.tsv]
}
# report: per corner, condition and state, the schematic-block figure beside the extracted-block one
proc rd {f} { set h [open $f]; set l [lrange [split [string trim [read $h]] \n] 1 end]; close $h; return $l }
set B [dict create]
foreach r [rd [file join $O(-run) blk rows.tsv]] { set r [split $r \t]; dict set B [lrange $r 1 6] $r }
file mkdir [file dirname $O(-out)]
set o [open $O(-out).tmp w]
puts $o [join {corner temp_C vdd data vsel vbg ok_blk ok_ext margin_mV_blk margin_mV_ext t_dev_ns_blk t_dev_ns_ext t_sa_ns_blk t_sa_ns_ext read_cycle_ns_blk read_cycle_ns_ext energy_pJ_blk energy_pJ_ext vsnref_blk vsnref_ext} \t]
foreach r [rd [file join $O(-run) ext rows.tsv]] {
  set r [split $r \t]; set k [lrange $r 1 6]
  set b [expr {[dict exists $B $k] ? [dict get $B $k] : [lrepeat 21 ?]}]
  set row $k
  foreach i {7 8 14 15 17 18 19} { lappend row [lindex $b $i] [lindex $r $i] }
  puts $o [join $row \t]
}
close $o; file rename -force $O(-out).tmp $O(-out)
puts "rp_ext: -> $O(-out)"
