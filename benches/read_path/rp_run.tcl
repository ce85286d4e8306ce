#!/usr/bin/env tclsh
# rp_run.tcl - runs the read-path bench (rp_deck.tcl) for a set of views x corners, JOBS ngspice processes at a
# time (one per view x corner; temperatures, supplies and stored states loop inside it), and evaluates it.
#
# usage: tclsh rp_run.tcl -run DIR -views "rcx sch" -corners "tt ss ff" -temps "27 85" -vdds "1.62 1.8 1.98"
#          -colsch COL_SCH.spice -colrcx COL_RCX.spice -sasch SA_SCH.spice -sarcx SA_RCX.spice
#          [-jobs 2] [-fault none|sae_short|rep_cut] [-states {...}] [-out ROWS.tsv] [-measured M.tsv]
#          [-summary S.tsv] [-tr 9] [-tw 4]
# Stored states (data vsel vbg; the selected cell's storage node and the 15 others of its column, V):
#   '0' fresh 0.9 / aged 1.2 (the weak '0' written by the pfet at 0.7-0.9 V, +0.3 V, the retention criterion's
#   droop), background '0' (0.8 V, nothing pulls RBL up); '1' fresh VDD+0.25 (the write release kick) / aged
#   VDD-0.3 (retention criterion) with every other cell a fresh '1' (the strongest pull-up of RBL by the
#   unselected cells), and '1' aged over a '0' background; '0' fresh over a '1' background.
# Per run (condition x state) the evaluator writes: ok (the right output rose past VDD/2, the other stayed below),
# the differential at the sense-amplifier inputs at SAE (signed towards the right answer), the phases (ns):
# t_wl = cycle start (PC release, 0.2 ns) -> RWL at VDD/2, t_dev = RWL -> SAE (the replica delay), t_sa = SAE ->
# output at VDD/2, t_pre = restore start -> every bit line back within 50 mV of its precharge level and SAE
# low; read_cycle = t_wl + t_dev + t_sa + t_pre; energy per read (VDD source charge x VDD over the window).
# A quantity not reached in the simulated window is written censored (">X", X = the window bound).
set here [file dirname [file normalize [info script]]]
source [file join $here .. spiceinit.tcl]
proc die {m} { puts stderr "rp_run: $m"; exit 2 }
array set O {-run {} -views {rcx sch} -corners {tt ss ff} -temps {27 85} -vdds {1.62 1.8 1.98} -jobs 2 -fault none
  -out {} -measured {} -summary {} -tr 7 -tpre 1.5 -neq 4 -colsch {} -colrcx {} -sasch {} -sarcx {} -sizes {} -evalonly 0}
