#!/usr/bin/env tclsh
# prep_netlist.tcl - turns a gca_col16 netlist (stand-in, xschem schematic or Magic extraction) into the
# flat subckt the retention bench instantiates:
#   .subckt gca_col16_ret WWL0..15 RWL0..15 WBL0 RBL0 VDD VSS SN<r1> SN<r0>
# - pins are read from the source's `.subckt gca_col16` line (any order; VSUBS/SUB taken as VSS);
# - subckts of our own defined in the file are flattened (kit devices sky130_fd_pr__* stay instances);
# - internal nodes are renamed n1, n2, ... (extracted names like a_12_n3# need no quoting);
# - the storage node of row r is found from the devices, not from names: the gate of the nfet_01v8_lvt
#   whose source/drain are RWL<r> and RBL0; a pfet_01v8_hvt with gate WWL<r> must touch it;
# - -fault wl_min: every pfet_01v8_hvt with L = 0.25 gets L = 0.15 (planted fault: write L at minimum);
# - -rshort OHMS (default 1e4): resistors up to OHMS are shorted (their nodes merged, the capacitance kept):
#   extracted wire R is < 1 kOhm here, R*C < 0.1 ns against 200 ps edges and microsecond-to-millisecond
#   retention, and it multiplies the node count (and simulation time) by ~5. -rshort 0 keeps every resistor.
# usage: tclsh prep_netlist.tcl IN.spice OUT.spice -rows {5 10} [-fault none|wl_min] [-rshort 1e4]
lassign $argv in out
array set O {-rows {5 10} -fault none -rshort 1e4}
array set O [lrange $argv 2 end]

proc lines {file} {
  set f [open $file]; set txt [read $f]; close $f
  set ls {}
  foreach l [split $txt \n] {
    set l [string trimright $l "\r"]
    if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
    regsub {\s[;$].*$} $l "" l
    if {[regexp {^\s*\+(.*)$} $l - rest] && [llength $ls]} { lset ls end "[lindex $ls end] $rest"; continue }
    lappend ls [string trim $l]
  }
  return $ls
}
# subckt definitions: name -> {ports {..} body {lines}}
set SUB {}; set cur ""
foreach l [lines $in] {
  set t [regexp -all -inline {\S+} $l]
  set k [string tolower [lindex $t 0]]
  if {$k eq ".subckt"} {
    set cur [lindex $t 1]
    set ports [lmap x [lrange $t 2 end] { if {[string match *=* $x]} continue; set x }]
    dict set SUB $cur [dict create ports $ports body {}]
    continue
  }
  if {$k eq ".ends"} { set cur ""; continue }
  if {$cur ne "" && ![string match .* $k]} { dict with SUB $cur { lappend body $t } }
}
# the column subckt: gca_col16, or a variant of it (gca_col16_lwmin, the layout-level fault column)
set TOP gca_col16
if {![dict exists $SUB $TOP]} {
  set TOP [lindex [lsort [lsearch -all -inline [dict keys $SUB] gca_col16*]] 0]
  if {$TOP eq ""} { puts stderr "prep_netlist: no .subckt gca_col16 in $in"; exit 1 }
}

# element -> {nodes prefix-rest}; X: nodes are the tokens before the last token without '='
proc split_el {t} {
  set c [string tolower [string index [lindex $t 0] 0]]
  switch -- $c {
    r - c - l - d - v - i { set n 2 }
    m { set n 4 }
    x {
      set n 0
      for {set i 1} {$i < [llength $t]} {incr i} { if {![string match *=* [lindex $t $i]]} { set n $i } }
      incr n -1
    }
    default { error "prep_netlist: element type not handled: [lindex $t 0]" }
  }
  list [lrange $t 1 $n] [lrange $t [expr {$n+1}] end]
}
# flatten: emit {name nodes rest} with nodes in the top scope
set flat {}
proc expand {sub map prefix} {
  global SUB flat
  foreach t [dict get $SUB $sub body] {
    lassign [split_el $t] nodes rest
    set nn [lmap x $nodes { if {[dict exists $map $x]} { dict get $map $x } elseif {$x in {0 gnd GND}} { set x } else { set x "$prefix$x" } }]
    set model [lindex $rest 0]
    if {[string tolower [string index [lindex $t 0] 0]] eq "x" && [dict exists $SUB $model]} {
      set m {}
      foreach p [dict get $SUB $model ports] x $nn { dict set m $p $x }
      expand $model $m "$prefix[lindex $t 0]/"
    } else {
      lappend flat [list "$prefix[lindex $t 0]" $nn $rest]
    }
  }
}
set top [dict get $SUB $TOP ports]
set want {}
for {set i 0} {$i < 16} {incr i} { lappend want WWL$i }
for {set i 0} {$i < 16} {incr i} { lappend want RWL$i }
lappend want WBL0 RBL0 VDD VSS
# canonical pin name of each source port
set map {}
foreach p $top {
  set q [string map {[ "" ] "" < "" > ""} $p]
  set hit [lsearch -exact -nocase $want $q]
  if {$hit >= 0} { dict set map $p [lindex $want $hit] } elseif {[string toupper $q] in {VSUBS SUB}} { dict set map $p VSS } else {
    puts stderr "prep_netlist: unexpected pin $p of gca_col16"; exit 1 }
}
foreach w $want { if {$w ni [dict values $map]} { puts stderr "prep_netlist: pin $w missing from gca_col16"; exit 1 } }
expand $TOP $map "I/"
# nets for identification: nodes joined by resistors (extresist splits a net into subnodes NET.t1, NET.n0 ..)
proc root {x} { global UF; while {[info exists UF($x)] && $UF($x) ne $x} { set x $UF($x) }; return $x }
foreach e $flat {
  lassign $e name nodes rest
  if {[string tolower [string index [lindex [split $name /] end] 0]] eq "r"} {
    set a [root [lindex $nodes 0]]; set b [root [lindex $nodes 1]]
    if {$a ne $b} { if {$a in $want} { set UF($b) $a } else { set UF($a) $b } }
  }
}

