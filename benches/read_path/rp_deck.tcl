#!/usr/bin/env tclsh
# rp_deck.tcl - writes one ngspice deck of the read-path bench (docs/read_path.md) for one netlist view and one
# corner; conditions (temperature, VDD) and stored states loop inside the one ngspice process (alterparam +
# reset re-evaluate the parameters; the model library is read once).
#
# Bench: three flat 16-row columns (benches/retention/prep_netlist.tcl output, subckt gca_col16_ret with the 16
# storage nodes as ports): XM the read column (row 5 selected), XR the reference column (its RBL is RBL_ref's
# load, every cell holds a weak '0', no row selected), XP the replica column (every cell a strong '1', row 5's
# RWL fires with the read). Each RBL has its rp_pre precharge; rp_ref (NEQ equalizers + reference read device)
# on RBLREF; rp_sae on RBLREP gives SAE; the sense amplifier (sa_dut, the sign-off cell's netlist) compares RBL
# (INP) with RBLREF (INN): a '0' (RBL high) gives QP, a '1' gives QM.
# Ideal, in the bench only: VDD source; PC, EQ/EQB, RWL, WWL (held at VDD) and WBL (0) stimuli (voltage
# sources with 100 ps edges, no driver resistance); the initial storage-node levels (.ic, then floating).
# Timing (ns): PC falls and EQ rises 0.2-0.3 (cycle start t0 = 0.2), RWL (selected row, replica row, reference)
# falls 0.3-0.4; at TR RWL rises (TR..TR+0.1), PC rises and EQ falls (TR+0.1..TR+0.2); window to TR+TW.
# Output lines: RP view corner T vdd data vsel vbg trwl tsae vrbl vref vrep tq wrongmax tpre ...  (-1 = not
# reached: the evaluator writes it censored).
# usage: tclsh rp_deck.tcl -view sch|rcx -corner C -col COL.spice -sa SA.spice -out DECK.spice
#          -conds {{T VDD} ...} -states {{data vsel vbg} ...}  [-neq 4] [-fault none|sae_short|rep_cut]
#          [-tr 6] [-tw 4] [-pdk DIR] [-sizes {PREW 1 ...}]
#   vsel/vbg may be written relative to VDD as "vdd+0.25", "vdd-0.3".
set here [file dirname [file normalize [info script]]]
proc die {m} { puts stderr "rp_deck: $m"; exit 2 }
array set O {-view sch -corner tt -neq 4 -fault none -tr 6 -tw 4 -conds {{27 1.8}} -states {{0 0.9 0.8} {1 vdd+0.25 vdd}} -sizes {}}
set O(-pdk) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
if {[llength $argv] % 2} { die "odd argument list: $argv" }
foreach {k v} $argv { if {![info exists O($k)] && $k ni {-col -sa -out}} { die "unknown option $k" }; set O($k) $v }
foreach k {-col -sa -out} { if {![info exists O($k)]} { die "missing $k" } }
foreach k {-col -sa} { if {![file readable $O($k)]} { die "no file $O($k) ($k)" } }
if {$O(-corner) ni {tt ss ff sf fs}} { die "unknown corner '$O(-corner)' (tt ss ff sf fs)" }
if {$O(-view) ni {sch rcx}} { die "unknown view '$O(-view)' (sch rcx)" }
if {$O(-fault) ni {none sae_short rep_cut}} { die "unknown fault '$O(-fault)' (none sae_short rep_cut)" }
if {![string is integer -strict $O(-neq)] || $O(-neq) < 1 || $O(-neq) > 8} { die "bad -neq '$O(-neq)' (1..8)" }
foreach c $O(-conds) {
  lassign $c t v
  if {![string is double -strict $t] || ![string is double -strict $v] || $v < 1.0 || $v > 2.2} { die "bad condition '$c' ({T VDD})" }
}
# block sizes (um): precharge W, equalizer p/n W and L, first inverter W
set S [dict create PREW 1 EQPW 1 EQPL 0.5 EQNW 0.42 EQNL 2 I1PW 0.42 I1PL 0.15 I1NW 1 ISOW 1 CHW 4 CHL 3 CREPW 4 CREPL 7 RDL 1.1]
foreach {k v} $O(-sizes) { if {![dict exists $S $k]} { die "unknown size '$k'" }; dict set S $k $v }
set f [open [file join $here rp_blocks.spice]]; set blk [read $f]; close $f
set eq {}
for {set i 1} {$i <= $O(-neq)} {incr i} { lappend eq "XE$i E EQ EQB VDD VSS rp_eq" }
set blk [string map [list @EQINST@ [join $eq \n]] $blk]
set ch {}
if {[dict get $S CHW] > 0} { foreach n {INP INN} { append ch "XC$n VSS $n VSS VSS sky130_fd_pr__nfet_01v8 L=[dict get $S CHL] W=[dict get $S CHW] nf=1 m=1\n" } }
set blk [string map [list @CHOLD@ $ch] $blk]
dict for {k v} $S { set blk [string map [list @$k@ $v] $blk] }
if {$O(-fault) eq "sae_short"} {
  # planted fault: the replica's delay path cut short - SAE taken from the first inverter's output through one
  # inverter (N1 -> SAE) instead of two, and the replica bit line loaded by a second selected '1' cell
  # planted fault: the delay path cut short - SAE taken from the third inverter (with the isolation), the
  # last two inverters and the replica load capacitor bypassed
  set blk [string map {"XP5 SAE N4 " "XP5 SAEx N4 " "XN5 SAE N4 " "XN5 SAEx N4 " "XP3 ISOB ISO " "XP3 ISOB ISO " "XCR VSS RBLREP" "XCR VSS CRx"} $blk]
  set blk [string map {".ends rp_sae" "Rsh ISOB SAE 1\n.ends rp_sae"} $blk]
  append blk "\n* fault sae_short: SAE = ISOB (inverters 4-5 and the replica load cut)\n"
}

