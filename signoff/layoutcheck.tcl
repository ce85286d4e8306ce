# Layout-intent check, run in Magic (batch). For every cell directory in env UCT_LC_CELLS (space separated)
# whose NAME.meta carries an `intent` dict (docs/conventions.md), checks the LAYOUT against that intent:
# the cell is flattened into a scratch cell and extracted; device gates, nets and tap/contact/metal
# geometry are read back from the flat .mag and .ext. Generator parameters are never read.
# Writes rows `cell<TAB>check<TAB>pass|fail<TAB>detail` to env UCT_LC_OUT (no header); scratch in UCT_LC_WORK.
#
# Definitions used (from the layout):
#   device   one gate region (connected tiles of a transistor layer) with the .ext device whose point lies
#            in it: gate/source/drain/body nets, gate rectangle, centre (area-weighted)
#   dummy    a device whose gate net is its body (rail) net, or is both of its diffusion nets
#            (a diode-connected device, gate = one diffusion only, is NOT a dummy)
#   row      devices whose gate regions overlap in y (transitively), ordered by x
#   matched device group   non-dummy devices with the same gate net and the same {source, drain} net set
# Checks per intent key:
#   ringed 1      ring_present: tap paint exists; ring_closed: tap paint encloses every device (flood
#                 fill from outside the cell); ring_contacted: tap contacts, li and mcon each enclose every
#                 device with gaps <= 2*CONT_GAP (contact types count as li / metal1 where they carry
#                 them, as Magic stores them); ring_metal1: metal1 encloses every device
#   dummies row_ends|all_sides   dummies: every row starts and ends with a dummy; all_sides also the
#                 bottom and top rows are all dummies
#   (always)      extract: the flat cell extracted; reports device and dummy counts
#   pattern CC    centroid: the area-weighted centroids of all matched device groups coincide within one
#                 grid step (5 nm) in x and in y
#   pattern CCrow centroid_rows: every matched group lies in one row and, row by row, the centroids of the
#                 groups of that row coincide within 5 nm (blocks with an n row and a p row, each palindromic)
#   pattern ID    interdigitated: >= 2 matched groups, each row holds every group
#   array {rows R cols C dummy_edges E}   array_grid: devices sit on a full grid of (R+2E) x (C+2E);
#                 array_dummy_edges: with E=1 every edge-row/column device is a dummy, every inner one not
#   gcarray {rows R cols C}   2T gain-cell array (lib/gcarray.tcl). A cell = a pfet (write) and the nfet
#                 (read) whose gate is one of the pfet's diffusion nets (SN). An ACTIVE cell has its write
#                 gate on a WWL* net, its other write terminal on WBL*, read terminals on RBL* and RWL*;
#                 anything else is a dummy.
#                 gc_cells: every pfet pairs with exactly one read nfet through an SN net used by nothing else
#                 gc_grid: the write devices sit on a full (R+2) x (C+2) grid, read devices likewise
#                 gc_dummy_edges: every edge cell of the grid is a dummy and every inner cell active
#                 gc_dummy_tied: no dummy gate floats: write gates on VSS, VDD or a WWL*; read gates on an SN
#                 that a write device drives; a dummy read device sharing an RBL* has its other terminal at VDD
#                 gc_taps: p-tap contacts above and below the array and every n-channel gate within LU.2
#                 (15 um, Magic's square growth) of a p-tap contact, every p-channel gate within 15 um of an
#                 n-tap contact
source [file join [file dirname [file normalize [info script]]] .. lib extread.tcl]
set CONT_GAP 300   ;# nm: contacts grown by this much must close the loop (gaps up to 0.6 um allowed)

