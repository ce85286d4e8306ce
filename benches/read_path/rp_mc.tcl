#!/usr/bin/env tclsh
# rp_mc.tcl - fixed-seed mismatch Monte Carlo of the reference generator with 1, 2 and 4 equalizing units
# (docs/read_path.md). One ngspice process per corner (models CORNER_mm: every instance its own mismatch draw;
# seeds 1..N, never 0; `setseed k; mc_source` per sample, the models read once).
# Bench: reference paths side by side, each with its own reference column (the flat 16-row column, every cell a
# weak '0', no row selected: the RBL_ref load), its PMOS precharge (rp_pre, gate PCB), its rp_ref with NEQ = 1, 2, 4
# equalizers (the schematic blocks, sizes of the one parameter set via rp_deck.tcl), and the sense-amplifier side
# (isolation gates on, kick-compensation capacitors to SAE = 0, the latch in reset); with -ext DIR a fourth path
# "4x" with the extracted rp_pre, rp_ref (4 equalizers, as drawn) and rp_iso.
# One read from the idle state: PC falls 0.2-0.3 ns, the reference cell's write gate rises 0.2-0.3 ns, the
# equalizers turn off 0.35-0.45 ns, the reference word line falls 0.3-0.4 ns. Sampled at each TS of -ts (ns after
# the word line's fall starts, 0.35 ns; choose them around the replica delay): SNREF and RBL_ref.
# Ideal, bench only: VDD, the control stimuli (PC, PCB, EQ/EQB, WREF at -0.3 V low, RWL), .ic of the column cells.
# usage: tclsh rp_mc.tcl -col COL.spice -sa SA.spice -out DIR -corner tt -n 40 [-vdd 1.8] [-temp 27]
#          [-ts "1.0 1.5 2.0"] [-ext build/extract]
#        -> DIR/mc_CORNER.tsv (corner seed neq ts_ns vsnref vrblref), exit 0; bad input: message naming the value,
#           exit 2, no output file
set here [file dirname [file normalize [info script]]]
proc die {m} { puts stderr "rp_mc: $m"; exit 2 }
array set O {-col {} -sa {} -out {} -corner tt -n 40 -vdd 1.8 -temp 27 -ts {1.0 1.5 2.0} -ext {}}
if {[llength $argv] % 2} { die "odd argument list" }
foreach {k v} $argv { if {![info exists O($k)]} { die "unknown option $k" }; set O($k) $v }
if {$O(-col) eq "" || ![file readable $O(-col)]} { die "no column netlist '$O(-col)'" }
if {$O(-sa) eq "" || ![file readable $O(-sa)]} { die "no sense-amplifier netlist '$O(-sa)'" }
if {$O(-out) eq ""} { die "missing -out DIR" }
if {$O(-corner) ni {tt ss ff sf fs}} { die "unknown corner '$O(-corner)' (tt ss ff sf fs)" }
if {![string is integer -strict $O(-n)] || $O(-n) < 2} { die "bad -n '$O(-n)' (>= 2)" }
foreach k {-vdd -temp} { if {![string is double -strict $O($k)]} { die "bad $k '$O($k)' (a number)" } }
if {$O(-vdd) < 1.0 || $O(-vdd) > 2.2} { die "bad -vdd '$O(-vdd)' (1.0..2.2 V)" }
if {![llength $O(-ts)]} { die "empty -ts (sample times after the word line, ns)" }
foreach t $O(-ts) { if {![string is double -strict $t] || $t <= 0 || $t > 10} { die "bad -ts entry '$t' (ns after the word line, 0 < ts <= 10)" } }
set O(-ts) [lsort -real -unique $O(-ts)]
if {$O(-ext) ne ""} {
  foreach c {rp_pre rp_ref rp_iso} {
    if {![file readable [file join $O(-ext) $c ${c}_rcx.spice]]} { die "no extracted $c ([file join $O(-ext) $c ${c}_rcx.spice]; make rp-extract)" }
  }
}
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
file mkdir $O(-out)
set d [file join $O(-out) mc_$O(-corner)]
file delete -force $d; file mkdir $d
source [file join $here .. spiceinit.tcl]; spiceinit $d $pdk
# block text with the sizes of the one parameter set: rp_deck.tcl fills rp_blocks.spice's placeholders from
# signoff/cellsets/read_path.tsv (the rows the layouts are signed off from); its deck's block section is taken here
if {[catch {exec tclsh [file join $here rp_deck.tcl] -view rcx -corner $O(-corner) -col $O(-col) -sa $O(-sa) \
    -out $d/blocks.spice -neq 1 -pdk $pdk} msg]} { die "rp_deck: $msg" }
