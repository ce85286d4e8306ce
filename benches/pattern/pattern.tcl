#!/usr/bin/env tclsh
# Pattern-test deck generator for a gain-cell array netlist (issue #7 item 5; docs/pattern_test.md).
#   tclsh benches/pattern/pattern.tcl -net ARRAY.spice -cell NAME -corner tt -out DIR
#        ?-temps "27 85"? ?-vdds "1.8"? ?-wwls "-0.3"? ?-runs {{T VDD WWL} ..}? ?-fault none|snshort|wblswap? ?-m 8? ?-rmerge 0|1? ?-pdk /opt/pdk?
# Writes DIR/pattern_deck.spice (one ngspice process: models loaded once, loops over temp, VDD and WWL level),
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
# Write test through the real write path (issue #8 item 3; docs/write_test.md):
#   -plan write        all0, all1 written; cb, icb written then read back (no half-select spans, no reference
#                      points); write-short: cb, icb only; write-cb: cb only; write-corners: cb, icb on rows 0 and
#                      R-1 only
#   -path ideal        (default) ideal WWL/WBL sources, the pattern-test timing
#   -path ref          ideal sources with the retention bench's write timing: WBL to data 0-0.2 ns, WWL to the
#                      low level 0.2-0.4 ns, back 9.6-9.8 ns (9.6 ns low), WBL to idle 9.85-9.95 ns; '1' = VDD
#   -path real         write rows driven by extracted/schematic level shifters (-wwldrv NET, .subckt wwl_ls, one
#                      per driven row; WE per row from the bench, SEL = VDD) and columns by WBL drivers (-wbldrv
#                      NET, .subckt wbl_drv, one per driven column; VIN = VDD - 0.45 V and IBIAS 5 uA ideal,
#                      SW0/SW1B logic from the bench: write '1' = SW0 falls 0.0-0.1, SW1B falls 0.1-0.2 ns,
#                      back SW1B 9.7-9.8, SW0 9.8-9.9 ns); WE rises at -we {rise fall} ns (default 0.2 8.9)
#   -drows/-dcols      rows/columns driven by the real blocks (default all); the others keep ideal sources
set opt [dict create -temps {27 85} -vdds 1.8 -wwls -0.3 -fault none -pdk /opt/pdk -corner tt -plan pattern \
  -path ideal -we {0.2 8.9} -drows all -dcols all -reltol 1e-4 -abstol 1e-15 -chgtol 1e-18 -gmin 1e-15]