# matched-group key of a device: its gate and its (unordered) source/drain nets
proc groupkey {d} { return "[dict get $d gate]:[join [lsort [list [dict get $d src] [dict get $d drn]]] ,]" }
# area-weighted centroid of each group of a dict key -> devices: list of {key x y ndevices}
proc centroids {grp} {
    set cs {}
    dict for {k ds} $grp {
        set A 0.0; set sx 0.0; set sy 0.0
        foreach d $ds { set a [dict get $d area]; set A [expr {$A+$a}]
            set sx [expr {$sx + $a*[dict get $d cx]}]; set sy [expr {$sy + $a*[dict get $d cy]}] }
        lappend cs [list $k [expr {$sx/$A}] [expr {$sy/$A}] [llength $ds]]
    }
    return $cs
}

proc lc_meta {dir name} {
    set f [file join $dir $name.meta]
    if {![file exists $f]} { return {} }
    set h [open $f]; set m [read $h]; close $h
    if {[catch {dict size $m}] || ![dict exists $m intent]} { return {} }
    return [dict get $m intent]
}

# rects per layer from a saved (flat) .mag: dict layer -> {{x0 y0 x1 y1} ...}
proc lc_mag_rects {file} {
    set h [open $file]; set lines [split [read $h] \n]; close $h
    set R [dict create]; set lay ""
    foreach l $lines {
        if {[regexp {^<< (\S+) >>} $l -> lay]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d] && $lay ni {checkpaint labels}} {
            dict lappend R $lay [list $a $b $c $d]
        }
    }
    return $R
}

# devices from a flat .ext: list of dicts {x y model gate src drn sub} (records read by lib/extread.tcl)
proc lc_ext_devices {file} {
    set out {}
    foreach r [uct::extread::devices $file] {
        set src [lindex [dict get $r terms] 0]
        set drn [lindex [dict get $r terms] 1]
        if {$drn eq ""} { set drn $src }
        lappend out [dict create x [dict get $r x0] y [dict get $r y0] model [dict get $r model] \
            gate [dict get $r gate] src $src drn $drn sub [dict get $r sub]]
    }
    return $out
}

# connected regions of rects (touching or overlapping); returns list of rect lists
proc lc_regions {rects} {
    set n [llength $rects]
    set par {}
    for {set i 0} {$i < $n} {incr i} { lappend par $i }
    set find {apply {{parv i} { upvar 1 $parv par
        while {[lindex $par $i] != $i} { set i [lindex $par $i] }; return $i }}}
    # bucket by 2000-unit cells to keep it near linear
    set B [dict create]
    set i 0
    foreach r $rects {
        lassign $r a b c d
        for {set bx [expr {$a / 2000 - 1}]} {$bx <= $c / 2000} {incr bx} {
            for {set by [expr {$b / 2000 - 1}]} {$by <= $d / 2000} {incr by} { dict lappend B $bx,$by $i }
        }
        incr i
    }
    dict for {k ids} $B {
        foreach i $ids {
            lassign [lindex $rects $i] a b c d
            foreach j $ids {
                if {$j <= $i} continue
                lassign [lindex $rects $j] e f g h
                if {$a <= $g && $e <= $c && $b <= $h && $f <= $d} {
                    set ri [{*}$find par $i]; set rj [{*}$find par $j]
                    if {$ri != $rj} { lset par $ri $rj }
                }
            }
        }
    }
    set G [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend G [{*}$find par $i] [lindex $rects $i] }
    return [dict values $G]
}

