#!/usr/bin/env tclsh
# Sense-amplifier DUT netlist for the benches (docs/sa.md), written from a netlist of the cell:
#
#   tclsh analysis/sa_netlist.tcl -in NET.spice -cell NAME -out DUT.spice -fingers FINGERS.tsv \
#         [-resext NAME.res.ext] [-rth 50] [-merge 0|1] [-fault none|halfA]
#
# -in is the extracted C+R netlist (signoff/extract_rc.sh: NAME_rcx.spice) or the schematic netlist (xschem,
# sign-off work dir NAME_sch.spice); the output is `.subckt sa_dut` with the cell's pins in the same order.
#  * Resistor reduction (-rth, ohm): resistors below rth are shorted (their end nodes merged), the rest kept;
#    capacitors between merged ends are dropped. A resistor of 50 ohm in series with the device channels
#    (kilo-ohms) and with tens of fF moves an edge by ~1 ps: the reduction only removes the stiff sub-ps
#    time constants of the contact and via resistors that make the full netlist ~10x slower. -rth 0 keeps all.
#  * Every device instance (a finger in the layout; m devices of the schematic are expanded into m
#    instances, since the kit draws mismatch per instance) gets its own gate source `Vg<i> gate_i gate 0` in
#    series with its gate: the bench writes per-finger layout-induced threshold shifts into them
#    (source value = -dVth). FINGERS.tsv lists i, instance, model, w, l, x, y (um; channel centre from the
#    extraction's device record, empty for the schematic), the D G S nets (resistor suffixes stripped) and
#    dummy (gate net = body net or all terminals on one net).
#  * -merge 1: identical parallel instances (same nodes after the reduction, model and sizes) become one
#    instance with mult=N m=N (the kit's mismatch formula scales its draw by 1/sqrt(N), as for N fingers);
#    FINGERS.tsv column src names each finger's gate source. With -rth above every resistor (C only) the
#    extracted fingers of a device merge into one instance: ~5x faster, used by the benches.
#  * -fault halfA: planted fault "one sense-pair device halved": every finger of the input device whose gate
#    is INP gets half its W (and its diffusion areas/perimeters scaled), the rest untouched.
array set opt {-rth 50 -fault none -resext {} -cell {} -merge 0}
foreach {k v} $argv { set opt($k) $v }
foreach k {-in -out -fingers} { if {![info exists opt($k)]} { puts stderr "sa_netlist: missing $k"; exit 2 } }

proc cards {file} {
    set f [open $file]; set txt [read $f]; close $f
    set out {}
    foreach line [split $txt \n] {
        set line [string trimright $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s+\$.*$} $line {} line
        if {[string index $line 0] eq "+"} { lset out end "[lindex $out end] [string range $line 1 end]"; continue }
        lappend out [string trim $line]
    }
    return $out
}
proc num {s} {
    set s [string tolower $s]
    if {[regexp {^([-+0-9.e]+)(meg|[fpnumk])?} $s -> v u]} {
        set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
        return [expr {$v * ($u eq "" ? 1.0 : [dict get $m $u])}]
    }
    error "sa_netlist: cannot read number '$s'"
}
proc base {n} { regsub {\.[tn][0-9]+$} $n {} n; return $n }

set C [cards $opt(-in)]
# the cell's subcircuit (the first one, or the one named -cell)
set pins {}; set body {}; set in 0
foreach c $C {
    if {[string match -nocase ".subckt *" $c]} {
        if {!$in && ($opt(-cell) eq "" || [lindex $c 1] eq $opt(-cell))} { set in 1; set pins [lrange $c 2 end]; continue }
    }
    if {$in && [string match -nocase ".ends*" $c]} break
    if {$in} { lappend body $c }
}
if {![llength $pins]} { puts stderr "sa_netlist: no .subckt $opt(-cell) in $opt(-in)"; exit 1 }