set f [open $d/blocks.spice]; set dk [read $f]; close $f
set a [string first ".subckt rp_pre " $dk]; set b [string first ".ends rp_bleq" $dk]
if {$a < 0 || $b < 0} { die "rp_deck's deck has no rp_pre .. rp_bleq block section" }
set blk [string range $dk $a [expr {$b + [string length ".ends rp_bleq"] - 1}]]
if {[regexp {@[A-Z0-9]+@} $blk m]} { die "placeholder $m left unfilled in the block text" }
set a [string first ".subckt rp_ref " $blk]; set b [string first ".ends rp_ref" $blk]
set reftxt [string range $blk $a [expr {$b + [string length ".ends rp_ref"] - 1}]]
set other [string replace $blk $a [expr {$b + [string length ".ends rp_ref"] - 1}] ""]
if {![regexp -line {^XE1 E EQ EQB VDD VSS rp_eq$} $reftxt]} { die "rp_ref's equalizer instance not found in the block text" }
set txt ""
foreach n {1 2 4} {
  set eq {}
  for {set i 1} {$i <= $n} {incr i} { lappend eq "XE$i E EQ EQB VDD VSS rp_eq" }
  set r [string map [list ".subckt rp_ref " ".subckt rp_ref$n " ".ends rp_ref" ".ends rp_ref$n"] $reftxt]
  regsub -line {^XE1 E EQ EQB VDD VSS rp_eq$} $r [join $eq \n] r
  append txt $r \n
}
append txt $other \n
# -ext: a fourth path with the EXTRACTED rp_pre, rp_ref (4 equalizers, as drawn) and rp_iso (C + R, make rp-extract),
# subcircuits renamed *_x, instances connected by port name
set paths {1 2 4}
set EXTP [dict create]
if {$O(-ext) ne ""} {
  foreach c {rp_pre rp_ref rp_iso} {
    set fn [file join $O(-ext) $c ${c}_rcx.spice]
    if {![file readable $fn]} { die "no extracted $c ($fn; make rp-extract)" }
    set f [open $fn]; set x [read $f]; close $f
    if {![regexp -line -nocase "^\\.subckt $c (.*)\$" $x - ports]} { die "no .subckt $c in $fn" }
    dict set EXTP $c [string toupper $ports]
    regsub -line -nocase "^\\.subckt $c " $x ".subckt ${c}_x " x
    append txt "* extracted $c ($fn)\n" $x \n
  }
  lappend paths 4x
}
proc inst {name cell ports nets} {
  # ports: the cell's port names (upper case), nets: dict PORT -> net
  set l {}
  foreach p $ports { if {![dict exists $nets $p]} { die "$cell: port $p not connected" }; lappend l [dict get $nets $p] }
  return "$name [join $l] $cell"
}
set tss [lmap t $O(-ts) { expr {0.35 + $t} }]
set tend [expr {[tcl::mathfunc::max {*}$tss] + 0.05}]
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
foreach n $paths {
  set p {}
  for {set i 0} {$i < 16} {incr i} { lappend p vdd }
  for {set i 0} {$i < 16} {incr i} { lappend p vdd }
  lappend p wbl rbl$n vdd vss
  for {set i 0} {$i < 16} {incr i} { lappend p s${n}_$i; lappend ic "v(s${n}_$i)=0.8" }
  puts $o "XC$n [join $p] gca_col16_ret"
  # the sense-amplifier side of RBL_ref as in the read bench: isolation gates (on), compensation capacitors (SAE low), the latch
  # in reset (CLK low); its other input on a dummy line
  if {$n eq "4x"} {
    puts $o [inst XP$n rp_pre_x [dict get $EXTP rp_pre] [dict create RBL rbl$n PCB pcb VDD vdd VSS vss]]
    puts $o [inst XR$n rp_ref_x [dict get $EXTP rp_ref] [dict create RBLREF rbl$n RWLREF rwl EQ eq EQB eqb WREF wref SNREF sn$n VDD vdd VSS vss]]
    puts $o [inst XI$n rp_iso_x [dict get $EXTP rp_iso] [dict create RBL dm$n RBLREF rbl$n INP ip$n INN in$n ISO vdd ISOB vss PC pc SAE vss VDD vdd VSS vss]]
  } else {
    puts $o "XP$n rbl$n pcb vdd vss rp_pre"
    puts $o "XR$n rbl$n rwl eq eqb wref sn$n vdd vss rp_ref$n"
    puts $o "XI$n dm$n rbl$n ip$n in$n vdd vss pc vss vdd vss rp_iso"
  }
  puts $o "XS$n vss ip$n in$n qp$n qm$n op$n om$n vdd vss sa_dut"
}
puts $o ".ic [join $ic]"
puts $o ".control\nset noaskquit\nlet k = 0\nwhile k < $O(-n)\n  let sd = k + 1\n  setseed \$&sd\n  mc_source"
puts $o "  tran 5p ${tend}n 0 20p"
set echo "  echo MC \$&sd"
foreach n $paths {
  foreach ts $tss j $O(-ts) {
    set tag [string map {. p} $n]_[string map {. p} $j]
    puts $o "  meas tran s$tag find v(sn$n) at=${ts}n\n  meas tran b$tag find v(rbl$n) at=${ts}n"
    append echo " $n $j \$&s$tag \$&b$tag"
  }
}
puts $o "$echo\n  destroy all\n  let k = k + 1\nend\nquit\n.endc\n.end"
close $o
if {[catch {exec sh -c "cd '$d' && ngspice -b deck.spice > ngspice.out 2> ngspice.err"} msg]} { puts stderr "rp_mc: ngspice: $msg" }
set f [open $d/ngspice.out]; set lines [split [read $f] \n]; close $f
set out [file join $O(-out) mc_$O(-corner).tsv]
set w [open $out.tmp w]
puts $w [join {corner seed neq ts_ns vsnref vrblref} \t]
set k 0
foreach l $lines {
  if {[lindex $l 0] ne "MC"} continue
  set sd [expr {int([lindex $l 1])}]
  foreach {n j s b} [lrange $l 2 end] {
    if {![string is double -strict $s] || ![string is double -strict $b]} { close $w; file delete $out.tmp; die "seed $sd path $n: no sample ($s $b)" }
    puts $w [join [list $O(-corner) $sd $n $j $s $b] \t]
  }
  incr k
}
close $w
if {$k != $O(-n)} { file delete $out.tmp; die "$k of $O(-n) samples reported ($d/ngspice.out)" }
file rename -force $out.tmp $out
puts "rp_mc: $O(-corner): $k samples -> $out"
