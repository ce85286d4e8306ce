#!/usr/bin/env tclsh
# ret_deck.tcl - writes one ngspice deck of the retention bench for one netlist and one corner; the
# conditions (temperature, VDD) and the Monte Carlo seeds loop inside the one ngspice process, so the
# models are loaded once (mc_source re-draws the per-instance mismatch of every device for each seed).
#
# Bench (ideal sources only here): two instances of the flat column (prep_netlist.tcl), XA and XB, each
# with its own WBL; row R1 (default 5) stores '1', row R0 (default 10) stores '0' (interior rows, with active
# neighbours on both sides); the 14 other active rows are the neighbours written during the toggling window.
# Cycle k spans [10k, 10k+10] ns; WBL edge 0-0.2 ns; WWL falls 0.2-0.4 ns to -0.24 V (worst end of the
# -0.3 V +/- 60 mV band), rises 9.6-9.8 ns (9.6 ns low including edges, 9.2 ns at the level); edges 200 ps.
#   cycle 0: the 14 neighbour rows written with the data benign for the target of their column (XA: '0',
#            XB: '1'), so the neighbours' state is defined before the targets are written
#   cycle 1: WBL=VDD, write R1 and R0 ('1')      cycle 2: WBL=0, write R1 ('0')
#   cycle 3: WBL=VDD, write R1 ('1' over '0')    -> t0 of R1 = 39.8 ns (end of its WWL release edge)
#   cycle 4: WBL=0,   write R0 ('0' over '1')    -> t0 of R0 = 49.8 ns
#   then hold: XA WBL = VDD (worst for the '0' of R0), XB WBL = 0 (worst for the '1' of R1); WWL = VDD;
#   RWL = RBL = VDD (RBL held at its precharge level by the VDD source); VSS = 0.
# Disturbance (per condition, seed 1): cycles 5..4+NCYC three ways: static (as the hold), "nbr": neighbour
#   WWLs pulsing with WBL static at the hold level (the first pulse writes the neighbours the adverse data),
#   "tog": neighbour WWLs pulsing and both WBLs toggling every cycle (ending on the hold level). For the
#   worst-bias cells (XA '0', XB '1'), signed towards failure ('0' up, '1' down), against the static run:
#   step  = change over the first 2 window cycles of "nbr" (the neighbours' SN flipping to the adverse data
#           couples through the SN-SN and SN-WWL capacitance: a one-time shift, bounded by the data swing);
#   rate  = change per cycle over the remaining NCYC-2 cycles, "nbr" and "tog" (neighbours in a periodic
#           state: what is left is a per-access drift).
#   Both are reported (DIST lines) as evidence, not extrapolated: a drift of 1e-6 V per cycle, about the
#   bench's numerical resolution, would add 0.2 V over 2 ms.
# Monte Carlo (every seed): the hold is the "active" worst case: from cycle 5 on the 14 neighbour WWLs stay at
#   the write level (-0.24 V) with both WBLs at their hold level, i.e. the neighbours are written the adverse
#   data continuously (the DC equivalent of a neighbour write every cycle at 96 % duty): the coupling step of
#   the neighbours' data and the bias of written-to neighbours are in the transient itself. The window's
#   toggling WBL sources are altered to constants (no breakpoints). Transient to t0 + HOLD us. Criteria per
#   cell, each time from the cell's own t0 (-1 = not reached in the window, censored):
#   voltage: '1' below min(V1w, VDD) - 0.3 V; '0' above V0w + 0.3 V, and 0 if V0w > VDD-0.55-0.2 V;
#   read: SN crosses the level where the quasi-static DC read current reaches Iref +/- dI (from rd_deck.tcl,
#         the same seed's lone read devices; 0 if the written level is already past it).
# usage: tclsh ret_deck.tcl FLAT.spice CORNER OUT.spice -rd RD.out -conds {{27 1.62} {85 1.98} ...}
#        [-seeds {1 .. 40}] [-rows {5 10}] [-ncyc 50] [-hold 2000] [-tag name] [-distconds {...}]
#   -distconds: the conditions of the disturbance runs (default: all of -conds; {} = none)
#   -wbl1drop V: WBL's '1' level is VDD - V (writes and hold) instead of VDD: the real write path's follower
#                (docs/write_test.md: VDD - 0.45 V); 0 = the table's bench
lassign $argv flat corner out
array set O {-seeds {} -rows {5 10} -tag x -hold 2000 -ncyc 50 -rd {} -conds {{27 1.8}} -wbl1drop 0}
array set O [lrange $argv 3 end]
if {![info exists O(-distconds)]} { set O(-distconds) $O(-conds) }
if {$O(-seeds) eq ""} { for {set i 1} {$i <= 40} {incr i} { lappend O(-seeds) $i } }
foreach s $O(-seeds) { if {$s < 1} { puts stderr "ret_deck: seeds start at 1"; exit 1 } }
if {![string is double -strict $O(-wbl1drop)] || $O(-wbl1drop) < 0 || $O(-wbl1drop) > 0.9} {
  puts stderr "ret_deck: -wbl1drop $O(-wbl1drop) must be a number of volts in 0..0.9 (WBL '1' = VDD - drop)"; exit 1
}
lassign $O(-rows) r1 r0
set ncyc $O(-ncyc); set tclk 10e-9; set c0 5

