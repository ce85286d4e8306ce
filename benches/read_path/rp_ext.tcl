#!/usr/bin/env tclsh
# rp_ext.tcl - the read-path bench (rp_deck.tcl, unchanged) with the read-path blocks replaced by their extracted
# layouts (blocks/rp_*.tcl, signoff/extract_rc.sh; docs/read_path_layout.md), beside the same bench with the
# schematic blocks of rp_blocks.spice. Both use the extracted 16-row column and the extracted sense amplifier.
# In the ext view: rp_pre, rp_bleq (+ its VSS pin, the guard ring), rp_ref, rp_sae, rp_iso are the extracted cells
# (same subcircuit names and pins), and the replica column is the extracted rp_rep (its own ties hold the levels:
# the top row a strong '1', the rest '0'; no .ic on its storage nodes) instead of a bench column with row 5 set to
# '1' by .ic. Decks go to RUN/blk/rcx_C and RUN/ext/rcx_C, evaluation by rp_run.tcl -evalonly.
# usage: tclsh rp_ext.tcl -run DIR -extdir build/extract -colrcx COL.spice -sarcx SA.spice -corners "tt ss ff"
#          -temps "27" -vdds "1.8" -states {...} [-jobs 2] -out REPORT.tsv [-measured MEASURED.tsv] [-deckonly 1]
# -deckonly 1: write the decks (RUN/KIND/rcx_C/deck.spice) and stop, nothing run (benches/read_path/cace/mk_bench.tcl
# makes the CACE datasheets' bench from the ext deck).
# -measured: rows read_cycle and read_margin per corner and temperature (worst over VDD and the stored states) with
# the EXTRACTED blocks (the figure held by signoff/spec_check.tcl), the schematic-block figure in column
# `schematic`; a condition with a wrong read gives a censored read_cycle (">TR+TPRE") and a margin <= 0.
set here [file dirname [file normalize [info script]]]
source [file join $here .. spiceinit.tcl]
source [file join $here rp_extblocks.tcl]
proc die {m} { puts stderr "rp_ext: $m"; exit 2 }
array set O {-deckonly 0 -run {} -extdir build/extract -colrcx {} -sarcx {} -corners {tt ss ff} -temps 27 -vdds 1.8 -jobs 2 -out {} -measured {} -extcells {rp_pre rp_bleq rp_ref rp_sae rp_iso rp_rep} -kinds {blk ext}
  -states {{0 0.9 0.8} {1 vdd vdd+0.25}}}
