#!/usr/bin/env tclsh
# Pattern-test deck generator for a gain-cell array netlist (issue #7 item 5; docs/pattern_test.md).
#   tclsh benches/pattern/pattern.tcl -net ARRAY.spice -cell NAME -corner tt -out DIR
#        ?-temps "27 85"? ?-vdds "1.8"? ?-wwls "-0.3"? ?-runs {{T VDD WWL} ..}? ?-fault none|snshort|wblswap? ?-m 8? ?-pdk /opt/pdk?
# Writes DIR/deck.spice (one ngspice process: models loaded once, loops over temp, VDD and WWL level),
# DIR/plan.tsv (the cycle plan read by pattern_eval.tcl), DIR/map.tsv (storage node -> row, column) and
# DIR/.spiceinit. Raw results: DIR/run_T_VDD_WWL.raw (binary, sampled on a 0.25 ns grid).
#
# The array netlist is read, never assumed: pin order from its .subckt line, subcircuits of its own flattened,
# the storage nodes found by device terminal (a write-device diffusion that is a read-device gate), and each
# mapped to (row, column) by the write device's gate (pin WWLr) and other diffusion (pin WBLc); the read
# device must agree (its S/D on RWLr and RBLc). The flattened copy names them sn_R_C so they can be probed.
# Planted faults (applied to the flattened copy, physical):
#   snshort  storage node of cell (0,1) shorted to its WBL (as the layout fault of issue #7 item 6)
#   wblswap  the write devices of columns 0 and 1 connected to each other's WBL (crossed bit lines)
set opt [dict create -temps {27 85} -vdds 1.8 -wwls -0.3 -fault none -pdk /opt/pdk -corner tt]
foreach {k v} $argv { dict set opt $k $v }
foreach k {-net -cell -out} { if {![dict exists $opt $k]} { puts stderr "missing $k"; exit 2 } }
set TCLK 10e-9 ;# cycle
set GRID 0.25e-9 ;# output sampling grid (.option interp)

# ---------------------------------------------------------------- read and flatten the netlist
proc readcards {file} {
  set f [open $file]; set txt [read $f]; close $f
  set cards {}
  foreach line [split $txt \n] {
    set line [string trimright $line]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    regsub {\s+[$;].*$} $line {} line
    if {[string index $line 0] eq "+"} {
      if {[llength $cards]} { lset cards end "[lindex $cards end] [string range $line 1 end]" }
      continue
    }
    lappend cards [string trim $line]
  }
  return $cards
}
set subckts [dict create]
set cur ""
foreach card [readcards [dict get $opt -net]] {
  set t [regexp -all -inline {\S+} $card]
  set kw [string tolower [lindex $t 0]]
  if {$kw eq ".subckt"} {
    set cur [lindex $t 1]
    set pins {}
    foreach p [lrange $t 2 end] { if {[string first = $p] < 0} { lappend pins $p } }
    dict set subckts $cur pins $pins
    dict set subckts $cur body {}
  } elseif {$kw eq ".ends"} {
    set cur ""
  } elseif {$cur ne ""} {
    dict with subckts $cur { lappend body $t }
  }
}
set top [dict get $opt -cell]
if {![dict exists $subckts $top]} { puts stderr "no .subckt $top in [dict get $opt -net]"; exit 2 }
set PINS [dict get $subckts $top pins]
set lcsub [dict create]
dict for {n v} $subckts { dict set lcsub [string tolower $n] $n }