proc lc {x} { string tolower $x }
# storage nodes of the target rows (the read device's gate terminal; with extracted R, its subnode)
set sn {}
foreach r $O(-rows) {
  set g {}
  foreach e $flat {
    lassign $e name nodes rest
    if {![string match -nocase *nfet_01v8_lvt* [lindex $rest 0]]} continue
    lassign $nodes d gt s
    if {[lsort [list [lc [root $d]] [lc [root $s]]]] eq [lsort [list [lc RWL$r] [lc RBL0]]]} { lappend g $gt }
  }
  if {[llength $g] != 1} { puts stderr "prep_netlist: row $r: [llength $g] read devices between RWL$r and RBL0 (want 1)"; exit 1 }
  set g [lindex $g 0]
  set ok 0
  foreach e $flat {
    lassign $e name nodes rest
    if {[string match -nocase *pfet_01v8_hvt* [lindex $rest 0]] && [lc [root [lindex $nodes 1]]] eq [lc WWL$r] && [root $g] in [list [root [lindex $nodes 0]] [root [lindex $nodes 2]]]} { set ok 1 }
  }
  if {!$ok} { puts stderr "prep_netlist: row $r: no pfet_01v8_hvt with gate WWL$r on the storage node $g"; exit 1 }
  dict set sn $g SN$r
}
# short the small resistors: nodes merged into their net's root (a pin where the net has one)
proc rval {v} {
  if {![regexp -nocase {^([0-9.eE+-]+)(meg|[tgkmunpf])?} $v - x u]} { return 1e99 }
  set m [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $u]]
  expr {$x*$m}
}
set nshort 0
if {$O(-rshort) > 0} {
  set keep {}
  foreach e $flat {
    lassign $e name nodes rest
    set t [string tolower [string index [lindex [split $name /] end] 0]]
    if {$t eq "r" && [rval [lindex $rest 0]] <= $O(-rshort)} { incr nshort; continue }
    lappend keep $e
  }
  # SN probes stay on the read device's gate node: map every node to its R-net root, probes to the root
  set flat {}
  foreach e $keep {
    lassign $e name nodes rest
    set nn [lmap x $nodes { root $x }]
    set t [string tolower [string index [lindex [split $name /] end] 0]]
    if {$t eq "c" && [lindex $nn 0] eq [lindex $nn 1]} continue
    lappend flat [list $name $nn $rest]
  }
  set sn2 {}
  dict for {g v} $sn { dict set sn2 [root $g] $v }
  set sn $sn2
}
# rename nodes
set ren {}; set k 0
foreach w $want { dict set ren $w $w }
dict for {g s} $sn { dict set ren $g $s }
set body {}; set nfault 0
foreach e $flat {
  lassign $e name nodes rest
  set nn [lmap x $nodes { if {$x in {0 gnd GND}} { set x } elseif {[dict exists $ren $x]} { dict get $ren $x } else { dict set ren $x n[incr k]; dict get $ren $x } }]
  if {$O(-fault) eq "wl_min" && [string match -nocase *pfet_01v8_hvt* [lindex $rest 0]]} {
    set new {}
    foreach tok $rest {
      if {[regexp -nocase {^l=(.*)$} $tok - v] && [string is double -strict $v]} {
        # 0.25 um (or 25 in 0.01 um scale units) -> minimum 0.15
        if {abs($v-0.25) < 1e-6} { set tok [string range $tok 0 1]0.15; incr nfault } elseif {abs($v-25) < 1e-6} { set tok [string range $tok 0 1]15; incr nfault }
      }
      lappend new $tok
    }
    set rest $new
  }
  regsub -all {[^A-Za-z0-9_]} $name _ nm
  lappend body "[string index [lindex [split $name /] end] 0]_$nm [join $nn] [join $rest]"
}
if {$O(-fault) eq "wl_min" && $nfault == 0} { puts stderr "prep_netlist: fault wl_min found no pfet_01v8_hvt with L=0.25"; exit 1 }
set o [open $out.tmp w]
puts $o "* flat $TOP from $in for the retention bench (prep_netlist.tcl, fault $O(-fault), $nfault devices changed)"
puts $o ".subckt gca_col16_ret [join $want] [join [lmap r $O(-rows) {set r SN$r}]]"
puts $o [join $body \n]
puts $o ".ends gca_col16_ret"
close $o; file rename -force $out.tmp $out
puts "prep_netlist: $in -> $out: [llength $body] elements ($nshort resistors <= $O(-rshort) Ohm shorted), storage nodes [dict keys $sn], fault $O(-fault) ($nfault changed)"
