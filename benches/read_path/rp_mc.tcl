#!/usr/bin/env tclsh
# rp_mc.tcl - fixed-seed mismatch Monte Carlo of the reference generator with 1, 2 and 4 equalizing units
# (docs/read_path.md). One ngspice process per corner (models CORNER_mm: every instance its own mismatch draw;
# seeds 1..N, never 0; `setseed k; mc_source` per sample, the models read once).
# Bench: three reference paths side by side, each with its own reference column (the flat 16-row column, every
# cell a weak '0', no row selected: the RBL_ref load), its NMOS precharge, its rp_ref with NEQ = 1, 2, 4, and
# the sense-amplifier side (isolation gates on, hold capacitor, the latch in reset).
# One read from the idle state: PC falls 0.2-0.3 ns, the reference cell's write gate rises 0.2-0.3 ns, the
# equalizers turn off 0.35-0.45 ns, the reference word line falls 0.3-0.4 ns. Sampled at TS (default 2 ns after
# the word line, the replica delay of the tt bench): the reference storage node SNREF and RBL_ref.
# Ideal, bench only: VDD, the control stimuli (PC, EQ/EQB, WREF at -0.3 V low, RWL), .ic of the column cells.
# usage: tclsh rp_mc.tcl -col COL.spice -sa SA.spice -out DIR -corner tt -n 40 [-vdd 1.8] [-temp 27] [-ts 2.0]
#        -> DIR/mc_CORNER.tsv (seed neq vsnref vrblref), exit 0; bad input: message naming the value, exit 2
set here [file dirname [file normalize [info script]]]
proc die {m} { puts stderr "rp_mc: $m"; exit 2 }
array set O {-col {} -sa {} -out {} -corner tt -n 40 -vdd 1.8 -temp 27 -ts 2.0}
if {[llength $argv] % 2} { die "odd argument list" }
foreach {k v} $argv { if {![info exists O($k)]} { die "unknown option $k" }; set O($k) $v }
if {$O(-col) eq "" || ![file readable $O(-col)]} { die "no column netlist '$O(-col)'" }
if {$O(-sa) eq "" || ![file readable $O(-sa)]} { die "no sense-amplifier netlist '$O(-sa)'" }
if {$O(-out) eq ""} { die "missing -out DIR" }
if {$O(-corner) ni {tt ss ff sf fs}} { die "unknown corner '$O(-corner)' (tt ss ff sf fs)" }
if {![string is integer -strict $O(-n)] || $O(-n) < 2} { die "bad -n '$O(-n)' (>= 2)" }
foreach k {-vdd -temp -ts} { if {![string is double -strict $O($k)]} { die "bad $k '$O($k)'" } }
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
file mkdir $O(-out)
set d [file join $O(-out) mc_$O(-corner)]
file delete -force $d; file mkdir $d
source [file join $here .. spiceinit.tcl]; spiceinit $d $pdk
# block text with the sizes of rp_deck.tcl's defaults
set f [open [file join $here rp_blocks.spice]]; set blk [read $f]; close $f
set f [open [file join $here rp_deck.tcl]]; set dk [read $f]; close $f
regexp {set S \[dict create ([^\]]*)\]} $dk - sizes
set a [string first ".subckt rp_ref " $blk]; set b [string first ".ends rp_ref" $blk]
set reftxt [string range $blk $a [expr {$b + [string length ".ends rp_ref"] - 1}]]
set other [string replace $blk $a [expr {$b + [string length ".ends rp_ref"] - 1}] ""]
set txt ""
foreach n {1 2 4} {
  set eq {}
  for {set i 1} {$i <= $n} {incr i} { lappend eq "XE$i E EQ EQB VDD VSS rp_eq" }
  append txt [string map [list ".subckt rp_ref " ".subckt rp_ref$n " ".ends rp_ref" ".ends rp_ref$n" @EQINST@ [join $eq \n]] $reftxt] \n
}
append txt $other
dict for {k v} $sizes { set txt [string map [list @$k@ $v] $txt] }
set ts [expr {0.35 + $O(-ts)}]
set o [open $d/deck.spice w]
puts $o "* reference generator MC, corner $O(-corner)_mm (benches/read_path/rp_mc.tcl)"
puts $o ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $O(-corner)_mm"
puts $o ".include [file normalize $O(-col)]\n.include [file normalize $O(-sa)]"
puts $o $txt
puts $o ".option gmin=1e-15 method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-17"
puts $o ".temp $O(-temp)"
set v $O(-vdd)
puts $o "VDD vdd 0 $v\nVSS vss 0 0\nVWBL wbl 0 0"
puts $o "VPC pc 0 pwl(0 $v 0.2n $v 0.3n 0)\nVPCB pcb 0 pwl(0 0 0.2n 0 0.3n $v)"
puts $o "VWREF wref 0 pwl(0 -0.3 0.2n -0.3 0.3n $v)"
puts $o "VEQ eq 0 pwl(0 $v 0.35n $v 0.45n 0)\nVEQB eqb 0 pwl(0 0 0.35n 0 0.45n $v)"
puts $o "VRWL rwl 0 pwl(0 $v 0.3n $v 0.4n 0)"
set ic {}
foreach n {1 2 4} {
  set p {}
  for {set i 0} {$i < 16} {incr i} { lappend p vdd }
  for {set i 0} {$i < 16} {incr i} { lappend p vdd }
  lappend p wbl rbl$n vdd vss
  for {set i 0} {$i < 16} {incr i} { lappend p s${n}_$i; lappend ic "v(s${n}_$i)=0.8" }
  puts $o "XC$n [join $p] gca_col16_ret"
  puts $o "XP$n rbl$n pcb vdd vss rp_pre"
  puts $o "XR$n rbl$n rwl eq eqb wref sn$n vdd vss rp_ref$n"
  # the sense-amplifier side of RBL_ref as in the read bench: isolation gates (on), compensation capacitors (SAE low), the latch
  # in reset (CLK low); its other input on a dummy line
  puts $o "XI$n dm$n rbl$n ip$n in$n vdd vss pc vss vdd vss rp_iso"
  puts $o "XS$n vss ip$n in$n qp$n qm$n op$n om$n vdd vss sa_dut"
}
puts $o ".ic [join $ic]"
puts $o ".control\nset noaskquit\nlet k = 0\nwhile k < $O(-n)\n  let sd = k + 1\n  setseed \$&sd\n  mc_source"
puts $o "  tran 5p [expr {$ts + 0.05}]n 0 20p"
foreach n {1 2 4} { puts $o "  meas tran s$n find v(sn$n) at=${ts}n\n  meas tran b$n find v(rbl$n) at=${ts}n" }
puts $o "  echo MC \$&sd \$&s1 \$&b1 \$&s2 \$&b2 \$&s4 \$&b4\n  destroy all\n  let k = k + 1\nend\nquit\n.endc\n.end"
close $o
if {[catch {exec sh -c "cd '$d' && ngspice -b deck.spice > ngspice.out 2> ngspice.err"} msg]} { puts stderr "rp_mc: ngspice: $msg" }
set f [open $d/ngspice.out]; set lines [split [read $f] \n]; close $f
set out [file join $O(-out) mc_$O(-corner).tsv]
set w [open $out.tmp w]
puts $w [join {corner seed neq vsnref vrblref} \t]
set k 0
foreach l $lines {
  if {[lindex $l 0] ne "MC"} continue
  lassign [lrange $l 1 end] sd s1 b1 s2 b2 s4 b4
  foreach n {1 2 4} s [list $s1 $s2 $s4] b [list $b1 $b2 $b4] { puts $w [join [list $O(-corner) [expr {int($sd)}] $n $s $b] \t] }
  incr k
}
close $w
if {$k != $O(-n)} { file delete $out.tmp; die "$k of $O(-n) samples reported ($d/ngspice.out)" }
file rename -force $out.tmp $out
puts "rp_mc: $O(-corner): $k samples -> $out"