# nodes of one element card: returns {nodeIndices} positions in the token list
proc node_idx {t} {
  set c [string tolower [string index [lindex $t 0] 0]]
  switch -- $c {
    x {
      set last 0
      for {set i 1} {$i < [llength $t]} {incr i} { if {[string first = [lindex $t $i]] < 0} { set last $i } }
      set r {}; for {set i 1} {$i < $last} {incr i} { lappend r $i }; return $r
    }
    m { return {1 2 3 4} }
    q { return {1 2 3} }
    c - r - l - d - v - i - b { return {1 2} }
    e - g { return {1 2 3 4} }
    default { error "unsupported element [lindex $t 0]" }
  }
}
# flatten: map = dict formal -> actual for this level; prefix for internal nets and element names
set FLAT {}
proc flatten {sub map prefix} {
  global subckts lcsub FLAT
  foreach t [dict get $subckts $sub body] {
    set t [lrange $t 0 end]
    set c [string tolower [string index [lindex $t 0] 0]]
    if {[string index [lindex $t 0] 0] eq "."} continue
    set ni [node_idx $t]
    foreach i $ni {
      set n [lindex $t $i]
      if {[dict exists $map $n]} { lset t $i [dict get $map $n] } else { lset t $i "$prefix$n" }
    }
    set name [lindex $t 0]
    if {$c eq "x"} {
      set model [lindex $t [expr {[lindex $ni end] + 1}]]
      if {[dict exists $lcsub [string tolower $model]]} {
        set child [dict get $lcsub [string tolower $model]]
        set cp [dict get $subckts $child pins]
        if {[llength $cp] != [llength $ni]} { error "$name: [llength $ni] nodes for $child with [llength $cp] pins" }
        set m2 [dict create]
        foreach p $cp i $ni { dict set m2 $p [lindex $t $i] }
        flatten $child $m2 "$prefix[string range $name 1 end]_"
        continue
      }
    }
    lset t 0 "[string index $name 0]$prefix[string range $name 1 end]"
    lappend FLAT $t
  }
}
# top level: pins keep their names (VSS -> 0, VDD -> vdd); internal nets get prefix "i_"
set topmap [dict create]
foreach p $PINS { dict set topmap $p $p }
foreach p $PINS {
  if {[string toupper $p] eq "VSS"} { dict set topmap $p 0 }
  if {[string toupper $p] eq "VDD"} { dict set topmap $p vdd }
}
foreach need {VDD VSS} { if {[lsearch -exact [string toupper $PINS] $need] < 0} { puts stderr "pin $need missing"; exit 2 } }
flatten $top $topmap i_
# a substrate net of an extraction that is not a pin is the p-substrate: VSS
foreach t $FLAT { foreach i [node_idx $t] { if {[regexp -nocase {^i_(vsubs|sub|gnd!?|0)$} [lindex $t $i]]} { set SUBS([lindex $t $i]) 1 } } }

# pins -> rows / columns
set R 0; set C 0
foreach p $PINS {
  if {[regexp {^WWL(\d+)$} $p -> n]} { set wwlrow($p) $n; set R [expr {max($R, $n + 1)}] }
  if {[regexp {^RWL(\d+)$} $p -> n]} { set rwlrow($p) $n }
  if {[regexp {^WBL(\d+)$} $p -> n]} { set wblcol($p) $n; set C [expr {max($C, $n + 1)}] }
  if {[regexp {^RBL(\d+)$} $p -> n]} { set rblcol($p) $n }
}
if {$R == 0 || $C == 0} { puts stderr "no WWL/WBL pins in $top: $PINS"; exit 2 }

