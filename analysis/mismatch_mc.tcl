#!/usr/bin/env tclsh
# Mismatch Monte Carlo of generated pairs, driven by the EXTRACTED layout (issue #4 step 6).
#
#   tclsh analysis/mismatch_mc.tcl -cells {LABEL CELLDIR LABEL CELLDIR ...} -out FILE.tsv \
#         [-n 200] [-seed 1] [-grad 0.1] [-edge 1.0] [-eyratio 0.5] [-fault none|cc_split|nodummy] \
#         [-ibias 10e-6] [-run DIR] [-jobs 2] [-samples FILE]
#
# CELLDIR holds NAME.ext (Magic extraction written by signoff/check_cell.sh beside the .mag) and the
# extracted netlist NAME_lay.spice (in CELLDIR or in -workroot/NAME). From the .ext `device` records the
# driver takes every finger's channel position and its role from the gate net: GA -> A, GB -> B, gate on
# the source net -> dummy D. The extracted netlist gives SA (= drain-side diffusion length ad/w).
#
# Per Monte Carlo sample k (k = 0..n-1):
#   (a) kit random mismatch: corner tt_mm, setseed SEED+k, mc_source; every finger is its own kit device
#       instance, so each finger gets its own draw (the draw order is: A fingers, B fingers, dummies, in
#       the same order in every layout, so layouts share the kit draws sample by sample - common random
#       numbers: each layout's statistics are unchanged, the layout-to-layout difference is less noisy).
#   (b) linear gradient: dVth(x,y) = gx*(x-xc) + gy*(y-yc), gx, gy ~ N(0, GRAD mV/um) per sample
#       (random direction, Rayleigh magnitude), xc, yc = centre of all fingers.
#   (c) edge shift: a finger side without another device (finger or dummy) within the window (x: kit
#       LOD reference length saref; y: EDGE_YWIN) is exposed; each exposed side gets EDGE_E*u, u ~ U(0,1)
#       (the outside neighbour is unknown: from diffusion at minimum spacing (u=0) to open field oxide
#       (u=1)); x sides draw u per finger side, y sides per row side (one structure above/below a row). EDGE_E(x) = EDGE * (kit BSIM4 LOD shift, see calibrate), EDGE_E(y) =
#       EYRATIO * EDGE_E(x). Shifts are applied as gate-voltage shifts (Vgs equivalent at the bias
#       current; the kit LOD shift is calibrated as a Vgs shift at equal current, so it includes the
#       mobility part of LOD).
# Vos = V(GA) - V(GB) with both halves diode-connected at the same current (offset_bench.sch).
# Each sample runs two op points: kit only (vkit) and kit + layout shifts (vtot); vsys = vtot - vkit.
#
# Output TSV: layout n sigma_vos_mV mean_vos_mV sigma_sys_mV sigma_kit_mV grad_mV_um edge_x_mV edge_y_mV
#             fault seed
# -fault cc_split (planted fault): active fingers re-assigned A = left half, B = right half (by x),
# dummies unchanged - a broken centroid on the same geometry. -fault nodummy: the dummies are dropped (as
# if removed from the layout), so the end fingers become exposed.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib extread.tcl]

array set opt {-n 200 -seed 1 -grad 0.1 -edge 1.0 -eyratio 0.5 -eywin 5.0 -fault none -ibias 10e-6
               -run build/mismatch/run -jobs 2 -out {} -cells {} -workroot build/work -samples {}}
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "mismatch_mc: unknown option $k"; exit 2 }
    set opt($k) $v
}
if {$opt(-out) eq "" || ![llength $opt(-cells)]} { puts stderr "usage: see header"; exit 2 }
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set PDK $::env(PDK_ROOT)
file mkdir $opt(-run)
set RUN [file normalize $opt(-run)]

# ---------------------------------------------------------------- extraction readers
proc find_file {celldir name suffix} {
    global opt
    foreach d [list $celldir [file join $opt(-workroot) $name]] {
        set f [file join $d $name$suffix]
        if {[file exists $f]} { return $f }
    }
    error "mismatch_mc: no $name$suffix in $celldir or [file join $opt(-workroot) $name]"
}