proc pulse {cycles} {
  set p {0 0}
  foreach k $cycles {
    set t [expr {$k*10.0}]
    lappend p [format %.1fn [expr {$t+0.2}]] 0 [format %.1fn [expr {$t+0.4}]] 1 [format %.1fn [expr {$t+9.6}]] 1 [format %.1fn [expr {$t+9.8}]] 0
  }
  return $p
}
proc levels {init seq} {
  set p [list 0 $init]; set cur $init
  foreach {k v} $seq {
    if {$v == $cur} continue
    set t [expr {$k*10.0}]
    lappend p [format %.1fn $t] $cur [format %.1fn [expr {$t+0.2}]] $v; set cur $v
  }
  return $p
}
set win {}; for {set k $c0} {$k < $c0+$ncyc} {incr k} { lappend win $k }
if {$ncyc % 2 || $ncyc < 6} { puts stderr "ret_deck: -ncyc must be even and >= 6"; exit 1 }
set seqw {1 1 2 0 3 1 4 0}
set seqa $seqw; set seqb $seqw
foreach k $win { lappend seqa $k [expr {($c0+$ncyc-1-$k) % 2 == 0}]; lappend seqb $k [expr {($c0+$ncyc-1-$k) % 2 == 1}] }
set seqs $seqw; lappend seqs $c0 1
set seqsb $seqw; lappend seqsb $c0 0
# cycle 0 (neighbour init): XA WBL 0, XB WBL VDD -> initial levels of the PWLs

# read thresholds of each seed from the rd_deck run of this corner
set f [open $O(-rd)]; set R {}
foreach l [split [read $f] \n] {
  if {[lindex $l 0] eq "RD" && [lindex $l 1] eq $corner} { dict set R [lindex $l 2],[lindex $l 3],[lindex $l 4] [lrange $l 5 9] }
}
close $f
foreach cd $O(-conds) { foreach sd $O(-seeds) {
  lassign $cd tc vd
  set k [expr {$tc}],[expr {$vd}],$sd
  set hit [lsearch -inline [dict keys $R] "$tc,*,$sd"]
  set ok 0
  dict for {key v} $R { lassign [split $key ,] a b s; if {$a == $tc && $b == $vd && $s == $sd} { set RR($tc,$vd,$sd) $v; set ok 1 } }
  if {!$ok} { puts stderr "ret_deck: no read thresholds for $corner $tc C $vd V seed $sd in $O(-rd)"; exit 1 }
}}

set o [open $out w]
puts $o "* retention bench gca_col16 ($O(-tag)), ${corner}_mm, written by benches/retention/ret_deck.tcl"
puts $o ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ${corner}_mm"
puts $o ".option gmin=1e-15 method=gear abstol=1e-14 chgtol=1e-17"
puts $o ".include [file normalize $flat]"
puts $o "Vvdd vdd 0 dc 1.8"
puts $o "Venw enw 0 dc 1"
puts $o "Venb enb 0 dc 1"
puts $o "Vu1 u1 0 pwl([pulse {1 3}])"
puts $o "Vu0 u0 0 pwl([pulse {1 4}])"
puts $o "Vui ui 0 pwl([pulse 0])"
puts $o "Vuo uo 0 pwl([pulse $win])"
puts $o "Vda da 0 pwl([levels 0 $seqa])"
puts $o "Vdb db 0 pwl([levels 1 $seqb])"
puts $o "Vdsa dsa 0 pwl([levels 0 $seqs])"
puts $o "Vdsb dsb 0 pwl([levels 1 $seqsb])"
puts $o ".param vwl=-0.24"
puts $o "Bw1 w1 0 v = v(vdd) - (v(vdd)-vwl)*v(u1)"
puts $o "Bw0 w0 0 v = v(vdd) - (v(vdd)-vwl)*v(u0)"
puts $o "Bwo wo 0 v = v(vdd) - (v(vdd)-vwl)*(v(ui) + v(uo)*v(enw))"
# WBL '1' level: VDD, or VDD - wbl1drop (the real write path's follower, docs/write_test.md) for writes and hold
puts $o ".param wbl1drop=$O(-wbl1drop)"
puts $o "Bwbla wbla 0 v = (v(vdd)-wbl1drop)*(v(da)*v(enb) + v(dsa)*(1-v(enb)))"
puts $o "Bwblb wblb 0 v = (v(vdd)-wbl1drop)*(v(db)*v(enb) + v(dsb)*(1-v(enb)))"
foreach x {a b} {
  set pins {}
  for {set i 0} {$i < 16} {incr i} { lappend pins [expr {$i == $r1 ? "w1" : ($i == $r0 ? "w0" : "wo")}] }
  for {set i 0} {$i < 16} {incr i} { lappend pins vdd }
  lappend pins wbl$x vdd vdd 0 sn${x}1 sn${x}0
  puts $o "X$x [join $pins] gca_col16_ret"
}