# devices with geometry: gate regions matched to .ext device points
proc lc_devices {R ext} {
    set fr {}
    dict for {lay rs} $R { if {[regexp {mos|fet} $lay]} { lappend fr {*}$rs } }
    set regs [lc_regions $fr]
    set devs {}
    foreach d $ext {
        set x [dict get $d x]; set y [dict get $d y]
        set hit {}
        foreach rg $regs {
            foreach r $rg {
                lassign $r a b c e
                if {$x >= $a && $x < $c && $y >= $b && $y < $e} { set hit $rg; break }
            }
            if {$hit ne {}} break
        }
        if {$hit eq {}} continue
        set A 0.0; set sx 0.0; set sy 0.0
        set bx0 1e18; set by0 1e18; set bx1 -1e18; set by1 -1e18
        foreach r $hit {
            lassign $r a b c e
            set ar [expr {double($c-$a)*($e-$b)}]
            set A [expr {$A + $ar}]
            set sx [expr {$sx + $ar*($a+$c)/2.0}]; set sy [expr {$sy + $ar*($b+$e)/2.0}]
            set bx0 [expr {min($bx0,$a)}]; set by0 [expr {min($by0,$b)}]
            set bx1 [expr {max($bx1,$c)}]; set by1 [expr {max($by1,$e)}]
        }
        dict set d area $A; dict set d cx [expr {$sx/$A}]; dict set d cy [expr {$sy/$A}]
        dict set d box [list $bx0 $by0 $bx1 $by1]
        set g [dict get $d gate]
        dict set d dummy [expr {$g eq [dict get $d sub] || ($g eq [dict get $d src] && $g eq [dict get $d drn])}]
        lappend devs $d
    }
    return $devs
}

proc lc_cmp {a b} { expr {$a < $b ? -1 : ($a > $b ? 1 : 0)} }

# rows: devices whose gate boxes overlap in y, bottom to top, each sorted by x
proc lc_rows {devs} {
    set s [lsort -command {apply {{a b} {lc_cmp [lindex [dict get $a box] 1] [lindex [dict get $b box] 1]}}} $devs]
    set rows {}; set cur {}; set top -1e18
    foreach d $s {
        lassign [dict get $d box] a b c e
        if {$cur ne {} && $b >= $top} { lappend rows $cur; set cur {}; set top -1e18 }
        lappend cur $d; set top [expr {max($top, $e)}]
    }
    if {$cur ne {}} { lappend rows $cur }
    set out {}
    foreach r $rows { lappend out [lsort -command {apply {{a b} {lc_cmp [dict get $a cx] [dict get $b cx]}}} $r] }
    return $out
}

# Does the union of `blk` rects separate every target point from the outside of `bb`?
# Flood fill over the compressed grid of rect edges. Returns list of target points reached (empty = enclosed).
proc lc_enclosed {blk bb targets} {
    lassign $bb X0 Y0 X1 Y1
    set xs [list [expr {$X0-10}] [expr {$X1+10}]]; set ys [list [expr {$Y0-10}] [expr {$Y1+10}]]
    foreach r $blk { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
    foreach t $targets { lassign $t a b; lappend xs $a; lappend ys $b }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs]-1}]; set ny [expr {[llength $ys]-1}]
    set X [dict create]; set i 0; foreach v $xs { dict set X $v $i; incr i }
    set Y [dict create]; set i 0; foreach v $ys { dict set Y $v $i; incr i }
    array set blocked {}
    foreach r $blk {
        lassign $r a b c d
        for {set i [dict get $X $a]} {$i < [dict get $X $c]} {incr i} {
            for {set j [dict get $Y $b]} {$j < [dict get $Y $d]} {incr j} { set blocked($i,$j) 1 }
        }
    }
    array set seen {}
    set stack [list {0 0}]; set seen(0,0) 1
    while {[llength $stack]} {
        lassign [lindex $stack end] i j; set stack [lrange $stack 0 end-1]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i+$di}]; set b [expr {$j+$dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            if {[info exists seen($a,$b)] || [info exists blocked($a,$b)]} continue
            set seen($a,$b) 1; lappend stack [list $a $b]
        }
    }
    set reached {}
    foreach t $targets {
        lassign $t a b
        # the grid cell whose lower-left corner is the target point
        set i [dict get $X $a]; set j [dict get $Y $b]
        if {[info exists seen($i,$j)]} { lappend reached $t }
    }
    return $reached
}