# Fingers from NAME.ext: list of dicts {role x y l w gate drain} (um); plus SA from NAME_lay.spice.
proc read_layout {celldir} {
    set name [file tail [file normalize $celldir]]
    set ext [find_file $celldir $name .ext]
    set lay [find_file $celldir $name _lay.spice]
    # geometry unit from the extracted netlist: ext2spice l (um) / .ext l (internal units)
    set f [open $lay]; set sp [read $f]; close $f
    set lsp {}; set sa {}
    foreach line [split $sp \n] {
        if {![regexp -nocase {^X\S+\s} $line]} continue
        if {[regexp {\sl=([0-9.eE+-]+)} $line -> l]} { lappend lsp $l }
        if {[regexp {\sad=([0-9.eE+-]+)} $line -> ad] && [regexp {\sw=([0-9.eE+-]+)} $line -> w] && $ad > 0} {
            lappend sa [expr {$ad / $w}]
        }
    }
    if {![llength $lsp]} { error "mismatch_mc: no devices in $lay" }
    set devs {}
    foreach r [uct::extread::devices $ext] {
        set pl [dict get $r params]
        lassign [dict get $r terms] t1 t2
        lappend devs [list [dict get $r model] [dict get $r x0] [dict get $r y0] [dict get $pl l] [dict get $pl w] \
            [dict get $r gate] $t1 $t2 [dict get $r sub]]
    }
    if {![llength $devs]} { error "mismatch_mc: no device records in $ext" }
    set u [expr {[lindex $lsp 0] / double([lindex $devs 0 3])}]   ;# um per .ext unit
    set out {}
    foreach d $devs {
        lassign $d model x0 y0 l w gate t1 t2 subs
        # the .ext point is the lower-left corner of the channel: centre = corner + (L/2, W/2)
        set x [expr {($x0 + $l/2.0) * $u}]; set y [expr {($y0 + $w/2.0) * $u}]
        switch -- $gate {
            GA { set role A } GB { set role B }
            default {
                if {$gate eq "S"} { set role D } else { error "mismatch_mc: $name: device gate on '$gate' (not GA/GB/S)" }
            }
        }
        set drain [expr {$t1 eq "S" ? $t2 : $t1}]
        if {$role ne "D" && $drain ne "D$role"} { error "mismatch_mc: $name: finger gate $gate but drain $drain" }
        lappend out [dict create role $role x $x y $y l [expr {$l*$u}] w [expr {$w*$u}] model $model]
    }
    return [dict create name $name fingers $out sa [tcl::mathfunc::min {*}$sa]]
}

# exposed sides {xl xr yb yt} (0/1) of every finger; xwin, ywin in um
proc exposure {fingers xwin ywin} {
    set res {}
    foreach f $fingers {
        set e [dict create xl 1 xr 1 yb 1 yt 1]
        foreach g $fingers {
            if {$g eq $f} continue
            set dx [expr {[dict get $g x] - [dict get $f x]}]
            set dy [expr {[dict get $g y] - [dict get $f y]}]
            set hw [expr {[dict get $f w] / 2.0}]; set hl [expr {[dict get $f l] / 2.0}]
            if {abs($dy) < $hw && $dx > 0 && $dx <= $xwin} { dict set e xr 0 }
            if {abs($dy) < $hw && $dx < 0 && -$dx <= $xwin} { dict set e xl 0 }
            if {abs($dx) < $hl + 1e-6 && $dy > 0 && $dy <= $ywin} { dict set e yt 0 }
            if {abs($dx) < $hl + 1e-6 && $dy < 0 && -$dy <= $ywin} { dict set e yb 0 }
        }
        lappend res $e
    }
    return $res
}

# ---------------------------------------------------------------- ngspice helpers
source [file join $root benches spiceinit.tcl]
proc run_ngspice {dir deck} {
    set rc [catch {exec ngspice -b $deck > [file rootname $deck].out 2> [file rootname $deck].err} err]
    set f [open [file join $dir [file rootname $deck].out]]; set o [read $f]; close $f
    return $o
}