foreach {k v} $argv { dict set opt $k $v }
foreach k {-net -cell -out} { if {![dict exists $opt $k]} { puts stderr "missing $k"; exit 2 } }
if {[dict get $opt -plan] ni {pattern write write-short write-cb write-corners}} { puts stderr "unknown -plan '[dict get $opt -plan]' (pattern|write|write-short|write-cb|write-corners)"; exit 2 }
if {[dict get $opt -path] ni {ideal ref real}} { puts stderr "unknown -path '[dict get $opt -path]' (ideal|ref|real)"; exit 2 }
if {[dict get $opt -corner] ni {tt ss ff sf fs}} { puts stderr "unknown corner '[dict get $opt -corner]' (tt ss ff sf fs)"; exit 2 }
if {![file readable [dict get $opt -net]]} { puts stderr "array netlist '[dict get $opt -net]' not found"; exit 2 }
if {[dict get $opt -path] eq "real"} {
  foreach k {-wwldrv -wbldrv} {
    if {![dict exists $opt $k] || ![file readable [dict get $opt $k]]} { puts stderr "-path real: $k netlist '[expr {[dict exists $opt $k] ? [dict get $opt $k] : ""}]' not found"; exit 2 }
  }
}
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
proc spice_num {v} {
  set v [string tolower $v]
  if {![regexp {^([-+0-9.e]+?)(meg|[afpnumkgt])?[a-z]*$} $v -> n sfx]} { return 0 }
  set mult [dict create a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
  return [expr {$n * ($sfx eq "" ? 1 : [dict get $mult $sfx])}]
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

# Extracted netlists with resistance split a net into subnodes (NET.tN, NET.nN) joined by resistors: for the
# mapping, nets joined by resistors are one group (union-find over R elements).
proc uf_find {n} {
  global UF
  while {[info exists UF($n)] && $UF($n) ne $n} { set n $UF($n) }
  return $n
}
foreach t $FLAT {
  if {[string tolower [string index [lindex $t 0] 0]] ne "r"} continue
  set a [uf_find [lindex $t 1]]; set b [uf_find [lindex $t 2]]
  if {$a ne $b} { set UF($a) $b }
}
# pins -> rows / columns (by group)
set R 0; set C 0
foreach p $PINS {
  set g [uf_find [dict get $topmap $p]]
  if {[regexp {^WWL(\d+)$} $p -> n]} { set wwlrow($g) $n; set R [expr {max($R, $n + 1)}] }
  if {[regexp {^RWL(\d+)$} $p -> n]} { set rwlrow($g) $n }
  if {[regexp {^WBL(\d+)$} $p -> n]} { set wblcol($g) $n; set C [expr {max($C, $n + 1)}]; set wblgrp($n) $g }
  if {[regexp {^RBL(\d+)$} $p -> n]} { set rblcol($g) $n }
}
if {$R == 0 || $C == 0} { puts stderr "no WWL/WBL pins in $top: $PINS"; exit 2 }

# ---------------------------------------------------------------- storage nodes by device terminal
set wdev {}; set rdev {}
foreach t $FLAT {
  if {[string tolower [string index [lindex $t 0] 0]] ne "x"} continue
  set ni [node_idx $t]
  set model [string tolower [lindex $t [expr {[lindex $ni end] + 1}]]]
  lassign [lmap i $ni {uf_find [lindex $t $i]}] d g s b
  if {[string match *pfet_01v8_hvt $model]} { lappend wdev [list [lindex $t 0] $d $g $s] }
  if {[string match *nfet_01v8_lvt $model]} {
    lappend rdev [list [lindex $t 0] $d $g $s]
    set rgate($g) [list $d $s]
    set rgnode($g) [lindex $t [lindex $ni 1]] ;# the read device's own gate node: the probe
  }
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
    set cellat($r,$c) $rgnode($sn)
    lappend map [list $rgnode($sn) $r $c]
    break
  }
}
if {[llength $map] != $R * $C} { puts stderr "found [llength $map] array storage nodes, want [expr {$R*$C}]"; exit 2 }
# -rmerge 1: merge the resistor-joined subnodes of each net into one node (a C-only extraction), after checking
# that the Elmore bound of every net (sum of its resistors x sum of its capacitance) is far below the 100-200 ps
# edges of the bench; prints the largest bound. Used for the full 16x16 (the R-extracted 16x16 runs ~4 h per
# transient); gca_4x4 is run both ways to show the figures do not move.
set RMERGE [expr {[dict exists $opt -rmerge] && [dict get $opt -rmerge]}]
if {$RMERGE} {
  foreach t $FLAT {
    set ty [string tolower [string index [lindex $t 0] 0]]
    if {$ty eq "r"} { set g [uf_find [lindex $t 1]]; set RS($g) [expr {[info exists RS($g)] ? $RS($g) : 0} + [spice_num [lindex $t 3]]] }
    if {$ty eq "c"} {
      foreach i {1 2} { set g [uf_find [lindex $t $i]]; set CS($g) [expr {[info exists CS($g)] ? $CS($g) : 0} + [spice_num [lindex $t 3]]] }
    }
  }
  foreach k {sig sup} { set worst($k) 0; set wn($k) - }
  set supg [list [uf_find vdd] [uf_find 0]]
  foreach g [array names RS] {
    set tau [expr {$RS($g) * ([info exists CS($g)] ? $CS($g) : 0)}]
    set k [expr {$g in $supg ? "sup" : "sig"}]
    if {$tau > $worst($k)} { set worst($k) $tau; set wn($k) $g }
  }
  puts "pattern.tcl: -rmerge: largest Elmore bound sum(R) x sum(C): signal nets\
 [format %.1f [expr {$worst(sig)*1e12}]] ps ($wn(sig)), supplies [format %.1f [expr {$worst(sup)*1e12}]] ps ($wn(sup))"
  # representative of each group: its pin, else its storage-node probe, else the root
  foreach p $PINS { set rep([uf_find [dict get $topmap $p]]) [dict get $topmap $p] }
  foreach m $map { set rep([uf_find [lindex $m 0]]) [lindex $m 0] }
  set F2 {}
  foreach t $FLAT {
    set ty [string tolower [string index [lindex $t 0] 0]]
    if {$ty eq "r"} continue
    foreach i [node_idx $t] {
      set g [uf_find [lindex $t $i]]
      lset t $i [expr {[info exists rep($g)] ? $rep($g) : $g}]
    }
    if {$ty eq "c" && [lindex $t 1] eq [lindex $t 2]} continue
    lappend F2 $t
  }
  set FLAT $F2
}
# rename storage nodes (the read-gate node) sn_R_C in the flat copy; other internal names made ngspice-safe
foreach m $map { lassign $m sn r c; set ren($sn) sn_${r}_$c }
set fault [dict get $opt -fault]
if {$fault eq "snshort"} {
  if {$C < 2} { puts stderr "snshort needs 2 columns"; exit 2 }
  set ren($cellat(0,1)) WBL1 ;# SN of cell (0,1) is the WBL1 net
}
for {set k 0} {$k < [llength $FLAT]} {incr k} {
  set t [lindex $FLAT $k]
  set isw [string match -nocase *pfet_01v8_hvt* $t]
  foreach i [node_idx $t] {
    set n [lindex $t $i]
    if {$fault eq "wblswap" && $isw} {
      # crossed bit lines: the write devices of columns 0 and 1 sit on each other's WBL
      set gr [uf_find $n]
      if {$gr eq $wblgrp(0)} { lset t $i WBL1; continue }
      if {$gr eq $wblgrp(1)} { lset t $i WBL0; continue }
    }
    if {[info exists ren($n)]} { lset t $i $ren($n) } elseif {[info exists SUBS($n)]} { lset t $i 0 } else {
      lset t $i [string map {. __ # _h} $n]
    }
  }
  lset FLAT $k $t
}
if {$fault eq "wblswap" && $C < 2} { puts stderr "wblswap needs 2 columns"; exit 2 }
if {$fault ni {none snshort wblswap}} { puts stderr "unknown fault $fault"; exit 2 }

# ---------------------------------------------------------------- cycle plan
# data: all0, all1, cb (bit = (r+c)%2 == 0 ? 1 : 0), icb (inverse). Per pattern, with rows A, B = 0, R-1
# (B, A for all1 and icb, so that each corner row is a victim in some pattern):
#   W  write every row (R cycles; the four corner words are rows 0 and R-1 at columns 0 and C-1)
#   C A, K, H A x M, C A, K   the other rows half-selected on their WBLs M+1 times
#   C B, K, H B x M, C B, K
#   R  read every row (R cycles), C B, K   (R reads + 1 write)
# K is a reference point for the storage-node voltages, sampled at 9.5 ns with every RBL tied to VDD - 0.35 V by
# an IDEAL bench switch (a conductance 0..1 mS ramped in 100 ps, exactly 0 when off); C is a write with that
# clamp already on, so that the row written last before each reference point is written under identical
# conditions. Why: outside reads RBL is held by the NMOS precharge device only; its level depends on the
# column data and drifts (the '1' cells pull it up to SN - Vt). Storage nodes follow RBL through the read
# device's gate capacitance, and the kick a written '1' gets depends on RBL, and neighbouring storage nodes
# couple in the extracted array. With every line and the last-written row identical at both reference points,
# the difference between two K samples is charge lost, not reversible coupling.
proc bit {p r c} {
  switch $p { all0 { return 0 } all1 { return 1 } cb { return [expr {($r + $c) % 2 == 0}] } icb { return [expr {($r + $c) % 2 == 1}] } }
}
proc rowdata {p r} { global C; set d {}; for {set c 0} {$c < $C} {incr c} { append d [bit $p $r $c] }; return $d }
set M [expr {[dict exists $opt -m] ? [dict get $opt -m] : 8}]
set plan {}
lappend plan [list 0 I - - -]
set cyc 1
proc add {ty r p} {
  global plan cyc
  if {$r eq "-"} { set d - } else { set d [rowdata $p $r] }
  lappend plan [list $cyc $ty $r $p $d]; incr cyc
}
set PLAN [dict get $opt -plan]
if {$PLAN in {write write-short write-cb write-corners}} {
  # write: all0 and all1 are written only (every cell then has a 0->1 write behind it); cb and icb are written
  # and read: every cell is written 1->0 or 0->1 in each and read back as both values.
  # write-short: cb and icb only; every cell is written both values, the icb write over a written level.
  # write-cb: cb written and read (the planted-fault run of the CI form).
  # write-corners: cb and icb on rows 0 and R-1 only (the corner rows of a large array), written then read.
  set wrows [expr {$PLAN eq "write-corners" ? [list 0 [expr {$R - 1}]] : [lsearch -all [lrepeat $R x] x]}]
  set pats [dict get {write {all0 all1 cb icb} write-short {cb icb} write-cb {cb} write-corners {cb icb}} $PLAN]
  foreach p $pats {
    foreach r $wrows { add W $r $p }
    if {$p in {cb icb}} { foreach r $wrows { add R $r $p } }
  }
}
foreach p [expr {[dict get $opt -plan] ne "pattern" ? {} : {all0 all1 cb icb}}] {
  set AB [expr {$p in {all0 cb} ? [list 0 [expr {$R - 1}]] : [list [expr {$R - 1}] 0]}]
  for {set r 0} {$r < $R} {incr r} { add W $r $p }
  foreach r $AB {
    add C $r $p; add K - $p
    for {set k 0} {$k < $M} {incr k} { add H $r $p }
    add C $r $p; add K - $p
  }
  for {set r 0} {$r < $R} {incr r} { add R $r $p }
  add C [lindex $AB 1] $p; add K - $p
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
set PATH [dict get $opt -path]
set DROWS [expr {[dict get $opt -drows] eq "all" ? [lsearch -all [lrepeat $R x] x] : [dict get $opt -drows]}]
set DCOLS [expr {[dict get $opt -dcols] eq "all" ? [lsearch -all [lrepeat $C x] x] : [dict get $opt -dcols]}]
foreach r $DROWS { if {![string is integer -strict $r] || $r < 0 || $r >= $R} { puts stderr "-drows: no row '$r' in ${R}x$C"; exit 2 } }
foreach c $DCOLS { if {![string is integer -strict $c] || $c < 0 || $c >= $C} { puts stderr "-dcols: no column '$c' in ${R}x$C"; exit 2 } }
lassign [dict get $opt -we] WER WEF
set WER [expr {$WER * 1e-9}]; set WEF [expr {$WEF * 1e-9}]
foreach row $plan {
  lassign $row cyc ty r p d
  set t [expr {$cyc * $TCLK}]
  if {$ty in {W H C} && $PATH ne "ideal"} {
    for {set c 0} {$c < $C} {incr c} {
      if {![string index $d $c]} continue
      if {$PATH eq "real" && $c in $DCOLS} {
        addev sw0$c [expr {$t+0.0e-9}] [expr {$t+0.1e-9}] 0
        addev sw1b$c [expr {$t+0.1e-9}] [expr {$t+0.2e-9}] 0
        addev sw1b$c [expr {$t+9.7e-9}] [expr {$t+9.8e-9}] 1
        addev sw0$c [expr {$t+9.8e-9}] [expr {$t+9.9e-9}] 1
      } else {
        addev wbl$c [expr {$t+0.0e-9}] [expr {$t+0.2e-9}] 1
        addev wbl$c [expr {$t+9.85e-9}] [expr {$t+9.95e-9}] 0
      }
    }
    if {$PATH eq "real" && $r in $DROWS} {
      addev we$r [expr {$t+$WER}] [expr {$t+$WER+0.1e-9}] 1
      addev we$r [expr {$t+$WEF}] [expr {$t+$WEF+0.1e-9}] 0
    } else {
      addev wwl$r [expr {$t+0.2e-9}] [expr {$t+0.4e-9}] 0
      addev wwl$r [expr {$t+9.6e-9}] [expr {$t+9.8e-9}] 1
    }
  } elseif {$ty in {W H C}} {
    for {set c 0} {$c < $C} {incr c} {
      if {[string index $d $c]} {
        addev wbl$c [expr {$t+0.1e-9}] [expr {$t+0.2e-9}] 1
        addev wbl$c [expr {$t+9.6e-9}] [expr {$t+9.7e-9}] 0
      }
    }
    addev wwl$r [expr {$t+0.3e-9}] [expr {$t+0.5e-9}] 0
    addev wwl$r [expr {$t+9.3e-9}] [expr {$t+9.5e-9}] 1
  }
  if {$ty eq "C"} {
    addev clamp [expr {$t+0.0e-9}] [expr {$t+0.1e-9}] 1
  } elseif {$ty eq "K"} {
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
source [file join [file dirname [file normalize [info script]]] .. spiceinit.tcl]; spiceinit $out $pdk
set f [open $out/pattern_deck.spice w]
puts $f "* pattern test [dict get $opt -cell] ([file tail [dict get $opt -net]]) corner [dict get $opt -corner] fault $fault"
puts $f "* generated by benches/pattern/pattern.tcl; array flattened from the netlist, storage nodes renamed sn_R_C"
puts $f ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice [dict get $opt -corner]"
puts $f ".option gmin=[dict get $opt -gmin] method=gear interp abstol=[dict get $opt -abstol] chgtol=[dict get $opt -chgtol] reltol=[dict get $opt -reltol][expr {[dict exists $opt -trtol] ? " trtol=[dict get $opt -trtol]" : ""}]"
puts $f "* ---- array under test"
foreach t $FLAT { puts $f [join $t] }
puts $f "* ---- bench (IDEAL: supply, WWL/RWL/WBL drivers and the precharge gate driver are ideal voltage sources"
puts $f "* (behavioural B sources scaling unit PWL timing waveforms by VDD); the precharge device is a real nfet)"
puts $f "Vvdd vdd 0 dc 1.8"
puts $f "Vwlow b_wlow 0 dc -0.3"
set drvpins {}
if {$PATH eq "real"} {
  # real write path: the blocks' netlists as given (own subckts), pins mapped by name
  proc subckt_pins {file name} {
    set fh [open $file]; set t [read $fh]; close $fh
    set t [regsub -all {\n\+} $t " "]
    foreach l [split $t \n] {
      set w [regexp -all -inline {\S+} $l]
      if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $name} {
        return [lmap x [lrange $w 2 end] { if {[string match *=* $x]} continue; set x }]
      }
    }
    puts stderr "no .subckt $name in $file"; exit 2
  }
  set lsp [subckt_pins [dict get $opt -wwldrv] wwl_ls]
  set wdp [subckt_pins [dict get $opt -wbldrv] wbl_drv]
  puts $f "* ---- real write path: level shifters (wwl_ls) on rows $DROWS, WBL drivers (wbl_drv) on columns $DCOLS"
  puts $f ".include [file normalize [dict get $opt -wwldrv]]"
  puts $f ".include [file normalize [dict get $opt -wbldrv]]"
  puts $f "* IDEAL bench elements of the real path: WE and switch logic sources (0/VDD), the write-'1' reference"
  puts $f "* VIN = VDD - 0.45 V and the 5 uA bias current of each WBL driver"
  puts $f "Bvin b_vin 0 v=v(vdd)-0.45"
  foreach r $DROWS {
    set nodes [lmap p $lsp { switch -- $p { WE { set x b_we$r } SEL { set x vdd } WWL { set x WWL$r } VDD { set x vdd } VSS { set x 0 } default { puts stderr "wwl_ls pin $p unknown"; exit 2 } } }]
    puts $f "Vuwe$r b_uwe$r 0 [wave we$r 0]"
    puts $f "Bwe$r b_we$r 0 v=v(vdd)*v(b_uwe$r)"
    puts $f "XLS$r [join $nodes] wwl_ls"
  }
  foreach c $DCOLS {
    set nodes [lmap p $wdp { switch -- $p { VIN { set x b_vin } VOUT { set x b_vout$c } WBL { set x WBL$c } IBIAS { set x b_ib$c } SW0 { set x b_sw0$c } SW1B { set x b_sw1b$c } VDD { set x vdd } VSS { set x 0 } default { puts stderr "wbl_drv pin $p unknown"; exit 2 } } }]
    puts $f "Vusw0$c b_usw0$c 0 [wave sw0$c 1]"
    puts $f "Bsw0$c b_sw0$c 0 v=v(vdd)*v(b_usw0$c)"
    puts $f "Vusw1b$c b_usw1b$c 0 [wave sw1b$c 1]"
    puts $f "Bsw1b$c b_sw1b$c 0 v=v(vdd)*v(b_usw1b$c)"
    puts $f "Ib$c vdd b_ib$c 5u"
    puts $f "XWD$c [join $nodes] wbl_drv"
  }
}
if {$PATH ne "real"} { set DROWS {}; set DCOLS {} }
for {set r 0} {$r < $R} {incr r} {
  if {$r in $DROWS} {
    puts $f "Vurwl$r b_urwl$r 0 [wave rwl$r 1]"
    puts $f "Brwl$r RWL$r 0 v=v(vdd)*v(b_urwl$r)"
    continue
  }
  puts $f "Vuwwl$r b_uwwl$r 0 [wave wwl$r 1]"
  puts $f "Bwwl$r WWL$r 0 v=v(vdd)*v(b_uwwl$r)+v(b_wlow)*(1-v(b_uwwl$r))"
  puts $f "Vurwl$r b_urwl$r 0 [wave rwl$r 1]"
  puts $f "Brwl$r RWL$r 0 v=v(vdd)*v(b_urwl$r)"
}
for {set c 0} {$c < $C} {incr c} {
  if {$c ni $DCOLS} {
    puts $f "Vuwbl$c b_uwbl$c 0 [wave wbl$c 0]"
    puts $f "Bwbl$c WBL$c 0 v=v(vdd)*v(b_uwbl$c)"
  }
  puts $f "XMP$c vdd b_pre RBL$c 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 mult=1 m=1"
  puts $f "Bcl$c RBL$c b_vcl i=v(b_ucl)*(v(RBL$c)-v(b_vcl))/1k"
}
puts $f "Vucl b_ucl 0 [wave clamp 0]"
puts $f "Bvcl b_vcl 0 v=v(vdd)-0.35"
puts $f "Vupre b_upre 0 [wave pre 1]"
puts $f "Bpre b_pre 0 v=v(vdd)*v(b_upre)"
# initial storage-node voltages (the operating point has floating storage nodes otherwise; the first pattern
# writes every cell before anything is read or measured)
foreach m $map { lassign $m sn r c; puts $f ".ic v(sn_${r}_$c)=0.9" }
set saves {}
for {set c 0} {$c < $C} {incr c} { lappend saves v(RBL$c) }
foreach m $map { lassign $m sn r c; lappend saves v(sn_${r}_$c) }
if {[dict get $opt -plan] ne "pattern"} {
  for {set r 0} {$r < $R} {incr r} { lappend saves v(WWL$r) }
  for {set c 0} {$c < $C} {incr c} { lappend saves v(WBL$c) }
}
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
  puts $f "rusage time totiter traniter tranpoints trancuriters loadtime lutime solvetime trantime"
  puts $f "write run_${tc}_${vd}_${vw}.raw"
  puts $f "echo DONE $tc $vd $vw"
  puts $f "destroy all"
}
puts $f "quit"
puts $f ".endc"
puts $f ".end"
close $f

set f [open $out/plan.tsv w]
puts $f "# rows $R cols $C tclk $TCLK grid $GRID ncyc $NCYC fault $fault m $M path $PATH drows [expr {$DROWS eq "" ? "-" : [join $DROWS ,]}] dcols [expr {$DCOLS eq "" ? "-" : [join $DCOLS ,]}] we [join [dict get $opt -we] ,]"
puts $f "cycle\ttype\trow\tpattern\tdata"
foreach row $plan { puts $f [join $row \t] }
close $f
set f [open $out/map.tsv w]
puts $f "node\trow\tcol"
foreach m $map { lassign $m sn r c; puts $f "sn_${r}_$c\t$r\t$c" }
close $f
puts "pattern.tcl: $top ${R}x$C, [llength $wdev] write / [llength $rdev] read devices, $sncount storage nodes\
 ([expr {$sncount - $R*$C}] dummies), $NCYC cycles, fault $fault -> $out/pattern_deck.spice"
