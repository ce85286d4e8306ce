#!/usr/bin/env tclsh
# rp_deck.tcl - writes one ngspice deck of the read-path bench (docs/read_path.md) for one netlist view and one
# corner; conditions (temperature, VDD) and stored states loop inside the one ngspice process (alterparam +
# reset re-evaluate the parameters; the model library is read once).
#
# Bench: three flat 16-row columns (benches/retention/prep_netlist.tcl output, subckt gca_col16_ret with the 16
# storage nodes as ports): XM the read column (row 5 under test, row 10 a '1' read in cycle 1), XR the reference
# column (RBL_ref's load, every cell a weak '0', no row selected), XP the replica column (row 5 a strong '1' whose
# RWL fires with every read, the other cells '0'). Each line has its rp_pre precharge; rp_bleq joins the three
# lines during the precharge; rp_ref (NEQ equalizers + reference cell) on RBLREF; rp_sae on RBLREP gives SAE and
# the isolation controls; rp_iso connects RBL/RBLREF to the latch (sa_dut, the sign-off cell's netlist): INP =
# RBL, INN = RBL_ref; a '0' (RBL high) gives QP, a '1' gives QM.
# Ideal, in the bench only: VDD source; PC, EQ/EQB, WREF, RWL stimuli, WWL (held at VDD) and WBL (0) (voltage
# sources with 100 ps edges, no driver resistance); the initial storage-node levels (.ic, then floating).
# Two cycles: cycle 1 from 0, cycle 2 from TC = TR + TPRE (evaluated). In each: PC falls 0.2-0.3 (t0 = start +
# 0.2), WREF rises 0.2-0.3, EQ falls 0.35-0.45, RWL falls 0.3-0.4, RWL rises at TR, PC/EQ/WREF restore
# TR+0.1..+0.2. Output lines: RP view corner T vdd data vsel vbg trwl tsae vrbl vref vrep tq wrongmax v0 v0r v0p
# vidle vidler vidlep tsaeoff qdd vsnref tr tend vinp vinn tc tpre tpm (-1 = not reached; the evaluator censors;
# tpm: the last time in cycle 1's precharge phase at which a line is more than 50 mV off VDD, 0 = never).
# usage: tclsh rp_deck.tcl -view sch|rcx -corner C -col COL.spice -sa SA.spice -out DECK.spice
#          -conds {{T VDD} ...} -states {{data vsel vbg} ...}  [-neq 4] [-fault none|sae_short|rep_cut|pre_weak]
#          [-cellset TSV]  (the block parameter rows; default signoff/cellsets/read_path.tsv)
#          [-tr 7] [-tpre 1.5] [-pdk DIR] [-sizes {NAME VALUE ...}]  (sizes: see `set S` below)
#   vsel/vbg are Tcl expressions of vdd, e.g. "vdd+0.25", "min(1.2,vdd-0.6)".
set here [file dirname [file normalize [info script]]]
proc die {m} { puts stderr "rp_deck: $m"; exit 2 }
array set O {-view sch -corner tt -neq 4 -fault none -tr 7 -tpre 1.5 -tw 0 -conds {{27 1.8}} -states {{0 0.9 0.8} {1 vdd+0.25 vdd}} -sizes {} -cellset {}}
set O(-pdk) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
if {[llength $argv] % 2} { die "odd argument list: $argv" }
foreach {k v} $argv { if {![info exists O($k)] && $k ni {-col -sa -out}} { die "unknown option $k" }; set O($k) $v }
foreach k {-col -sa -out} { if {![info exists O($k)]} { die "missing $k" } }
foreach k {-col -sa} { if {![file readable $O($k)]} { die "no file $O($k) ($k)" } }
if {$O(-corner) ni {tt ss ff sf fs}} { die "unknown corner '$O(-corner)' (tt ss ff sf fs)" }
if {$O(-view) ni {sch rcx}} { die "unknown view '$O(-view)' (sch rcx)" }
if {$O(-fault) ni {none sae_short rep_cut pre_weak}} { die "unknown fault '$O(-fault)' (none sae_short rep_cut pre_weak)" }
if {![string is integer -strict $O(-neq)] || $O(-neq) < 1 || $O(-neq) > 8} { die "bad -neq '$O(-neq)' (1..8)" }
foreach c $O(-conds) {
  lassign $c t v
  if {![string is double -strict $t] || ![string is double -strict $v] || $v < 1.0 || $v > 2.2} { die "bad condition '$c' ({T VDD})" }
}
# block sizes (um): ONE parameter set with the layout. The values come from signoff/cellsets/read_path.tsv, the
# rows from which the block layouts (blocks/rp_*.tcl) are generated and signed off; each generator parameter maps
# to a placeholder of rp_blocks.spice, and a parameter that the netlist draws fixed must equal that fixed value
# (else this script stops naming it). -sizes overrides a placeholder for exploration only (then the schematic no
# longer equals the layout; rp_ext.tcl does not take -sizes).
set map {
  rp_pre  {w PREW l =0.15}
  rp_bleq {w BLEQW l =0.15 nf =2}
  rp_ref  {neq =4 eqpw EQPW eqpl EQPL eqnw EQNW eqnl EQNL ref_ww =0.42 ref_lw =0.25 ref_wr RDW ref_lr RDL}
  rp_rep  {rows =16 cell_params =}
  rp_sae  {i1pw I1PW i1pl I1PL i1nw I1NW i1rpw I1RPW i1rnw I1RNW i2pw I2PW i2nw I2NW i2rpw I2RPW i2rnw I2RNW
           i4pw I4PW i4nw I4NW i3pw I3PW i3nw I3NW i5pw I5PW i5nw I5NW crepw CREPW crepl CREPL l =0.15}
  rp_iso  {isow ISOW prew IPREW pcpw IPCPW pcnw IPCNW chw CHW chl CHL l =0.15 nf =2 iso_nmodel =nfet_01v8_lvt cap_net =SAE}
}
set cs [expr {$O(-cellset) ne "" ? $O(-cellset) : [file normalize [file join $here .. .. signoff cellsets read_path.tsv]]}]
if {[catch {open $cs} f]} { die "cannot read the block parameter set $cs" }
set S [dict create]
foreach line [lrange [split [string trim [read $f]] \n] 1 end] {
  lassign [split $line \t] name fam params
  if {$name ne $fam || ![dict exists $map $name]} continue
  if {[catch {dict size $params}]} { die "$cs: row $name: params '$params' is not a dict" }
  dict for {k v} $params {
    if {![dict exists $map $name $k]} { die "$cs: row $name: parameter '$k' has no place in rp_blocks.spice" }
    set t [dict get $map $name $k]
    if {[string index $t 0] eq "="} {
      if {$v ne [string range $t 1 end]} { die "$cs: row $name: $k=$v but rp_blocks.spice draws it fixed at [string range $t 1 end]" }
    } else { dict set S $t $v }
  }
}
close $f
set need {PREW BLEQW EQPW EQPL EQNW EQNL RDL RDW I1PW I1PL I1NW I1RPW I1RNW I2PW I2NW I2RPW I2RNW I4PW I4NW I3PW I3NW I5PW I5NW
  CREPW CREPL ISOW IPREW IPCPW IPCNW CHW CHL}