# Kit BSIM4 LOD calibration (corner tt, no mismatch): one finger (W, L of the layout), diode-connected at
# the bias current. SA_iso = the finger's own diffusion length (from extraction); SA_nest = SA_iso + finger
# pitch (the neighbour island read as continued diffusion). Returns {E_mV saref vgs_nest vgs_iso1 vgs_iso2}:
# E = Vgs(sa=SA_iso, sb=SA_nest) - Vgs(sa=sb=SA_nest), the shift of one exposed side.
proc calibrate {model w l sa_iso pitch ibias} {
    global RUN PDK
    set sa_n [expr {$sa_iso + $pitch}]
    set d [file join $RUN cal]; file mkdir $d; spiceinit $d
    set f [open [file join $d cal.spice] w]
    puts $f "* kit LOD calibration\n.lib $PDK/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $f ".param pa=$sa_n pb=$sa_n\nI1 0 g $ibias\nX1 g g 0 0 sky130_fd_pr__${model} w=$w l=$l sa={pa} sb={pb}"
    puts $f ".control"
    foreach {a b tag} [list $sa_n $sa_n nest $sa_iso $sa_n iso1 $sa_iso $sa_iso iso2 0 0 off] {
        puts $f "alterparam pa=$a\nalterparam pb=$b\nreset\nop\necho CAL $tag \$&v(g)\ndestroy all"
    }
    puts $f ".endc\n.end"
    close $f
    set cur [pwd]; cd $d; set o [run_ngspice $d cal.spice]; cd $cur
    set v [dict create]
    foreach line [split $o \n] { if {[regexp {^CAL (\S+) (\S+)} $line -> t x]} { dict set v $t $x } }
    foreach t {nest iso1 iso2 off} { if {![dict exists $v $t]} { error "mismatch_mc: calibration failed (see $d/cal.err)" } }
    return [dict create E_mV [expr {1000.0*([dict get $v iso1] - [dict get $v nest])}] \
        sa_iso $sa_iso sa_nest $sa_n vgs_nest [dict get $v nest] vgs_iso1 [dict get $v iso1] \
        vgs_iso2 [dict get $v iso2] vgs_nolod [dict get $v off]]
}

# the kit's saref of the bin holding (w, l) (um): LOD reference length, used as the x neighbour window
proc kit_saref {model w l} {
    global PDK
    set f [open $PDK/sky130A/libs.tech/combined/continuous/models_fet.spice]; set tx [read $f]; close $f
    set sub [dict get {nfet_01v8 nshort_model nfet_01v8_lvt nlowvt_model pfet_01v8 pshort_model pfet_01v8_hvt phighvt_model} $model]
    # bin limits are in metres (lmin = 5E-7 means 0.5 um)
    set L [expr {$l*1e-6}]; set W [expr {$w*1e-6}]
    set cur ""; set g [dict create]
    foreach line [split $tx \n] {
        if {[regexp {^\.model\s+(\S+)} $line -> nm]} {
            if {[dict size $g] == 5 && [string match $sub.* $cur] && $L >= [dict get $g lmin] && $L < [dict get $g lmax]
                && $W >= [dict get $g wmin] && $W < [dict get $g wmax]} { return [expr {[dict get $g saref]*1e6}] }
            set cur $nm; set g [dict create]; continue
        }
        if {![string match $sub.* $cur]} continue
        foreach k {lmin lmax wmin wmax saref} {
            if {[regexp -nocase "(?:^|\\s)$k\\s*=\\s*(\[0-9.eE+-\]+)" $line -> val]} { dict set g $k $val }
        }
    }
    error "mismatch_mc: no $sub bin for W=$w L=$l"
}

# ---------------------------------------------------------------- random numbers (Tcl rand, seeded per sample)
proc gauss {} {
    set u1 [expr {rand()}]; if {$u1 < 1e-300} { set u1 1e-300 }
    return [expr {sqrt(-2.0*log($u1)) * cos(6.283185307179586*rand())}]
}