# ---------------------------------------------------------------- storage nodes by device terminal
set wdev {}; set rdev {}
foreach t $FLAT {
  if {[string tolower [string index [lindex $t 0] 0]] ne "x"} continue
  set ni [node_idx $t]
  set model [string tolower [lindex $t [expr {[lindex $ni end] + 1}]]]
  lassign [lmap i $ni {lindex $t $i}] d g s b
  if {[string match *pfet_01v8_hvt $model]} { lappend wdev [list [lindex $t 0] $d $g $s] }
  if {[string match *nfet_01v8_lvt $model]} { lappend rdev [list [lindex $t 0] $d $g $s]; set rgate($g) [list $d $s] }
}
set map {}
set sncount 0
foreach w $wdev {
  lassign $w name d g s
  foreach {sn other} [list $d $s $s $d] {
    if {![info exists rgate($sn)]} continue
    incr sncount
    if {![info exists wwlrow($g)] || ![info exists wblcol($other)]} break ;# a dummy: not on a WWL/WBL pin
    set r $wwlrow($g); set c $wblcol($other)
    lassign $rgate($sn) rd rs
    set ok 0
    foreach {a b} [list $rd $rs $rs $rd] {
      if {[info exists rblcol($a)] && $rblcol($a) == $c && [info exists rwlrow($b)] && $rwlrow($b) == $r} { set ok 1 }
    }
    if {!$ok} { puts stderr "storage node $sn (WWL$r, WBL$c): read device on $rd/$rs, not RBL$c/RWL$r"; exit 2 }
    if {[info exists cellat($r,$c)]} { puts stderr "two cells at row $r column $c"; exit 2 }
    set cellat($r,$c) $sn
    lappend map [list $sn $r $c]
    break
  }
}
if {[llength $map] != $R * $C} { puts stderr "found [llength $map] array storage nodes, want [expr {$R*$C}]"; exit 2 }
# rename storage nodes sn_R_C in the flat copy
foreach m $map { lassign $m sn r c; set ren($sn) sn_${r}_$c }
set fault [dict get $opt -fault]
if {$fault eq "snshort"} {
  if {$C < 2} { puts stderr "snshort needs 2 columns"; exit 2 }
  set ren($cellat(0,1)) WBL1 ;# SN of cell (0,1) is the WBL1 net
}
for {set k 0} {$k < [llength $FLAT]} {incr k} {
  set t [lindex $FLAT $k]
  foreach i [node_idx $t] {
    set n [lindex $t $i]
    if {[info exists ren($n)]} { lset t $i $ren($n) }
    if {[info exists SUBS($n)]} { lset t $i 0 }
  }
  lset FLAT $k $t
}
if {$fault eq "wblswap"} {
  if {$C < 2} { puts stderr "wblswap needs 2 columns"; exit 2 }
  for {set k 0} {$k < [llength $FLAT]} {incr k} {
    set t [lindex $FLAT $k]
    if {![string match -nocase *pfet_01v8_hvt* $t]} continue
    foreach i [node_idx $t] {
      switch -- [lindex $t $i] { WBL0 { lset t $i WBL1 } WBL1 { lset t $i WBL0 } }
    }
    lset FLAT $k $t
  }
} elseif {$fault ni {none snshort}} { puts stderr "unknown fault $fault"; exit 2 }

# ---------------------------------------------------------------- cycle plan
# data: all0, all1, cb (bit = (r+c)%2 == 0 ? 1 : 0), icb (inverse). Per pattern:
#   W  write every row (R cycles; the four corner words are rows 0 and R-1 at columns 0 and C-1)
#   K  clamp cycle: reference point for the storage-node voltages (see below)
#   H  M more writes of row 0 (same data): the other rows are half-selected on their WBLs; K
#   H  M more writes of row R-1; K
#   R  read every row (R cycles); K
# Clamp cycle (IDEAL bench switch: a conductance 0..1 mS ramped in 100 ps, exactly 0 when off): every RBL is
# tied to VDD - 0.35 V and the storage nodes are
# sampled at 9.5 ns. Outside reads RBL is held by the NMOS precharge device only, and its level depends on the
# data in the column and drifts (the '1' cells pull it up to SN - Vt); the storage nodes follow it through the
# read device's gate capacitance. Sampling with every line at the same level removes that reversible coupling,
# so the difference between two clamp samples is charge lost, not coupling.
proc bit {p r c} {
  switch $p { all0 { return 0 } all1 { return 1 } cb { return [expr {($r + $c) % 2 == 0}] } icb { return [expr {($r + $c) % 2 == 1}] } }
}
proc rowdata {p r} { global C; set d {}; for {set c 0} {$c < $C} {incr c} { append d [bit $p $r $c] }; return $d }
set M [expr {[dict exists $opt -m] ? [dict get $opt -m] : 8}]
set plan {}
lappend plan [list 0 I - - -]
set cyc 1
foreach p {all0 all1 cb icb} {
  for {set r 0} {$r < $R} {incr r} { lappend plan [list $cyc W $r $p [rowdata $p $r]]; incr cyc }
  lappend plan [list $cyc K - $p -]; incr cyc
  foreach r [list 0 [expr {$R - 1}]] {
    for {set k 0} {$k < $M} {incr k} { lappend plan [list $cyc H $r $p [rowdata $p $r]]; incr cyc }
    lappend plan [list $cyc K - $p -]; incr cyc
  }
  for {set r 0} {$r < $R} {incr r} { lappend plan [list $cyc R $r $p [rowdata $p $r]]; incr cyc }
  lappend plan [list $cyc K - $p -]; incr cyc
}
set NCYC $cyc
set TEND [expr {$NCYC * $TCLK}]