set ws [expr {$c0*10}]n; set we [expr {($c0+$ncyc)*10}]n
set tw [format %.4gn [expr {($c0+$ncyc)*10 + 10}]]
set t0 {1 39.8n 0 49.8n}
set cells {a1 b1 a0 b0}
set tstop [format %.7gu [expr {49.8e-3 + $O(-hold) + 0.05}]]
set c ".control
set noaskquit
set numdgt=7
save v(sna1) v(sna0) v(snb1) v(snb0)
* disturbance, seed 1, window of $ncyc cycles: static, neighbour WWLs only, WWLs and WBLs toggled
setseed 1
mc_source
"
set wk [expr {($c0+2)*10}]n
foreach cd $O(-distconds) {
  lassign $cd tc vd; set ci [string map {. p} $tc$vd]
  append c "option temp=$tc\nalter vvdd dc=$vd\n"
  foreach {run ew eb} {st 0 0 nb 1 0 tg 1 1} {
    append c "alter venw dc=$ew\nalter venb dc=$eb\ntran 1n $tw 0 5n\n"
    foreach n {a0 b1} {
      append c "meas tran s$n find v(sn$n) at=$ws\nmeas tran k$n find v(sn$n) at=$wk\nmeas tran e$n find v(sn$n) at=$we
let x = k$n - s$n\nset ${run}k$n = \"\$&x\"\nlet x = e$n - k$n\nset ${run}e$n = \"\$&x\"\n"
    }
    append c "destroy all\n"
  }
  foreach n {a0 b1} d {0 1} {
    set sg [expr {$d ? "-" : ""}]
    append c "let step = ${sg}(\$nbk$n - \$stk$n)
let dnb = ${sg}(\$nbe$n - \$ste$n)/[expr {$ncyc-2}]\nlet dtg = ${sg}(\$tge$n - \$ste$n)/[expr {$ncyc-2}]
let dd = dnb\nif dtg > dnb\n  let dd = dtg\nend\nif dd < 0\n  let dd = 0\nend\nset dc${ci}_$d = \"\$&dd\"
let ss = step\nif ss < 0\n  let ss = 0\nend\nset st${ci}_$d = \"\$&ss\"
echo DIST $O(-tag) $corner $tc $vd 1 $n step \$&step dnbr \$&dnb dtog \$&dtg dcyc \$&dd stepa \$&ss static \$ste$n ncyc $ncyc
destroy all\n"
  }
}
append c "* Monte Carlo\n"
foreach sd $O(-seeds) {
  append c "setseed $sd
mc_source
alter venw dc=1
alter venb dc=0
alter @vuo\[pwl\] = \[ 0 0 [expr {$c0*10+0.2}]n 0 [expr {$c0*10+0.4}]n 1 \]
alter @vda\[pwl\] = \[ 0 0 1 0 \]
alter @vdb\[pwl\] = \[ 0 0 1 0 \]
"
  set ci 0
  foreach cd $O(-conds) {
    lassign $cd tc vd; incr ci
    lassign $RR($tc,$vd,$sd) iref vra1 vrb1 vra0 vrb0
    append c "option temp=$tc\nalter vvdd dc=$vd\ntran 1n $tstop 0 20u\nlet vref = $vd - 0.55\nlet vdd = $vd\n"
    foreach n $cells {
      set d [string index $n 1]; set t [dict get $t0 $d]
      append c "meas tran w$n find v(sn$n) at=$t\nlet vr = [set vr$n]\n"
      foreach suf {{}} {
        append c "let p = v(sn$n)\n"
        if {$d} {
          append c "let lim = w$n - 0.3\nif w$n > vdd\n  let lim = vdd - 0.3\nend
let tv$n$suf = -1\nmeas tran tv$n$suf when p=lim fall=1 from=$t
let tr$n$suf = 0\nif w$n > vr\n  let tr$n$suf = -1\n  meas tran tr$n$suf when p=vr fall=1 from=$t\nend\n"
        } else {
          append c "let lim = w$n + 0.3
let tv$n$suf = 0\nif w$n < vref - 0.2\n  let tv$n$suf = -1\n  meas tran tv$n$suf when p=lim rise=1 from=$t\nend
let tr$n$suf = 0\nif w$n < vr\n  let tr$n$suf = -1\n  meas tran tr$n$suf when p=vr rise=1 from=$t\nend\n"
        }
        append c "if tv$n$suf > 0\n  let tv$n$suf = tv$n$suf - $t\nend\nif tr$n$suf > 0\n  let tr$n$suf = tr$n$suf - $t\nend\n"
      }
      append c "echo RET $O(-tag) $corner $tc $vd $sd $n w \$&w$n tv \$&tv$n tr \$&tr$n vr [set vr$n] iref $iref\n"
    }
    append c "destroy all\n"
  }
}
append c "quit\n.endc\n.end\n"
puts $o $c
close $o