# ---------------------------------------------------------------- one layout: netlist + control + run
proc prepare {label lay cal} {
    global opt RUN PDK root
    set fingers [dict get $lay fingers]
    if {$opt(-fault) eq "cc_split"} {
        # planted fault: A = left half of the active fingers, B = right half (by x, then y)
        set act {}; set i 0
        foreach f $fingers { if {[dict get $f role] ne "D"} { lappend act [list $i [dict get $f x] [dict get $f y]] }; incr i }
        set act [lsort -real -index 1 [lsort -real -index 2 $act]]
        set h [expr {[llength $act] / 2}]; set j 0
        foreach a $act { lset fingers [lindex $a 0] [dict replace [lindex $fingers [lindex $a 0]] role [expr {$j < $h ? "A" : "B"}]]; incr j }
    }
    if {$opt(-fault) eq "nodummy"} {
        # planted fault: the dummies removed (neither devices nor neighbours any more)
        set keep {}
        foreach f $fingers { if {[dict get $f role] ne "D"} { lappend keep $f } }
        set fingers $keep
    }
    # order: A fingers, B fingers, dummies (each by y then x) -> same kit draw order in every layout
    set ord {}
    foreach r {A B D} {
        set sel {}
        foreach f $fingers { if {[dict get $f role] eq $r} { lappend sel $f } }
        lappend ord {*}[lsort -command {apply {{a b} {
            set c [expr {[dict get $b y] - [dict get $a y]}]
            if {abs($c) > 1e-6} { return [expr {$c > 0 ? 1 : -1}] }
            return [expr {[dict get $a x] < [dict get $b x] ? -1 : 1}] }}} $sel]
    }
    set fingers $ord
    set exp [exposure $fingers [dict get $cal saref] $opt(-eywin)]
    set xc 0.0; set yc 0.0; set nf [llength $fingers]
    foreach f $fingers { set xc [expr {$xc + [dict get $f x]/$nf}]; set yc [expr {$yc + [dict get $f y]/$nf}] }
    set ex [expr {$opt(-edge) * [dict get $cal E_mV]}]; set ey [expr {$opt(-eyratio) * $ex}]
    # per-sample shifts (mV, positive = higher Vth) for every active finger
    set nact 0
    foreach f $fingers { if {[dict get $f role] ne "D"} { incr nact } }
    set sh [lrepeat $nact {}]
    for {set k 0} {$k < $opt(-n)} {incr k} {
        expr {srand(1000003 * ($opt(-seed) + $k) + 17)}
        set gx [expr {$opt(-grad) * [gauss]}]; set gy [expr {$opt(-grad) * [gauss]}]
        # edge draws: x sides (along L, LOD direction): one U(0,1) per side of every finger, each exposed
        # x side being a different place; y sides (along W): one U(0,1) per row and side (above/below a
        # row lies one neighbouring structure, shared by the fingers of that row)
        set i 0; set uy [dict create]
        foreach f $fingers e $exp {
            set s [expr {$gx*([dict get $f x]-$xc) + $gy*([dict get $f y]-$yc)}]
            foreach side {xl xr} {
                set u [expr {rand()}]
                if {[dict get $e $side]} { set s [expr {$s + $ex * $u}] }
            }
            foreach side {yb yt} {
                set key "$side[format %.2f [dict get $f y]]"
                if {![dict exists $uy $key]} { dict set uy $key [expr {rand()}] }
                if {[dict get $e $side]} { set s [expr {$s + $ey * [dict get $uy $key]}] }
            }
            if {[dict get $f role] ne "D"} { lset sh $i [concat [lindex $sh $i] [list $s]]; incr i }
        }
    }
    # DUT subcircuit: one kit device per finger; active fingers behind a gate shift source
    set d [file join $RUN $label]; file mkdir $d; spiceinit $d
    set f [open [file join $d dut.spice] w]
    puts $f "* dut_pair from [dict get $lay name] (extracted), roles [expr {$opt(-fault) ne "none" ? "with planted fault $opt(-fault)" : "from gate nets"}]"
    puts $f ".subckt dut_pair DA DB GA GB S B"
    set i 0; set nd 0; set geo {}
    foreach fg $fingers e $exp {
        set r [dict get $fg role]; set m [dict get $fg model]
        set W [format %.4g [dict get $fg w]]; set L [format %.4g [dict get $fg l]]
        lappend geo [format "%s\t%.3f\t%.3f\t%s" $r [dict get $fg x] [dict get $fg y] [join [dict values $e] ""]]
        if {$r eq "D"} { puts $f "XD[incr nd] S S S B $m w=$W l=$L"; continue }
        incr i
        puts $f "Vsh$i g$i G$r dc 0\nXF$i D$r g$i S B $m w=$W l=$L"
    }
    puts $f ".ends"; close $f
    set f [open [file join $d fingers.tsv] w]; puts $f "role\tx_um\ty_um\texposed(xl,xr,yb,yt)"; puts $f [join $geo \n]; close $f
    # bench netlist (xschem) + control
    set f [open [file join $RUN offset_bench.spice]]; set bench [read $f]; close $f
    set bench [string map [list PDKROOT $PDK CORNER tt_mm DUTFILE [file join $d dut.spice] IBIAS [expr {$opt(-ibias) * $nact / 2}]] $bench]
    regsub {\n\.end\s*$} $bench "\n" bench
    set f [open $root/benches/mismatch/offset_mc.ctl]; set ctl [read $f]; close $f
    set vec ""; set zero ""; set samp ""
    for {set j 1} {$j <= $nact} {incr j} {
        set vals {}
        foreach s [lindex $sh [expr {$j-1}]] { lappend vals "([format %.6e [expr {-$s/1000.0}]])" }
        append vec "compose sh$j values [join $vals]\n"
        append zero "  alter v.x1.vsh$j dc = 0\n"
        append samp "  let t = sh$j\[k\]\n  alter v.x1.vsh$j dc = \$&t\n"
    }
    set ctl [string map [list NSAMP $opt(-n) SEED0 $opt(-seed) @VECTORS@ [string trimright $vec] \
        @ZERO@ [string trimright $zero] @SAMPLE@ [string trimright $samp]] $ctl]
    set f [open [file join $d mc.spice] w]; puts $f $bench; puts $f $ctl; puts $f .end; close $f
    return [dict create dir $d ex $ex ey $ey nact $nact]
}