# unit waveforms (0..1), scaled to volts by behavioural sources. Times inside a cycle (ns):
# write: WBL to data 0.1-0.2, WWL to the low level 0.3-0.5, back to VDD 9.3-9.5, WBL to idle (0 V) 9.6-9.7
# read:  precharge gate (high, i.e. RBL held precharged, in every other cycle) released 2.4-2.5,
#        RWL VDD->0 3.0-3.2, back 8.0-8.2, precharge on again 8.3-8.4; RBL samples at 3.0 (pre) and
#        3.0 + tsense (pattern_eval.tcl)
set wv [dict create]
proc addev {key t0 t1 v} { global wv; dict lappend wv $key $t0 $t1 $v }
foreach row $plan {
  lassign $row cyc ty r p d
  set t [expr {$cyc * $TCLK}]
  if {$ty in {W H}} {
    for {set c 0} {$c < $C} {incr c} {
      if {[string index $d $c]} {
        addev wbl$c [expr {$t+0.1e-9}] [expr {$t+0.2e-9}] 1
        addev wbl$c [expr {$t+9.6e-9}] [expr {$t+9.7e-9}] 0
      }
    }
    addev wwl$r [expr {$t+0.3e-9}] [expr {$t+0.5e-9}] 0
    addev wwl$r [expr {$t+9.3e-9}] [expr {$t+9.5e-9}] 1
  } elseif {$ty eq "K"} {
    addev clamp [expr {$t+0.1e-9}] [expr {$t+0.2e-9}] 1
    addev clamp [expr {$t+9.7e-9}] [expr {$t+9.8e-9}] 0
  } elseif {$ty eq "R"} {
    addev pre [expr {$t+2.4e-9}] [expr {$t+2.5e-9}] 0
    addev pre [expr {$t+8.3e-9}] [expr {$t+8.4e-9}] 1
    addev rwl$r [expr {$t+3.0e-9}] [expr {$t+3.2e-9}] 0
    addev rwl$r [expr {$t+8.0e-9}] [expr {$t+8.2e-9}] 1
  }
}
proc wave {key init} {
  global wv
  set s "pwl(0 $init"
  set v $init
  if {[dict exists $wv $key]} {
    foreach {t0 t1 nv} [dict get $wv $key] {
      append s [format " %.4fn %s %.4fn %s" [expr {$t0*1e9}] $v [expr {$t1*1e9}] $nv]
      set v $nv
    }
  }
  return "$s)"
}