foreach k $need { if {![dict exists $S $k]} { die "$cs: no value for $k (give every mapped parameter in its row)" } }
foreach {k v} $O(-sizes) { if {![dict exists $S $k]} { die "unknown size '$k'" }; dict set S $k $v }
# planted fault pre_weak: a key device mis-sized - the precharge pfet (rp_pre, all three lines) at the minimum W
# 0.42 um instead of PREW: the lines come back late (rbl_precharge_time)
if {$O(-fault) eq "pre_weak"} { dict set S PREW 0.42 }
set f [open [file join $here rp_blocks.spice]]; set blk [read $f]; close $f
set eq {}
for {set i 1} {$i <= $O(-neq)} {incr i} { lappend eq "XE$i E EQ EQB VDD VSS rp_eq" }
set blk [string map [list @EQINST@ [join $eq \n]] $blk]
dict for {k v} $S { set blk [string map [list @$k@ $v] $blk] }
if {$O(-fault) eq "sae_short"} {
  # planted fault: the replica's delay path cut short - the sense-enable path's input taken from the replica
  # word line instead of the replica bit line (the replica column and its load bypassed): SAE follows the word
  # line after the gate delays alone, before the bit lines have developed
  append blk "\n* fault sae_short: rp_sae driven from the replica word line (replica column bypassed)\n"
}