proc stats {xs} {
    set n [llength $xs]; set m 0.0
    foreach x $xs { set m [expr {$m + $x/$n}] }
    set v 0.0
    foreach x $xs { set v [expr {$v + ($x-$m)*($x-$m)/($n-1)}] }
    return [list $m [expr {sqrt($v)}]]
}

# ---------------------------------------------------------------- main
# bench netlist from the xschem schematic
set bdir $root/benches/mismatch
set cwd [pwd]; cd $bdir
if {[catch {exec xschem -n -s -q -x --rcfile $PDK/sky130A/libs.tech/xschem/xschemrc -o $RUN \
        $bdir/offset_bench.sch > $RUN/xschem.log 2>@1} err] && ![file exists $RUN/offset_bench.spice]} {
    puts stderr "mismatch_mc: xschem netlisting failed: $err"; exit 1
}
cd $cwd
if {[regexp {IS MISSING} [exec cat $RUN/offset_bench.spice]]} { puts stderr "mismatch_mc: xschem did not find dut_pair.sym"; exit 1 }
if {![file exists $RUN/offset_bench.spice]} { puts stderr "mismatch_mc: no offset_bench.spice"; exit 1 }

set layouts {}
foreach {label celldir} $opt(-cells) { lappend layouts $label [read_layout $celldir] }
# calibration from the first layout's unit finger (all layouts must share W, L, model, SA)
set f0 [lindex [dict get [lindex $layouts 1] fingers] 0]
set unit [list [dict get $f0 model] [format %.4g [dict get $f0 w]] [format %.4g [dict get $f0 l]] [format %.4g [dict get [lindex $layouts 1] sa]]]
foreach {label lay} $layouts {
    set f1 [lindex [dict get $lay fingers] 0]
    set u1 [list [dict get $f1 model] [format %.4g [dict get $f1 w]] [format %.4g [dict get $f1 l]] [format %.4g [dict get $lay sa]]]
    if {$u1 ne $unit} { puts stderr "mismatch_mc: $label unit finger $u1 differs from $unit"; exit 1 }
}
lassign $unit model W L SA
regsub {^sky130_fd_pr__} $model {} model
# finger pitch: smallest x distance between fingers of one row (first layout)
set pitch 1e9
set fl [dict get [lindex $layouts 1] fingers]
foreach a $fl { foreach b $fl {
    set dx [expr {abs([dict get $a x]-[dict get $b x])}]
    if {abs([dict get $a y]-[dict get $b y]) < 1e-6 && $dx > 1e-6 && $dx < $pitch} { set pitch $dx }
} }
set cal [calibrate $model $W $L $SA $pitch $opt(-ibias)]
dict set cal saref [kit_saref $model $W $L]
set f [open $RUN/calibration.txt w]
puts $f "model $model W $W L $L SA_iso $SA pitch [format %.3f $pitch] saref_um [dict get $cal saref] ibias_per_finger $opt(-ibias)"
dict for {k v} $cal { puts $f "$k $v" }
close $f