proc lc_grow {rects g} {
    set o {}
    foreach r $rects { lassign $r a b c d; lappend o [list [expr {$a-$g}] [expr {$b-$g}] [expr {$c+$g}] [expr {$d+$g}]] }
    return $o
}
proc lc_layers {R pat} {
    set o {}
    dict for {lay rs} $R { if {[regexp $pat $lay]} { lappend o {*}$rs } }
    return $o
}

# Gain-cell array checks (see the header). Returns {check {ok detail} ...}.
proc lc_gcarray {intent devs R u5 nm2u} {
    set a [dict get $intent gcarray]
    set NR [expr {[dict get $a rows] + 2}]; set NC [expr {[dict get $a cols] + 2}]
    set W {}; set Rd {}
    foreach d $devs { if {[string match *pfet* [dict get $d model]]} { lappend W $d } else { lappend Rd $d } }
    # SN: the write diffusion net that gates a read device
    set gates [dict create]
    foreach d $Rd { dict lappend gates [dict get $d gate] $d }
    set cells {}; set bad {}
    foreach w $W {
        set sn ""; set bl ""
        foreach {x y} [list [dict get $w src] [dict get $w drn] [dict get $w drn] [dict get $w src]] {
            if {[dict exists $gates $x] && [llength [dict get $gates $x]] == 1} { set sn $x; set bl $y; break }
        }
        if {$sn eq ""} { lappend bad "write device at ([expr {round([dict get $w cx])}],[expr {round([dict get $w cy])}]) drives no single read gate"; continue }
        set r [lindex [dict get $gates $sn] 0]
        set rt [list [dict get $r src] [dict get $r drn]]
        set active [expr {[string match WWL* [dict get $w gate]] && [string match WBL* $bl] \
            && [llength [lsearch -all -glob $rt RBL*]] == 1 && [llength [lsearch -all -glob $rt RWL*]] == 1}]
        lappend cells [dict create w $w r $r sn $sn bl $bl active $active]
    }
    set out {}
    lappend out gc_cells [list [expr {![llength $bad] && [llength $cells] == [llength $W] && [llength $W] == [llength $Rd]}] \
        [expr {[llength $bad] ? [join [lrange $bad 0 2] {; }] : "[llength $cells] cells (write/read pairs), [llength $Rd] read devices"}]]
    # grid of write devices and of read devices
    set ok 1; set det {}
    foreach kind {w r} {
        set xs {}; set ys {}
        foreach c $cells { lappend xs [expr {round([dict get $c $kind cx]/$u5)}]; lappend ys [expr {round([dict get $c $kind cy]/$u5)}] }
        set ux [lsort -integer -unique $xs]; set uy [lsort -integer -unique $ys]
        set occ [dict create]
        foreach x $xs y $ys { dict set occ $x,$y 1 }
        if {[llength $ux] != $NC || [llength $uy] != $NR || [dict size $occ] != $NR*$NC || [llength $cells] != $NR*$NC} { set ok 0 }
        lappend det "[expr {$kind eq "w" ? "write" : "read"}] [llength $uy] rows x [llength $ux] cols ([dict size $occ] sites)"
        set G($kind) [list $ux $uy]
    }
    lappend out gc_grid [list $ok "[join $det {, }]; intent [expr {$NR}] x [expr {$NC}]"]
    # dummy edges by write-device grid position
    lassign $G(w) ux uy
    set bad {}; set nd 0
    foreach c $cells {
        set ci [lsearch -sorted -integer $ux [expr {round([dict get $c w cx]/$u5)}]]
        set ri [lsearch -sorted -integer $uy [expr {round([dict get $c w cy]/$u5)}]]
        set edge [expr {$ci == 0 || $ri == 0 || $ci == [llength $ux]-1 || $ri == [llength $uy]-1}]
        if {$edge && [dict get $c active]} { lappend bad "edge cell row $ri col $ci is active" }
        if {!$edge && ![dict get $c active]} { lappend bad "inner cell row $ri col $ci is not active" }
        if {$edge} { incr nd }
    }
    lappend out gc_dummy_edges [list [expr {$ok && ![llength $bad]}] \
        [expr {[llength $bad] ? "[llength $bad] misplaced: [join [lrange $bad 0 2] {; }]" : "$nd dummy cells on the edges, every inner cell active"}]]
    # dummies tied
    set bad {}
    foreach c $cells {
        if {[dict get $c active]} continue
        set g [dict get $c w gate]
        if {$g ni {VSS VDD} && ![string match WWL* $g]} { lappend bad "dummy write gate on '$g'" }
        set rt [list [dict get $c r src] [dict get $c r drn]]
        if {[lsearch -glob $rt RBL*] >= 0 && "VDD" ni $rt} { lappend bad "dummy read device on [join $rt ,] (not held off)" }
    }
    lappend out gc_dummy_tied [list [expr {![llength $bad]}] [expr {[llength $bad] ? [join [lrange $bad 0 2] {; }] : "every dummy gate tied (write: VSS/VDD/WWL, read: SN driven by its write device)"}]]
    # taps (LU.2): Magic grows tap contacts by 15 um as a square
    set lu [expr {15000 * $nm2u}]
    set ok 1; set det {}
    foreach {kind lay} {n psubdiffcont p nsubdiffcont} {
        set tc [expr {[dict exists $R $lay] ? [dict get $R $lay] : {}}]
        set far 0; set worst 0
        foreach d $devs {
            if {($kind eq "p") != [string match *pfet* [dict get $d model]]} continue
            set best 1e18
            foreach t $tc {
                lassign $t x0 y0 x1 y1
                set dx [expr {max(0, max($x0 - [dict get $d cx], [dict get $d cx] - $x1))}]
                set dy [expr {max(0, max($y0 - [dict get $d cy], [dict get $d cy] - $y1))}]
                set best [expr {min($best, max($dx, $dy))}]
            }
            set worst [expr {max($worst, $best)}]
            if {$best > $lu} { incr far }
        }
        if {![llength $tc] || $far} { set ok 0 }
        lappend det "[expr {$kind eq "n" ? "n gates to p-tap" : "p gates to n-tap"}]: [llength $tc] contacts, worst [format %.2f [expr {$worst/$nm2u/1000.0}]] um, $far beyond 15 um"
    }
    # taps above and below the array
    set tc [expr {[dict exists $R psubdiffcont] ? [dict get $R psubdiffcont] : {}}]
    set ymin 1e18; set ymax -1e18
    foreach c $cells { set ymin [expr {min($ymin, [dict get $c w cy])}]; set ymax [expr {max($ymax, [dict get $c w cy])}] }
    set below 0; set above 0
    foreach t $tc { if {[lindex $t 3] < $ymin} { incr below }; if {[lindex $t 1] > $ymax} { incr above } }
    if {!$below || !$above} { set ok 0 }
    lappend det "p-tap contacts below/above the array: $below/$above"
    lappend out gc_taps [list $ok [join $det {; }]]
    return $out
}