foreach {k v} $argv { if {![info exists O($k)]} { die "unknown option $k" }; set O($k) $v }
foreach k [expr {$O(-deckonly) ? {-run -colrcx -sarcx} : {-run -colrcx -sarcx -out}}] { if {$O($k) eq ""} { die "missing $k" } }
set cells {rp_pre rp_bleq rp_ref rp_sae rp_iso rp_rep}
# -extcells: the blocks taken extracted in the ext view (default all; a subset traces a shift to one block)
foreach c $O(-extcells) { if {$c ni $cells} { die "unknown -extcells entry '$c' ($cells)" } }
foreach k $O(-kinds) { if {$k ni {blk ext}} { die "unknown -kinds entry '$k' (blk ext)" } }
if {$O(-measured) ne "" && $O(-kinds) ne {blk ext}} { die "-measured needs -kinds {blk ext}" }
foreach c $cells { if {![file readable $O(-extdir)/$c/${c}_rcx.spice]} { die "no extracted $c ($O(-extdir)/$c/${c}_rcx.spice)" } }
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set conds {}
foreach t $O(-temps) { foreach v $O(-vdds) { lappend conds [list $t $v] } }
# the extracted subcircuits' port lists (Magic's order), read once; the ext decks connect the blocks by port name
if {[catch {rp_ext_ports $O(-extdir) $O(-extcells)} EP]} { die $EP }
set dirs {}
foreach kind $O(-kinds) {
  foreach c $O(-corners) {
    set d [file join $O(-run) $kind rcx_$c]
    file delete -force $d; file mkdir $d
    spiceinit $d $pdk
    if {[catch {exec tclsh [file join $here rp_deck.tcl] -view rcx -corner $c -col $O(-colrcx) -sa $O(-sarcx) \
        -out $d/deck.spice -conds $conds -states $O(-states) -pdk $pdk} msg]} { die "rp_deck ($c): $msg" }
    if {$kind eq "ext"} {
      set f [open $d/deck.spice]; set txt [read $f]; close $f
      if {[catch {rp_sch_blocks $txt} r]} { die "$r in $d/deck.spice" }
      lassign $r a b sch
      set keep [rp_keep_sch $sch $O(-extcells)]
      set inc [join [lmap x $O(-extcells) { string cat ".include " [file normalize $O(-extdir)/$x/${x}_rcx.spice] }] \n]
      append inc \n [join $keep \n]
      set txt [string cat [string range $txt 0 $a-1] "* read-path blocks: extracted layouts ($O(-extcells)), the others as drawn in rp_blocks.spice\n" $inc [string range $txt [expr {$b + 13}] end]]
      # instance pins by NAME: the extracted subcircuit's port order is Magic's (e.g. a guard-ring VSS first), the
      # bench instance follows rp_blocks.spice; a port the schematic block lacks (rp_bleq's ring VSS) goes to vss
      set SP [rp_sch_ports $sch]
      set n 0
      set out {}
      foreach l [split $txt \n] {
        set cn [expr {[string match "X*" $l] && ![catch {lindex $l end} x] ? $x : ""}]
        if {$cn in $O(-extcells) && [dict exists $SP $cn]} {
          if {[catch {rp_pin_nets $cn [lrange $l 1 end-1] $SP $EP} nets]} { die $nets }
          set l "[lindex $l 0] [join $nets] $cn"
        }
        if {[string match "XBLEQ *" $l]} { incr n }
        if {"rp_rep" in $O(-extcells)} {
          if {[string match "XP *gca_col16_ret" $l]} { set l "XP rblrep rwlr vdd vss rp_rep"; incr n }
          if {[string match ".ic *" $l]} { set l [join [lsearch -all -inline -not -glob $l "v(sp*"]]; incr n }
        } elseif {[string match "XP *gca_col16_ret" $l] || [string match ".ic *" $l]} { incr n }
        lappend out $l
      }
      if {$n != 3} { die "deck layout changed: $n of 3 substitutions in $d/deck.spice" }
      set f [open $d/deck.spice w]; puts $f [join $out \n]; close $f
    }
    lappend dirs $d
  }
}
if {$O(-deckonly)} { puts "rp_ext: decks in [join $dirs { }]"; exit 0 }
source [file join $here rp_jobs.tcl]
source [file join $here rp_worst.tcl]
rp_run_decks $dirs $O(-jobs)
foreach kind $O(-kinds) {
  exec tclsh [file join $here rp_run.tcl] -run [file join $O(-run) $kind] -evalonly 1 -views rcx -corners $O(-corners) \
    -temps $O(-temps) -vdds $O(-vdds) -states $O(-states) -colrcx $O(-colrcx) -sarcx $O(-sarcx) \
    -out [file join $O(-run) $kind rows.tsv] -summary [file join $O(-run) $kind summary.tsv]
}
# report: per corner, condition and state, the schematic-block figure beside the extracted-block one
proc rd {f} { if {![file exists $f]} { return {} }; set h [open $f]; set l [lrange [split [string trim [read $h]] \n] 1 end]; close $h; return $l }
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
if {$O(-measured) ne ""} {
  # summary.tsv: view corner temp_C vdd all_ok min_margin_mV read_cycle_ns energy_pJ_max replica_delay_ns
  # t_pre_meas_ns eq_res_mV ref_gap_mV
  set cens ">8.5"
  foreach kind $O(-kinds) {
    foreach r [rd [file join $O(-run) $kind summary.tsv]] {
      lassign [split $r \t] v c t vdd ok mg rc e td tpm eqres rgap
      set rc [expr {$ok ? $rc : $cens}]
      set mg [expr {$mg < -1e8 ? -1e9 : ($ok ? $mg : min($mg, 0.0))}]
      set k $kind,$c,$t
      if {![info exists RC($k)] || [rp_rank $rc] > [rp_rank $RC($k)]} { set RC($k) $rc; set RCV($k) $vdd }
      if {![info exists MG($k)] || $mg < $MG($k)} { set MG($k) $mg; set MGV($k) $vdd }
      # the worst (largest / censored / missing) of the times and the residual, the smallest gap; nan loses
      foreach {a x big} [list TD $td 1 TP $tpm 1 EQ $eqres 1 RG $rgap 0] {
        set w ""; if {[info exists ${a}($k)]} { set w [set ${a}($k)] }
        if {[rp_worse $w $x $big]} { set ${a}($k) $x; set ${a}V($k) $vdd }
      }
    }
  }
  proc mf {x} { expr {$x < -1e8 ? "<0" : [format %.1f $x]} }
  file mkdir [file dirname $O(-measured)]
  set o [open $O(-measured).tmp w]
  puts $o [join {parameter corner temp_C measured unit source schematic vdd_worst detail} \t]
  set rows {}
  foreach c $O(-corners) {
    foreach t $O(-temps) {
      if {![info exists RC(ext,$c,$t)]} { close $o; file delete $O(-measured).tmp; die "no extracted-block result for $c $t C" }
      set sb [expr {[info exists RC(blk,$c,$t)] ? $RC(blk,$c,$t) : "-"}]
      set sm [expr {[info exists MG(blk,$c,$t)] ? [mf $MG(blk,$c,$t)] : "-"}]
      lappend rows [list read_cycle $c $t $RC(ext,$c,$t) ns benches/read_path/rp_ext.tcl:extracted-blocks $sb $RCV(ext,$c,$t) \
        "extracted blocks + column + SA; schematic = rp_blocks.spice blocks on the same extracted column"]
      lappend rows [list read_margin $c $t [mf $MG(ext,$c,$t)] mV benches/read_path/rp_ext.tcl:extracted-blocks $sm $MGV(ext,$c,$t) \
        "worst of VDD and stored states, differential at the latch inputs at SAE"]
      # the block rows (spec/derived/rp_pre.tsv, rp_bleq.tsv, rp_sae.tsv, rp_ref.tsv) on the same runs
      foreach {par a unit det} {
        rbl_precharge_time TP ns "restore start to the last moment a line is > 50 mV off VDD, after cycle 1 (a '1' read 7 ns)"
        rbl_eq_residual EQ mV "|RBL - RBL_ref| at PC's fall after cycle 1's precharge"
        sae_delay TD ns "RWL at VDD/2 to SAE at VDD/2, the replica delay"
        ref_line_gap RG mV "RBL_ref between the '0' and '1' lines at SAE (smaller of the two gaps)"
      } {
        # (not an expr ternary: expr turns a "nan" string into a NaN and fails)
        set sv -; if {[info exists ${a}(blk,$c,$t)]} { set sv [set ${a}(blk,$c,$t)] }
        set ev [set ${a}(ext,$c,$t)]
        # a missing gap is written "<0" (as read_margin's)
        if {$a eq "RG"} { foreach v {ev sv} { if {[set $v] eq "nan"} { set $v <0 } elseif {[set $v] ne "-"} { set $v [mf [set $v]] } } }
        lappend rows [list $par $c $t $ev $unit benches/read_path/rp_ext.tcl:extracted-blocks $sv [set ${a}V(ext,$c,$t)] \
          "worst of VDD and stored states; $det"]
      }
    }
  }
  foreach r [lsort -index 0 $rows] { puts $o [join $r \t] }
  close $o; file rename -force $O(-measured).tmp $O(-measured)
  puts "rp_ext: -> $O(-measured)"
}