set jobs {}
foreach {label lay} $layouts { lappend jobs $label [prepare $label $lay $cal] }
# run the layouts in parallel, at most -jobs at a time (non-blocking pipes, polled)
set pending $jobs; set running {}
while {[llength $pending] || [llength $running]} {
    while {[llength $pending] && [llength $running] / 2 < $opt(-jobs)} {
        set pending [lassign $pending label j]
        set fh [open "|sh -c {cd '[dict get $j dir]' && exec ngspice -b mc.spice > mc.out 2> mc.err}" r]
        fconfigure $fh -blocking 0
        lappend running $label $fh
    }
    after 100
    set next {}
    foreach {label fh} $running {
        read $fh
        if {[eof $fh]} { fconfigure $fh -blocking 1; catch {close $fh} } else { lappend next $label $fh }
    }
    set running $next
}
set out {}
set samples {}
foreach {label j} $jobs {
    set d [dict get $j dir]
    set fh [open [file join $d mc.out]]; set o [read $fh]; close $fh
    set vk {}; set vt {}; set vs {}
    foreach line [split $o \n] {
        if {[regexp {^SAMPLE (\S+) (\S+) (\S+)} $line -> k a b]} {
            lappend vk [expr {1000.0*$a}]; lappend vt [expr {1000.0*$b}]; lappend vs [expr {1000.0*($b-$a)}]
            lappend samples [format "%s\t%d\t%.6f\t%.6f" $label [expr {int($k)}] [expr {1000.0*$a}] [expr {1000.0*$b}]]
        }
    }
    if {[llength $vt] != $opt(-n)} {
        puts stderr "mismatch_mc: $label: [llength $vt] of $opt(-n) samples (see $d/mc.err)"; exit 1
    }
    lassign [stats $vt] m s; lassign [stats $vs] ms ss; lassign [stats $vk] mk sk
    lappend out [format "%s\t%d\t%.4f\t%.4f\t%.4f\t%.4f\t%.4g\t%.4g\t%.4g\t%s\t%d" $label $opt(-n) $s $m $ss $sk \
        $opt(-grad) [dict get $j ex] [dict get $j ey] $opt(-fault) $opt(-seed)]
}
file mkdir [file dirname $opt(-out)]
set f [open $opt(-out).tmp w]
puts $f "layout\tn\tsigma_vos_mV\tmean_vos_mV\tsigma_sys_mV\tsigma_kit_mV\tgrad_mV_um\tedge_x_mV\tedge_y_mV\tfault\tseed"
puts $f [join $out \n]
close $f
file rename -force $opt(-out).tmp $opt(-out)
if {$opt(-samples) ne ""} {
    set f [open $opt(-samples) w]; puts $f "layout\tk\tvos_kit_mV\tvos_mV"; puts $f [join $samples \n]; close $f
}
puts [join $out \n]