set O(-states) {{0 0.9 0.8} {0 min(1.2,vdd-0.6) 0.8} {1 vdd+0.25 vdd+0.25} {1 vdd-0.3 vdd+0.25} {1 vdd-0.3 0.8} {0 0.9 vdd+0.25}}
if {[llength $argv] % 2} { die "odd argument list" }
foreach {k v} $argv { if {![info exists O($k)]} { die "unknown option $k" }; set O($k) $v }
if {$O(-run) eq ""} { die "missing -run DIR" }
foreach c $O(-corners) { if {$c ni {tt ss ff sf fs}} { die "unknown corner '$c' (tt ss ff sf fs)" } }
foreach v $O(-views) {
  if {$v ni {sch rcx}} { die "unknown view '$v' (sch rcx)" }
  foreach k [list -col$v -sa$v] { if {$O($k) eq "" || ![file readable $O($k)]} { die "missing file for $k: '$O($k)'" } }
}
foreach t $O(-temps) { if {![string is double -strict $t] || $t < -55 || $t > 150} { die "bad temperature '$t'" } }
foreach v $O(-vdds) { if {![string is double -strict $v] || $v < 1.0 || $v > 2.2} { die "bad VDD '$v'" } }
if {![string is integer -strict $O(-jobs)] || $O(-jobs) < 1} { die "bad -jobs '$O(-jobs)'" }
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
file mkdir $O(-run)
set conds {}
foreach t $O(-temps) { foreach v $O(-vdds) { lappend conds [list $t $v] } }
# ---- decks
set todo {}
if {!$O(-evalonly)} {
foreach v $O(-views) {
  foreach c $O(-corners) {
    set d [file join $O(-run) ${v}_$c]
    file delete -force $d; file mkdir $d
    spiceinit $d $pdk
    if {[catch {exec tclsh [file join $here rp_deck.tcl] -view $v -corner $c -col $O(-col$v) -sa $O(-sa$v) \
        -out $d/deck.spice -conds $conds -states $O(-states) -fault $O(-fault) -tr $O(-tr) -tpre $O(-tpre) -neq $O(-neq) \
        -sizes $O(-sizes) -pdk $pdk} msg]} { die "rp_deck ($v $c): $msg" }
    lappend todo $d
  }
}
}
# ---- run, JOBS at a time
source [file join $here rp_jobs.tcl]
source [file join $here rp_worst.tcl]
rp_run_decks $todo $O(-jobs)
# ---- evaluate
proc fmt {f x} { if {$x eq "nan"} { return nan }; format $f $x }
proc num {x} { expr {[string is double -strict $x] ? double($x) : -1} }
set rows {}
set hdr {view corner temp_C vdd data vsel vbg ok margin_mV dsa_mV vrbl vref vrep t_wl t_dev t_sa t_pre read_cycle energy_pJ vsnref pre_short_mV t_pre_meas eq_res_mV ref_gap_mV}
foreach d [glob -nocomplain -directory $O(-run) -type d *_*] {
  set f [open $d/ngspice.out]; set txt [read $f]; close $f
  set n 0
  foreach l [split $txt \n] {
    if {[lindex $l 0] ne "RP"} continue
    incr n
    lassign [lrange $l 1 end] view corner T vdd data vs vb trwl tsae vrbl vref vrep tq wmax v0 v0r v0p vi1 vi2 vi3 tsaeoff qdd vsnref tr tend vinp vinn tc tpre tpm
    foreach x {trwl tsae vrbl vref vrep tq wmax tsaeoff qdd vsnref vinp vinn v0 v0r vi1 vi2 tpm} { set $x [num [set $x]] }
    set half [expr {$vdd/2.0}]
    set t0 [expr {($tc + 0.2)*1e-9}]
    # the latch must have been reset (SAE of cycle 1 low) before cycle 2, and decide right in cycle 2
    set reset [expr {$tsaeoff > 0 && $tsaeoff < $tc*1e-9}]
    set ok [expr {$reset && $tq > 0 && $tsae > 0 && $tq > $tsae && $wmax >= 0 && $wmax < $half}]
    if {$vinp >= 0 && $vinn >= 0 && $tsae > 0} { set dsa [expr {($vinp - $vinn)*1e3}]; set margin [expr {$data ? -$dsa : $dsa}] } else { set dsa nan; set margin nan }
    set twl [expr {$trwl > 0 ? ($trwl - $t0)*1e9 : -1}]
    set tdev [expr {$tsae > 0 && $trwl > 0 ? ($tsae - $trwl)*1e9 : -1}]
    set tsa [expr {$ok ? ($tq - $tsae)*1e9 : -1}]
    # precharge phase: TPRE (given); checked by the evaluated read itself. Also the shortfall of the bit lines
    # at the start of cycle 2 against their idle (DC) level, mV
    set short [format %.0f [expr {1e3*max($vi1 - $v0, $vi2 - $v0r)}]]
    if {$tdev < 0} { set tdev ">[format %.2f [expr {$tr - 0.35}]]" }
    if {$tsa < 0} { set tsa ">[format %.2f [expr {$tr - 0.35}]]" }
    set tpre [format %.2f $tpre]
    # the precharge actually measured after cycle 1 (rbl_precharge_time): restore start (TR + 0.1) to the last
    # moment a line is more than 50 mV off VDD; a line still out at PC's fall (TC + 0.2) is censored
    set pw [expr {$tc + 0.2 - ($tr + 0.1)}]
    if {$tpm < 0} { set tpmeas nan } elseif {$tpm == 0} { set tpmeas 0.000 } elseif {$tpm*1e9 >= $tc + 0.2 - 0.03} {
      set tpmeas ">[format %.2f $pw]" } else { set tpmeas [format %.3f [expr {$tpm*1e9 - ($tr + 0.1)}]] }
    # rbl_eq_residual: |RBL - RBL_ref| when both are released (PC falls, TC + 0.2); ref_line_gap: RBL_ref between
    # the lines at SAE, signed (the '0' line above it, the '1' line below it)
    set eqres nan; set rgap nan
    if {$v0 >= 0 && $v0r >= 0} { set eqres [format %.2f [expr {1e3*abs($v0 - $v0r)}]] }
    if {$tsae > 0} { set rgap [format %.1f [expr {1e3*($data ? $vref - $vrbl : $vrbl - $vref)}]] }
    if {$ok} {
      set rc [format %.3f [expr {$twl + $tdev + $tsa + $tpre}]]
    } else { set rc ">[format %.2f [expr {$tr + $tpre}]]" }
    if {$qdd == -1} { set e nan } else { set e [expr {-$qdd*$vdd*1e12}] }
    lappend rows [list $view $corner $T $vdd $data $vs $vb $ok [fmt %.1f $margin] [fmt %.1f $dsa] [format %.4f $vrbl] [format %.4f $vref] [format %.4f $vrep] \
      [format %.3f $twl] [expr {[string is double $tdev] ? [format %.3f $tdev] : $tdev}] \
      [expr {[string is double $tsa] ? [format %.3f $tsa] : $tsa}] $tpre $rc [fmt %.3f $e] [format %.4f $vsnref] $short $tpmeas $eqres $rgap]
  }
  set want [expr {[llength $conds]*[llength $O(-states)]}]
  if {$n != $want} {
    puts stderr "rp_run: $d: $n of $want runs reported (see $d/ngspice.err)"
    for {set i $n} {$i < $want} {incr i} { lappend rows [list [lindex [split [file tail $d] _] 0] [lindex [split [file tail $d] _] 1] ? ? ? ? ? 0 nan nan nan nan nan -1 -1 -1 -1 ">[expr {$O(-tr)+$O(-tpre)}]" nan nan nan nan nan nan] }
  }
}
set rows [lsort -index 3 -real [lsort -index 2 [lsort -index 1 [lsort -index 0 $rows]]]]
proc writetsv {file hdr rows} {
  set o [open $file.tmp w]; puts $o [join $hdr \t]; foreach r $rows { puts $o [join $r \t] }; close $o
  file rename -force $file.tmp $file
}
set out [expr {$O(-out) ne "" ? $O(-out) : [file join $O(-run) rows.tsv]}]
writetsv $out $hdr $rows
# ---- summary: per view, corner, temperature and VDD (worst over the states)
set sum {}
foreach r $rows {
  lassign $r view corner T vdd data vs vb ok margin dsa vrbl vref vrep twl tdev tsa tpre rc e vsn short tpm eqres rgap
  set k [list $view $corner $T $vdd]
  if {![dict exists $sum $k]} { dict set sum $k [dict create ok 1 margin 1e9 rc 0 rcs 0 e 0 tdev 1e9 tdevmax 0 n 0 tpm {} eqres {} rgap {}] }
  set m [dict get $sum $k]
  dict set m ok [expr {[dict get $m ok] && $ok}]
  if {$margin eq "nan"} { set mg -1e9 } else { set mg $margin }
  if {$mg < [dict get $m margin]} { dict set m margin $mg }
  if {[rp_rank $rc] > [rp_rank [dict get $m rc]]} { dict set m rc $rc }
  if {$e ne "nan" && $e > [dict get $m e]} { dict set m e $e }
  if {[string is double -strict $tdev]} {
    if {$tdev < [dict get $m tdev]} { dict set m tdev $tdev }
    if {$tdev > [dict get $m tdevmax]} { dict set m tdevmax $tdev }
  } else { dict set m tdevc $tdev }
  # precharge time: the longest (a censored or missing one wins); residual: the largest; gap: the smallest
  foreach {key x big} [list tpm $tpm 1 eqres $eqres 1 rgap $rgap 0] {
    if {[rp_worse [dict get $m $key] $x $big]} { dict set m $key $x }
  }
  dict set sum $k $m
}
set srows {}
dict for {k m} $sum {
  set td [expr {[dict exists $m tdevc] ? [dict get $m tdevc] : [dict get $m tdevmax]}]
  lappend srows [list {*}$k [dict get $m ok] [format %.1f [dict get $m margin]] [dict get $m rc] [format %.3f [dict get $m e]] \
    [expr {[string is double -strict $td] ? [format %.3f $td] : $td}] [dict get $m tpm] [dict get $m eqres] [dict get $m rgap]]
}
set sfile [expr {$O(-summary) ne "" ? $O(-summary) : [file join $O(-run) summary.tsv]}]
writetsv $sfile {view corner temp_C vdd all_ok min_margin_mV read_cycle_ns energy_pJ_max replica_delay_ns t_pre_meas_ns eq_res_mV ref_gap_mV} $srows
# ---- measured rows: read_cycle per corner and temperature, worst over VDD and states; a condition with a
# wrong read counts as a failed cycle (">window").
if {$O(-measured) ne ""} {
  file mkdir [file dirname $O(-measured)]
  set o [open $O(-measured).tmp w]
  puts $o [join {parameter corner temp_C measured unit source schematic vdd_worst detail} \t]
  set mrows {}
  set schw {}; set schm {}
  foreach view {sch rcx} {
    foreach c $O(-corners) {
      foreach t $O(-temps) {
        set worst ""; set wv ""; set det ""
        foreach r $srows {
          lassign $r rv rc_ rt rvdd ok mg rcyc e td
          if {$rv ne $view || $rc_ ne $c || $rt != $t} continue
          set x [expr {$ok ? $rcyc : ">[expr {$O(-tr) + $O(-tpre)}]"}]
          if {$worst eq "" || [rp_rank $x] > [rp_rank $worst]} { set worst $x; set wv $rvdd; set det "min margin $mg mV, all_ok $ok" }
        }
        if {$worst eq ""} continue
        # the schematic figures are printed beside the extracted ones (column `schematic`), not held
        if {$view eq "sch"} { dict set schw $c,$t $worst }
        set sw [expr {$view eq "rcx" && [dict exists $schw $c,$t] ? [dict get $schw $c,$t] : "-"}]
        if {$view eq "rcx"} { lappend mrows [list read_cycle $c $t $worst ns benches/read_path/rp_run.tcl:$view $sw $wv $det] }
        # read_margin: the smallest differential at the latch inputs at SAE (signed towards the right answer),
        # worst over VDD and states; a wrong read counts as its (negative or small) differential, "nan" as <0
        set wm ""; set wmv ""
        foreach r $srows {
          lassign $r rv rc_ rt rvdd ok mg
          if {$rv ne $view || $rc_ ne $c || $rt != $t} continue
          set x [expr {$ok ? $mg : min($mg, 0.0)}]
          if {$wm eq "" || $x < $wm} { set wm $x; set wmv $rvdd }
        }
        set wmf [expr {$wm < -1e8 ? "<0" : [format %.1f $wm]}]
        if {$view eq "sch"} { dict set schm $c,$t $wmf }
        set smv [expr {$view eq "rcx" && [dict exists $schm $c,$t] ? [dict get $schm $c,$t] : "-"}]
        if {$view eq "rcx"} { lappend mrows [list read_margin $c $t $wmf mV benches/read_path/rp_run.tcl:$view $smv $wmv "worst of VDD and stored states"] }
        # the block rows (spec/derived/rp_pre.tsv, rp_bleq.tsv, rp_sae.tsv, rp_ref.tsv), worst over VDD
        foreach {par i unit big} {rbl_precharge_time 9 ns 1 rbl_eq_residual 10 mV 1 sae_delay 8 ns 1 ref_line_gap 11 mV 0} {
          set w ""; set wv ""
          foreach r $srows {
            lassign $r rv rc_ rt rvdd
            if {$rv ne $view || $rc_ ne $c || $rt != $t} continue
            set x [lindex $r $i]
            if {[rp_worse $w $x $big]} { set w $x; set wv $rvdd }
          }
          if {$w eq "nan"} { set w [expr {$big ? ">0" : "<0"}] }
          if {$view eq "rcx"} { lappend mrows [list $par $c $t $w $unit benches/read_path/rp_run.tcl:$view - $wv "worst of VDD and stored states"] }
        }
      }
    }
  }
  foreach r [lsort -index 0 $mrows] { puts $o [join $r \t] }
  close $o; file rename -force $O(-measured).tmp $O(-measured)
}
puts "rp_run: [llength $rows] runs -> $out, $sfile"