# Flatten + extract one cell; returns dict R (rects per layer), devs, um (um per unit), u5, nm2u, bb.
proc lc_analyze {dir name w} {
    set w [file normalize $w]; set dir [file normalize $dir]
    file delete -force $w; file mkdir $w
    # fresh copies in memory
    foreach c [list $name lcflat_$name] {
        if {$c in [cellname list allcells]} { load __lc_scratch -silent; cellname delete $c }
    }
    addpath $dir
    load [file join $dir $name] -dereference -silent
    select top cell
    set um [lindex [cif scale out] 0]          ;# um per internal unit
    set u5 [expr {round(0.005 / $um)}]          ;# one 5 nm grid step in internal units
    set nm2u [expr {0.001 / $um}]
    flatten lcflat_$name
    load lcflat_$name -silent
    save [file join $w lcflat_$name.mag]
    set cwd [pwd]; cd $w
    extract all
    cd $cwd
    set R [lc_mag_rects [file join $w lcflat_$name.mag]]
    set extf [file join $w lcflat_$name.ext]
    set ext [expr {[file exists $extf] ? [lc_ext_devices $extf] : {}}]
    set devs [lc_devices $R $ext]
    # cell bbox from all rects
    set all {}; dict for {l rs} $R { lappend all {*}$rs }
    set bb {0 0 0 0}
    if {[llength $all]} {
        set bb [lindex $all 0]
        foreach r $all { lassign $r a b c d; lassign $bb e f g h
            set bb [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]] }
    }
    return [dict create R $R devs $devs um $um u5 $u5 nm2u $nm2u bb $bb]
}