# union-find over nodes joined by small resistors
array set par {}
proc find {x} { global par; while {[info exists par($x)] && $par($x) ne $x} { set x $par($x) }; return $x }
proc union {a b} {
    global par pinset
    set a [find $a]; set b [find $b]
    if {$a eq $b} return
    # a pin stays the representative
    if {[info exists pinset($b)]} { set par($a) $b } else { set par($b) $a }
}
foreach p $pins { set pinset($p) 1 }
set nr 0; set nrk 0
foreach c $body {
    if {[string tolower [string index $c 0]] eq "r"} {
        incr nr
        if {[num [lindex $c 3]] < $opt(-rth)} { union [lindex $c 1] [lindex $c 2] } else { incr nrk }
    }
}
# device positions from the resistance-extraction device records (gate terminal node -> x0 y0, .ext units)
array set pos {}
if {$opt(-resext) ne ""} {
    # the geometry unit: the plain .ext beside it carries l= (internal units) at the same device points
    set lu [dict create]
    set extf [file join [file dirname $opt(-resext)] [file rootname [file rootname [file tail $opt(-resext)]]].ext]
    set f [open $extf]
    foreach l [split [read $f] \n] {
        if {[string match "device *" $l] && [regexp {\sl=([0-9]+)} $l -> lv]} { dict set lu "[lindex $l 3],[lindex $l 4]" $lv }
    }
    close $f
    set f [open $opt(-resext)]
    foreach l [split [read $f] \n] {
        if {[string match "device *" $l]} {
            set t [lrange $l 0 end]
            # device TYPE MODEL x0 y0 x1 y1 [params] SUB GATE ...: GATE is the first quoted token after SUB
            set q [regexp -all -inline {"[^"]*"} $l]
            set g [string trim [lindex $q 1] \"]
            set pos($g) [list [lindex $t 3] [lindex $t 4]]
        }
    }
    close $f
}

set out {}; set fing {}; set grp [dict create]; set ng 0
set i 0
foreach c $body {
    set ty [string tolower [string index $c 0]]
    if {$ty eq "r"} {
        if {[num [lindex $c 3]] < $opt(-rth)} continue
        lappend out "[lindex $c 0] [find [lindex $c 1]] [find [lindex $c 2]] [lrange $c 3 end]"
        continue
    }
    if {$ty eq "c"} {
        set a [find [lindex $c 1]]; set b [find [lindex $c 2]]
        if {$a eq $b} continue
        lappend out "[lindex $c 0] $a $b [lrange $c 3 end]"
        continue
    }
    if {$ty ne "x"} { puts stderr "sa_netlist: unexpected card '$c'"; exit 1 }
    # X name d g s b model params...
    # tokens; the schematic's parameter expressions are single-quoted and may hold spaces
    set t [regexp -all -inline {[^\s=]+='[^']*'|\S+} $c]
    lassign $t name d g s b model
    set prm [dict create]
    foreach kv [lrange $t 6 end] {
        if {[regexp {^([A-Za-z_]+)=(.*)$} $kv -> k v]} { dict set prm [string tolower $k] $v }
    }
    set m 1
    foreach k {m mult} { if {[dict exists $prm $k]} { set m [expr {max($m, int([num [dict get $prm $k]]))}] } }
    dict unset prm m; dict unset prm mult
    set w [num [dict get $prm w]]; set l [num [dict get $prm l]]
    set xy {{} {}}
    if {[info exists pos($g)]} {
        lassign $pos($g) x0 y0
        if {![dict exists $lu $x0,$y0]} { puts stderr "sa_netlist: no .ext device at $x0,$y0 ($name)"; exit 1 }
        set u [expr {$l / double([dict get $lu $x0,$y0])}]
        if {![info exists unit]} { set unit $u }
        if {abs($u - $unit) > 1e-9} { puts stderr "sa_netlist: inconsistent geometry unit at $name ($u vs $unit um)"; exit 1 }
        set xy [list [format %.4f [expr {$x0*$unit + $l/2.0}]] [format %.4f [expr {$y0*$unit + $w/2.0}]]]
    } elseif {$opt(-resext) ne ""} {
        puts stderr "sa_netlist: no device record for gate node $g ($name)"; exit 1
    }
    set dn [base $d]; set gn [base $g]; set sn [base $s]; set bn [base $b]
    set dummy [expr {$gn eq $bn || ($gn eq $dn && $gn eq $sn)}]
    if {$opt(-fault) eq "halfA" && $gn eq "INP" && !$dummy} {
        set f 0.5
        dict set prm w [expr {$w * $f}]
        foreach k {ad as} { if {[dict exists $prm $k]} { dict set prm $k [expr {[num [dict get $prm $k]] * $f}] } }
        foreach k {pd ps} { if {[dict exists $prm $k]} { dict set prm $k [expr {[num [dict get $prm $k]] - $w * (1-$f) * 2}] } }
        set w [expr {$w * $f}]
    }
    set ps {}
    dict for {k v} $prm { lappend ps $k=$v }
    if {$opt(-merge)} {
        # one instance per set of identical parallel fingers (same nodes, model, sizes): mult=N m=N, the kit
        # mismatch of N fingers in one draw scaled 1/sqrt(N) (its formula); the bench applies the mean of the
        # fingers' layout shifts to the group's gate source
        # source and drain are interchangeable: canonical order (with their areas/perimeters)
        set dd [find $d]; set ss [find $s]; set pm $prm
        if {[string compare $dd $ss] > 0} {
            lassign [list $ss $dd] dd ss
            foreach {x y} {ad as pd ps nrd nrs} {
                if {[dict exists $prm $x] && [dict exists $prm $y]} { dict set pm $x [dict get $prm $y]; dict set pm $y [dict get $prm $x] }
            }
        }
        set ps {}
        dict for {k v} $pm { lappend ps $k=$v }
        set key [list $dd [find $g] $ss [find $b] $model [join $ps]]
        if {![dict exists $grp $key]} { dict set grp $key [list [incr ng] 0] }
        lassign [dict get $grp $key] gi cnt
        dict set grp $key [list $gi [expr {$cnt + $m}]]
        for {set j 0} {$j < $m} {incr j} { lappend fing [list [incr i] $name $model $w $l {*}$xy $dn $gn $sn $dummy $gi] }
        continue
    }
    for {set j 0} {$j < $m} {incr j} {
        incr i
        lappend out "XF$i [find $d] gf$i [find $s] [find $b] $model [join $ps]"
        lappend out "Vg$i gf$i [find $g] 0"
        lappend fing [list $i $name $model $w $l {*}$xy $dn $gn $sn $dummy $i]
    }
}
dict for {key v} $grp {
    lassign $key d g s b model ps
    lassign $v gi cnt
    lappend out "XF$gi $d gf$gi $s $b $model $ps mult=$cnt m=$cnt"
    lappend out "Vg$gi gf$gi $g 0"
}
set f [open $opt(-out).tmp w]
set nsrc [expr {$opt(-merge) ? $ng : [llength $fing]}]
puts $f "* sa_dut from $opt(-in): [llength $fing] fingers in $nsrc instances with gate sources Vg1..Vg$nsrc;\
 resistors $nr, kept $nrk (>= $opt(-rth) ohm); fault $opt(-fault)"
puts $f ".subckt sa_dut [join $pins]"
foreach o $out { puts $f $o }
puts $f ".ends sa_dut"
close $f
file rename -force $opt(-out).tmp $opt(-out)
set f [open $opt(-fingers).tmp w]
puts $f [join {i inst model w l x y d g s dummy src} \t]
foreach r $fing { puts $f [join $r \t] }
close $f
file rename -force $opt(-fingers).tmp $opt(-fingers)
puts "sa_netlist: [llength $fing] fingers in $nsrc instances, resistors $nr -> $nrk, pins [join $pins]"