set tr $O(-tr); set tend [expr {$tr + $O(-tw)}]
set o [open $O(-out).tmp w]
puts $o "* read-path bench: view $O(-view) corner $O(-corner) neq $O(-neq) fault $O(-fault) (benches/read_path/rp_deck.tcl)"
puts $o ".lib $O(-pdk)/sky130A/libs.tech/combined/sky130.lib.spice $O(-corner)"
puts $o ".include [file normalize $O(-col)]"
puts $o ".include [file normalize $O(-sa)]"
puts $o $blk
puts $o ".param vdd=1.8 vsel=0.9 vbg=0.8 vwl=-0.3"
puts $o ".option gmin=1e-15 method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-17"
puts $o "VDD vdd 0 {vdd}"
puts $o "VSS vss 0 0"
set pc [format "pwl(0 {vdd} 0.2n {vdd} 0.3n 0 %sn 0 %sn {vdd})" [expr {$tr+0.1}] [expr {$tr+0.2}]]
# equalizers on with the precharge; the reference cell's write gate WREF rises with PC's fall (0.2-0.3 ns), the
# equalizers turn off after it (0.35-0.45 ns) and back on, with WREF low again, in the restore
set wref [format "pwl(0 {vwl} 0.2n {vwl} 0.3n {vdd} %sn {vdd} %sn {vwl})" [expr {$tr+0.1}] [expr {$tr+0.2}]]
set eqs [format "pwl(0 {vdd} 0.35n {vdd} 0.45n 0 %sn 0 %sn {vdd})" [expr {$tr+0.1}] [expr {$tr+0.2}]]
set eqb [format "pwl(0 0 0.35n 0 0.45n {vdd} %sn {vdd} %sn 0)" [expr {$tr+0.1}] [expr {$tr+0.2}]]
set rwl [format "pwl(0 {vdd} 0.3n {vdd} 0.4n 0 %sn 0 %sn {vdd})" $tr [expr {$tr+0.1}]]
puts $o "VPC pc 0 $pc\nVEQ eq 0 $eqs\nVEQB eqb 0 $eqb\nVWREF wref 0 $wref\nVRWL rwls 0 $rwl"
puts $o "VWBL wbl 0 0"
# columns: pins WWL0..15 RWL0..15 WBL0 RBL0 VDD VSS SN0..15
proc colinst {name rwlsel rbl snp {rows 5}} {
  set p {}
  for {set i 0} {$i < 16} {incr i} { lappend p vdd }
  for {set i 0} {$i < 16} {incr i} { lappend p [expr {$i in $rows && $rwlsel ne "" ? $rwlsel : "vdd"}] }
  lappend p wbl $rbl vdd vss
  for {set i 0} {$i < 16} {incr i} { lappend p ${snp}$i }
  return "$name [join $p] gca_col16_ret"
}
puts $o [colinst XM rwls rbl sm]
puts $o [colinst XR "" rblref sr]
set reprows [expr {$O(-fault) eq "rep_cut" ? {3 5 7 9} : {5}}]
if {$O(-fault) eq "rep_cut"} {
  # planted fault: replica cut short - four replica rows fire instead of one (enable early)
  puts $o "* fault rep_cut: replica rows 3 5 7 9 on the read word line"
  puts $o [colinst XP rwls rblrep sp {3 5 7 9}]
} else {
  puts $o [colinst XP rwls rblrep sp]
}
puts $o "XPM rbl pc vdd vss rp_pre\nXPR rblref pc vdd vss rp_pre\nXPP rblrep pc vdd vss rp_pre"
puts $o "XREF rblref rwls eq eqb wref snref vdd vss rp_ref"
puts $o "XSAE rblrep sae iso isob vdd vss rp_sae"
if {[dict get $S ISOW] > 0} {
  puts $o "XISO rbl rblref inp inn iso isob vdd vss rp_iso"
  puts $o "XSA sae inp inn qp qm outp outm vdd vss sa_dut"
} else {
  puts $o "XSA sae rbl rblref qp qm outp outm vdd vss sa_dut"
}
set ic {}
for {set i 0} {$i < 16} {incr i} {
  lappend ic "v(sm$i)=[expr {$i == 5 ? "{vsel}" : "{vbg}"}]" "v(sr$i)=0.8" "v(sp$i)=[expr {$i in $reprows ? "{vdd}" : "0.8"}]"
}
puts $o ".ic [join $ic]"
puts $o ".control\nset noaskquit\noption temp=27"
foreach c $O(-conds) {
  lassign $c t v
  foreach st $O(-states) {
    lassign $st data vsel vbg
    set vs [expr [string map [list vdd $v] $vsel]]; set vb [expr [string map [list vdd $v] $vbg]]
    set vh [expr {$v/2.0}]
    set good [expr {$data ? "qm" : "qp"}]; set bad [expr {$data ? "qp" : "qm"}]
    puts $o "alterparam vdd=$v\nalterparam vsel=$vs\nalterparam vbg=$vb\nreset\noption temp=$t"
    puts $o "tran 5p [expr {$tend}]n 0 20p"
    foreach x {trwl tsae vrbl vref vrep tq wmax v0 v0r v0p tp1 tp2 tp3 tp4 qdd vsnref vinp vinn} { puts $o "let $x = -1" }
    puts $o "meas tran trwl when v(rwls)=$vh fall=1"
    puts $o "meas tran tsae when v(sae)=$vh rise=1"
    puts $o "meas tran vrbl find v(rbl) at=\$&tsae"
    puts $o "meas tran vref find v(rblref) at=\$&tsae"
    puts $o "meas tran vrep find v(rblrep) at=\$&tsae"
    puts $o "meas tran vsnref find v(snref) at=\$&tsae"
    if {[dict get $S ISOW] > 0} { set ip inp; set in inn } else { set ip rbl; set in rblref }
    puts $o "meas tran vinp find v($ip) at=\$&tsae\nmeas tran vinn find v($in) at=\$&tsae"
    puts $o "meas tran tq when v($good)=$vh rise=1"
    puts $o "meas tran wmax max v($bad) from=0.3n to=${tr}n"
    puts $o "meas tran v0 find v(rbl) at=0.15n\nmeas tran v0r find v(rblref) at=0.15n\nmeas tran v0p find v(rblrep) at=0.15n"
    puts $o "let t1 = v0 - 0.05\nlet t2 = v0r - 0.05\nlet t3 = v0p - 0.05"
    puts $o "meas tran tp1 when v(rbl)=\$&t1 rise=1 td=${tr}n"
    puts $o "meas tran tp2 when v(rblref)=\$&t2 rise=1 td=${tr}n"
    puts $o "meas tran tp3 when v(rblrep)=\$&t3 rise=1 td=${tr}n"
    puts $o "meas tran tp4 when v(sae)=$vh fall=1 td=${tr}n"
    puts $o "meas tran qdd integ i(vdd) from=0 to=${tend}n"
    puts $o "echo RP $O(-view) $O(-corner) $t $v $data $vs $vb \$&trwl \$&tsae \$&vrbl \$&vref \$&vrep \$&tq \$&wmax \$&v0 \$&v0r \$&v0p \$&tp1 \$&tp2 \$&tp3 \$&tp4 \$&qdd \$&vsnref $tr $tend \$&vinp \$&vinn"
    puts $o "destroy all"
  }
}
puts $o "quit\n.endc\n.end"
close $o
file rename -force $O(-out).tmp $O(-out)