# ---------------------------------------------------------------- deck
set out [dict get $opt -out]
file mkdir $out
set pdk [dict get $opt -pdk]
file copy -force $pdk/sky130A/libs.tech/ngspice/spinit $out/.spiceinit
set f [open $out/deck.spice w]
puts $f "* pattern test [dict get $opt -cell] ([file tail [dict get $opt -net]]) corner [dict get $opt -corner] fault $fault"
puts $f "* generated by benches/pattern/pattern.tcl; array flattened from the netlist, storage nodes renamed sn_R_C"
puts $f ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice [dict get $opt -corner]"
puts $f ".option gmin=1e-15 method=gear interp abstol=1e-15 chgtol=1e-18 reltol=1e-4"
puts $f "* ---- array under test"
foreach t $FLAT { puts $f [join $t] }
puts $f "* ---- bench (IDEAL: supply, WWL/RWL/WBL drivers and the precharge gate driver are ideal voltage sources"
puts $f "* (behavioural B sources scaling unit PWL timing waveforms by VDD); the precharge device is a real nfet)"
puts $f "Vvdd vdd 0 dc 1.8"
puts $f "Vwlow b_wlow 0 dc -0.3"
for {set r 0} {$r < $R} {incr r} {
  puts $f "Vuwwl$r b_uwwl$r 0 [wave wwl$r 1]"
  puts $f "Bwwl$r WWL$r 0 v=v(vdd)*v(b_uwwl$r)+v(b_wlow)*(1-v(b_uwwl$r))"
  puts $f "Vurwl$r b_urwl$r 0 [wave rwl$r 1]"
  puts $f "Brwl$r RWL$r 0 v=v(vdd)*v(b_urwl$r)"
}
for {set c 0} {$c < $C} {incr c} {
  puts $f "Vuwbl$c b_uwbl$c 0 [wave wbl$c 0]"
  puts $f "Bwbl$c WBL$c 0 v=v(vdd)*v(b_uwbl$c)"
  puts $f "XMP$c vdd b_pre RBL$c 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 mult=1 m=1"
  puts $f "Bcl$c RBL$c b_vcl i=v(b_ucl)*(v(RBL$c)-v(b_vcl))/1k"
}
puts $f "Vucl b_ucl 0 [wave clamp 0]"
puts $f "Bvcl b_vcl 0 v=v(vdd)-0.35"
puts $f "Vupre b_upre 0 [wave pre 1]"
puts $f "Bpre b_pre 0 v=v(vdd)*v(b_upre)"
set saves {}
for {set c 0} {$c < $C} {incr c} { lappend saves v(RBL$c) }
foreach m $map { lassign $m sn r c; lappend saves v(sn_${r}_$c) }
if {$fault eq "snshort"} { set saves [lsearch -all -inline -not -exact $saves v(sn_0_1)]; lappend saves v(WBL1) }
foreach s $saves { puts $f ".save $s" }
puts $f ".control"
puts $f "set noaskquit"
puts $f "set filetype=binary"
# runs: explicit "-runs {{T VDD WWL} ...}" or the product of -temps, -vdds, -wwls
if {[dict exists $opt -runs]} { set runs [dict get $opt -runs] } else {
  set runs {}
  foreach tc [dict get $opt -temps] { foreach vd [dict get $opt -vdds] { foreach vw [dict get $opt -wwls] { lappend runs [list $tc $vd $vw] } } }
}
foreach run $runs {
  lassign $run tc vd vw
  puts $f "option temp=$tc"
  puts $f "alter vvdd dc=$vd"
  puts $f "alter vwlow dc=$vw"
  puts $f "tran [format %.4gn [expr {$GRID*1e9}]] [format %.6gn [expr {$TEND*1e9}]]"
  puts $f "write run_${tc}_${vd}_${vw}.raw"
  puts $f "echo DONE $tc $vd $vw"
  puts $f "destroy all"
}
puts $f "quit"
puts $f ".endc"
puts $f ".end"
close $f

set f [open $out/plan.tsv w]
puts $f "# rows $R cols $C tclk $TCLK grid $GRID ncyc $NCYC fault $fault m $M"
puts $f "cycle\ttype\trow\tpattern\tdata"
foreach row $plan { puts $f [join $row \t] }
close $f
set f [open $out/map.tsv w]
puts $f "node\trow\tcol"
foreach m $map { lassign $m sn r c; puts $f "sn_${r}_$c\t$r\t$c" }
close $f
puts "pattern.tcl: $top ${R}x$C, [llength $wdev] write / [llength $rdev] read devices, $sncount storage nodes\
 ([expr {$sncount - $R*$C}] dummies), $NCYC cycles, fault $fault -> $out/deck.spice"