set tr $O(-tr); set tpre $O(-tpre); set tc [expr {$tr + $tpre}]; set tend [expr {$tc + $tr}]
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
# two read cycles: cycle 1 (0 .. TC) reads row 10 (a stored '1') so that every bit line is discharged, then
# precharges for TPRE; cycle 2 (TC ..) reads row 5, the cell under test, and is the one evaluated.
# Edges 100 ps. In each cycle (start s): PC falls s+0.2..0.3 (EQ off s+0.35..0.45, WREF up s+0.2..0.3), RWL falls
# s+0.3..0.4, RWL rises s+TR..+0.1, PC/EQ/WREF restore s+TR+0.1..+0.2.
proc wave {hi lo a b c d tc} {
  # level hi, to lo between a and b, back to hi between c and d; repeated at +tc
  set p [list 0 $hi]
  foreach s [list 0 $tc] { foreach {t v} [list $a $hi $b $lo $c $lo $d $hi] { lappend p [format %.3fn [expr {$s+$t}]] $v } }
  return "pwl([join $p])"
}
proc wave1 {hi lo a b c d s} {
  return "pwl(0 $hi [format %.3fn [expr {$s+$a}]] $hi [format %.3fn [expr {$s+$b}]] $lo [format %.3fn [expr {$s+$c}]] $lo [format %.3fn [expr {$s+$d}]] $hi)"
}
set r1 [expr {$tr+0.1}]; set r2 [expr {$tr+0.2}]
puts $o "VPC pc 0 [wave {{vdd}} 0 0.2 0.3 $r1 $r2 $tc]"
# the PMOS precharge's gate: PC's complement (the controller gives both phases, as EQ/EQB)
puts $o "VPCB pcb 0 [wave 0 {{vdd}} 0.2 0.3 $r1 $r2 $tc]"
# equalizers on with the precharge; the reference cell's write gate WREF (at the write word-line level vwl) is
# released with PC's fall, the equalizers turn off after it and back on, with WREF low again, in the restore
puts $o "VWREF wref 0 [wave {{vwl}} {{vdd}} 0.2 0.3 $r1 $r2 $tc]"
puts $o "VEQ eq 0 [wave {{vdd}} 0 0.35 0.45 $r1 $r2 $tc]"
puts $o "VEQB eqb 0 [wave 0 {{vdd}} 0.35 0.45 $r1 $r2 $tc]"
# read word lines: reference and replica in both cycles, row 10 in cycle 1, row 5 (under test) in cycle 2
puts $o "VRWLR rwlr 0 [wave {{vdd}} 0 0.3 0.4 $tr $r1 $tc]"
puts $o "VRWLA rwla 0 [wave1 {{vdd}} 0 0.3 0.4 $tr $r1 0]"
puts $o "VRWL rwls 0 [wave1 {{vdd}} 0 0.3 0.4 $tr $r1 $tc]"
puts $o "VWBL wbl 0 0"
# columns: pins WWL0..15 RWL0..15 WBL0 RBL0 VDD VSS SN0..15
proc colinst {name rwlsel rbl snp {rows 5} {extra {}} {wwlon {}} {wbl wbl}} {
  # wwlon: rows whose write word line is held on (0 V: the write device keeps the storage node at WBL)
  set p {}
  for {set i 0} {$i < 16} {incr i} { lappend p [expr {$i in $wwlon ? "vss" : "vdd"}] }
  for {set i 0} {$i < 16} {incr i} { lappend p [expr {$i in $rows && $rwlsel ne "" ? $rwlsel : ($i == 10 && $extra ne "" ? $extra : "vdd")}] }
  lappend p $wbl $rbl vdd vss
  for {set i 0} {$i < 16} {incr i} { lappend p ${snp}$i }
  return "$name [join $p] gca_col16_ret"
}
puts $o [colinst XM rwls rbl sm 5 rwla]
puts $o [colinst XR "" rblref sr]
set reprows [expr {$O(-fault) eq "rep_cut" ? {3 5 7 9} : {5}}]
if {$O(-fault) eq "rep_cut"} {
  # planted fault: replica cut short - four replica rows fire instead of one (enable early)
  puts $o "* fault rep_cut: replica rows 3 5 7 9 on the read word line"
  puts $o [colinst XP rwlr rblrep sp {3 5 7 9}]
} else {
  # the replica cell (row 5) stores VDD (rewritten every cycle, like the reference); a variant that holds it at
  # VDD through its own write device (colinst ... 5 {} 5 vdd) fires SAE ~0.25 ns earlier and was not retuned
  puts $o [colinst XP rwlr rblrep sp]
}
puts $o "XPM rbl pcb vdd vss rp_pre\nXPR rblref pcb vdd vss rp_pre\nXPP rblrep pcb vdd vss rp_pre"
puts $o "XREF rblref rwlr eq eqb wref snref vdd vss rp_ref"
puts $o "XBLEQ rbl rblref rblrep eqb vdd rp_bleq"
puts $o "XSAE [expr {$O(-fault) eq "sae_short" ? "rwlr" : "rblrep"}] pc sae iso isob vdd vss rp_sae"
if {[dict get $S ISOW] > 0} {
  puts $o "XISO rbl rblref inp inn iso isob pc sae vdd vss rp_iso"
  puts $o "XSA sae inp inn qp qm outp outm vdd vss sa_dut"
} else {
  puts $o "XSA sae rbl rblref qp qm outp outm vdd vss sa_dut"
}
set ic {}
for {set i 0} {$i < 16} {incr i} {
  lappend ic "v(sm$i)=[expr {$i == 5 ? "{vsel}" : ($i == 10 ? "{vdd+0.25}" : "{vbg}")}]" "v(sr$i)=0.8" "v(sp$i)=[expr {$i in $reprows ? "{vdd}" : "0.8"}]"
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
    puts $o "meas tran tsae when v(sae)=$vh rise=1 td=${tc}n"
    puts $o "meas tran vrbl find v(rbl) at=\$&tsae"
    puts $o "meas tran vref find v(rblref) at=\$&tsae"
    puts $o "meas tran vrep find v(rblrep) at=\$&tsae"
    puts $o "meas tran vsnref find v(snref) at=\$&tsae"
    if {[dict get $S ISOW] > 0} { set ip inp; set in inn } else { set ip rbl; set in rblref }
    puts $o "meas tran vinp find v($ip) at=\$&tsae\nmeas tran vinn find v($in) at=\$&tsae"
    puts $o "meas tran tq when v($good)=$vh rise=1 td=${tc}n"
    puts $o "meas tran wmax max v($bad) from=[expr {$tc+0.3}]n to=[expr {$tc+$tr}]n"
    # bit-line levels at the start of the evaluated cycle (after TPRE of precharge) and of cycle 1 (idle, DC)
    puts $o "meas tran v0 find v(rbl) at=[expr {$tc+0.2}]n\nmeas tran v0r find v(rblref) at=[expr {$tc+0.2}]n\nmeas tran v0p find v(rblrep) at=[expr {$tc+0.2}]n"
    puts $o "meas tran tp1 find v(rbl) at=0.15n\nmeas tran tp2 find v(rblref) at=0.15n\nmeas tran tp3 find v(rblrep) at=0.15n"
    # SAE of cycle 1 back low (the latch reset) before cycle 2
    puts $o "meas tran tp4 when v(sae)=$vh fall=1"
    # energy of one read: cycle 1 (a stored '1' read, the bit lines discharged, then TPRE of precharge)
    puts $o "meas tran qdd integ i(vdd) from=0 to=${tc}n"
    # precharge after cycle 1 (restore start TR+0.1 to PC's fall TC+0.2): the last moment at which any of the three
    # lines is more than 50 mV off VDD (0 = never; the evaluator censors a value at the window's end)
    set w0 [expr {($tr+0.1)*1e-9}]; set w1 [expr {($tc+0.2)*1e-9}]
    puts $o "let win = (time ge $w0) * (time le $w1)"
    puts $o "let pout = (((abs(v(rbl)-$v) gt 0.05) + (abs(v(rblref)-$v) gt 0.05) + (abs(v(rblrep)-$v) gt 0.05)) gt 0) * win"
    puts $o "let tpm = maximum(pout * time)"
    puts $o "echo RP $O(-view) $O(-corner) $t $v $data $vs $vb \$&trwl \$&tsae \$&vrbl \$&vref \$&vrep \$&tq \$&wmax \$&v0 \$&v0r \$&v0p \$&tp1 \$&tp2 \$&tp3 \$&tp4 \$&qdd \$&vsnref $tr $tend \$&vinp \$&vinn $tc $tpre \$&tpm"
    puts $o "destroy all"
  }
}
puts $o "quit\n.endc\n.end"
close $o
file rename -force $O(-out).tmp $O(-out)