proc lc_check_cell {dir work} {
    global CONT_GAP
    set name [file tail [file normalize $dir]]
    set intent [lc_meta $dir $name]
    if {$intent eq {}} { return {} }
    set rows {}
    set emit {apply {{rv chk ok det} { upvar 1 $rv rows; lappend rows [list $chk [expr {$ok ? "pass" : "fail"}] $det] }}}
    set A [lc_analyze $dir $name [file join $work $name]]
    dict with A {}
    set targets {}
    foreach d $devs { lappend targets [list [expr {round([dict get $d cx])}] [expr {round([dict get $d cy])}]] }
    if {![llength $targets]} {
        lassign $bb a b c d; lappend targets [list [expr {($a+$c)/2}] [expr {($b+$d)/2}]]
    }
    set ndev [llength $devs]
    set nd 0; foreach d $devs { incr nd [dict get $d dummy] }
    {*}$emit rows extract [file exists [file join $work $name lcflat_$name.ext]] \
        "$ndev devices extracted ($nd dummies); intent keys: [join [dict keys $intent] {, }]"

    # ---- guard ring ----
    if {[dict exists $intent ringed] && [dict get $intent ringed]} {
        set tap [lc_layers $R {^(mv)?[pn]subdiff(cont)?$}]
        set tc [lc_layers $R {^(mv)?[pn]subdiffcont$}]
        {*}$emit rows ring_present [expr {[llength $tap] > 0 && [llength $tc] > 0}] \
            "[llength $tap] tap rects, [llength $tc] tap-contact rects"
        set r [lc_enclosed $tap $bb $targets]
        {*}$emit rows ring_closed [expr {[llength $tap] && ![llength $r]}] \
            [expr {[llength $r] ? "tap does not enclose [llength $r] of [llength $targets] devices (open at e.g. [lindex $r 0])" : "tap loop encloses all [llength $targets] devices"}]
        set g [expr {round($CONT_GAP * $nm2u)}]
        set bad {}
        foreach {what pat grow} [list licon {^(mv)?[pn]subdiffcont$} $g li {^(locali|viali|polycont|(mv)?[pn]diffc|(mv)?[pn]subdiffcont)$} 0 mcon {^viali$} $g] {
            set rr [lc_enclosed [lc_grow [lc_layers $R $pat] $grow] $bb $targets]
            if {[llength $rr] || ![llength [lc_layers $R $pat]]} { lappend bad $what }
        }
        {*}$emit rows ring_contacted [expr {[llength $tc] && ![llength $bad]}] \
            [expr {[llength $bad] ? "not closed round the devices: [join $bad {, }] (gap > [expr {2*$CONT_GAP}] nm)" : "tap contacts, li and mcon close round all devices"}]
        set rr [lc_enclosed [lc_layers $R {^(metal1|viali|via1)$}] $bb $targets]
        {*}$emit rows ring_metal1 [expr {![llength $rr]}] \
            [expr {[llength $rr] ? "metal1 does not enclose [llength $rr] devices" : "metal1 loop closed"}]
    }
    # ---- dummies ----
    set lrows [lc_rows $devs]
    if {[dict exists $intent dummies] && [dict get $intent dummies] in {row_ends all_sides}} {
        set mode [dict get $intent dummies]
        set bad {}
        set i 0
        foreach row $lrows {
            if {![dict get [lindex $row 0] dummy]} { lappend bad "row $i starts with a non-dummy" }
            if {![dict get [lindex $row end] dummy]} { lappend bad "row $i ends with a non-dummy" }
            incr i
        }
        if {$mode eq "all_sides" && [llength $lrows]} {
            foreach k {0 end} what {bottom top} {
                set nd 0; foreach d [lindex $lrows $k] { if {![dict get $d dummy]} { incr nd } }
                if {$nd} { lappend bad "$what row has $nd non-dummy devices" }
            }
        }
        if {!$ndev} { lappend bad "no devices extracted" }
        set nd 0; foreach d $devs { incr nd [dict get $d dummy] }
        {*}$emit rows dummies_$mode [expr {![llength $bad]}] \
            [expr {[llength $bad] ? [join [lrange $bad 0 3] {; }] : "[llength $lrows] rows, $nd dummies of $ndev devices"}]
    }
    # ---- matched groups ----
    set grp [dict create]
    foreach d $devs {
        if {[dict get $d dummy]} continue
        set k [groupkey $d]
        dict lappend grp $k $d
    }
    if {[dict exists $intent pattern] && [dict get $intent pattern] eq "CC"} {
        set cs [centroids $grp]
        set ok [expr {[llength $cs] >= 2}]
        set det {}
        foreach c $cs { lassign $c k x y n; lappend det [format "%s(%d) at %.3f,%.3f um" $k $n [expr {$x*$um}] [expr {$y*$um}]] }
        set dmax 0
        foreach a $cs { foreach b $cs {
            set dmax [expr {max($dmax, abs([lindex $a 1]-[lindex $b 1]), abs([lindex $a 2]-[lindex $b 2]))}] } }
        if {$dmax > $u5} { set ok 0 }
        {*}$emit rows centroid $ok [format "%d groups, max centroid offset %.1f nm (limit 5): %s" [llength $cs] [expr {$dmax*$um*1000}] [join $det {; }]]
    }
    if {[dict exists $intent pattern] && [dict get $intent pattern] eq "CCrow"} {
        # per row: every matched group lies in one row, and in each row the area-weighted centroids of the
        # groups of that row coincide within 5 nm in x and y (rows of n and of p devices, each palindromic)
        set bad {}; set det {}; set dmax 0; set ng 0
        set rowof [dict create]
        set i 0
        foreach row $lrows {
            set g [dict create]
            foreach d $row {
                if {[dict get $d dummy]} continue
                set k [groupkey $d]
                if {[dict exists $rowof $k] && [dict get $rowof $k] != $i} { lappend bad "group $k in rows [dict get $rowof $k] and $i" }
                dict set rowof $k $i
                dict lappend g $k $d
            }
            set cs [centroids $g]
            if {[llength $cs] == 1} { lappend bad "row $i holds one group only" }
            foreach a $cs { foreach b $cs {
                set dmax [expr {max($dmax, abs([lindex $a 1]-[lindex $b 1]), abs([lindex $a 2]-[lindex $b 2]))}] } }
            incr ng [llength $cs]
            foreach c $cs { lassign $c k x y n; lappend det [format "row %d %s(%d) at %.3f,%.3f um" $i $k $n [expr {$x*$um}] [expr {$y*$um}]] }
            incr i
        }
        if {$dmax > $u5} { lappend bad [format "max centroid offset %.1f nm" [expr {$dmax*$um*1000}]] }
        if {$ng < 2} { lappend bad "$ng matched groups" }
        {*}$emit rows centroid_rows [expr {![llength $bad]}] [format "%d groups in %d rows, max in-row centroid offset %.1f nm (limit 5)%s: %s" \
            $ng [llength $lrows] [expr {$dmax*$um*1000}] [expr {[llength $bad] ? "; FAIL: [join $bad {; }]" : ""}] [join $det {; }]]
    }
    if {[dict exists $intent pattern] && [dict get $intent pattern] eq "ID"} {
        set bad {}
        if {[dict size $grp] < 2} { lappend bad "[dict size $grp] matched groups" }
        set i 0
        foreach row $lrows {
            set ks {}
            foreach d $row { if {![dict get $d dummy]} {
                dict set ks [groupkey $d] 1 } }
            if {[dict size $ks] && [dict size $ks] != [dict size $grp]} { lappend bad "row $i holds [dict size $ks] of [dict size $grp] groups" }
            incr i
        }
        {*}$emit rows interdigitated [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad {; }] : "[dict size $grp] groups in every row"}]
    }
    # ---- array ----
    if {[dict exists $intent array]} {
        set a [dict get $intent array]
        set E [expr {[dict exists $a dummy_edges] ? [dict get $a dummy_edges] : 0}]
        set NR [expr {[dict get $a rows] + 2*$E}]; set NC [expr {[dict get $a cols] + 2*$E}]
        set xs {}; set ys {}
        foreach d $devs { lappend xs [expr {round([dict get $d cx] / $u5)}]; lappend ys [expr {round([dict get $d cy] / $u5)}] }
        set ux [lsort -integer -unique $xs]; set uy [lsort -integer -unique $ys]
        set occ [dict create]; set dup 0
        foreach d $devs x $xs y $ys {
            set k [lsearch -sorted -integer $ux $x],[lsearch -sorted -integer $uy $y]
            if {[dict exists $occ $k]} { incr dup }
            dict set occ $k $d
        }
        set ok [expr {[llength $ux] == $NC && [llength $uy] == $NR && $ndev == $NR*$NC && !$dup}]
        {*}$emit rows array_grid $ok "layout: $ndev devices on [llength $uy] rows x [llength $ux] columns (dup $dup); intent: $NR x $NC"
        if {$E} {
            set bad {}; set nd 0
            dict for {k d} $occ {
                lassign [split $k ,] ci ri
                set edge [expr {$ci == 0 || $ri == 0 || $ci == [llength $ux]-1 || $ri == [llength $uy]-1}]
                if {$edge && ![dict get $d dummy]} { lappend bad "edge device at row $ri col $ci is active (gate [dict get $d gate])" }
                if {!$edge && [dict get $d dummy]} { lappend bad "inner device at row $ri col $ci is a dummy" }
                incr nd [dict get $d dummy]
            }
            {*}$emit rows array_dummy_edges [expr {$ok && ![llength $bad]}] \
                [expr {[llength $bad] ? "[llength $bad] misplaced: [join [lrange $bad 0 2] {; }]" : ($ok ? "$nd dummies on the edge rows/columns, inner devices active" : "grid mismatch")}]
        }
    }
    # ---- gain-cell array ----
    if {[dict exists $intent gcarray]} {
        foreach {k v} [lc_gcarray $intent $devs $R $u5 $nm2u] { {*}$emit rows $k {*}$v }
    }
    load __lc_scratch -silent
    foreach c [list lcflat_$name $name] { catch {cellname delete $c} }
    set out {}
    foreach r $rows { lappend out [list $name {*}$r] }
    return $out
}

if {![info exists env(UCT_LC_CELLS)]} return
set outf $env(UCT_LC_OUT)
set work $env(UCT_LC_WORK)
file mkdir $work
set fh [open $outf w]
foreach dir $env(UCT_LC_CELLS) {
    if {[catch {lc_check_cell $dir $work} res]} {
        puts $fh [join [list [file tail $dir] layoutcheck fail "error: [string map {\n { } \t { }} $res]"] \t]
        continue
    }
    foreach r $res { puts $fh [join $r \t] }
    flush $fh
}
close $fh
quit -noprompt
