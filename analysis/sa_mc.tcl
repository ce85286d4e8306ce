#!/usr/bin/env tclsh
# Sense-amplifier characterisation (docs/sa.md): input-referred offset Monte Carlo by bisection, the resolve
# check at +/-50 mV and the energy per decision, on the extracted and/or the schematic netlist of a cell.
#
#   tclsh analysis/sa_mc.tcl -cell NAME -celldir DIR -extdir DIR -run DIR -out RESULTS.tsv
#        [-views "ext sch"] [-corners "tt ss ff sf fs"] [-temps "27 85"] [-vdds "1.62 1.8 1.98"]
#        [-n 200] [-seed 1] [-nbis 6] [-range 0.024] [-tevalb 1.5e-9] [-teval 2e-9] [-cmhi 0.15] [-cmlo 0.72] [-vres 0.05]
#        [-grad 0.1] [-edge 1.0] [-eyratio 0.5] [-eywin 5.0] [-saref 2.75] [-ex 10.6]
#        [-chunk 25] [-tries 10] [-mm 1|0] [-resfull 1] [-fault none|halfA] [-rth 1e12] [-merge 1] [-jobs 2] [-measured FILE]
#        [-samples FILE]
#
# -celldir holds NAME.sch (the generator's schematic: view sch, netlisted by xschem); -extdir holds
# NAME_rcx.spice and NAME.res.ext from signoff/extract_rc.sh (view ext). analysis/sa_netlist.tcl turns each
# into `sa_dut` (a gate source per instance; resistors below -rth ohm merged; with -merge 1 the identical
# parallel fingers of a device one instance with mult=N: by default C-only and merged, ~5x faster; the
# resistor and per-finger form, -rth 50 -merge 0, is the cross-check in docs/sa.md).
# One ngspice process per view, corner, temperature, VDD and chunk of -chunk samples (models loaded once per
# process, the samples loop inside benches/sa/sa_mc.ctl); at most -jobs at a time. A process that died (on this
# shared machine ngspice processes were seen killed from outside) or left fewer result lines than expected is
# rerun (its output kept as out.tryN), up to -tries attempts, then the run fails.
#
# Monte Carlo sample k (seed = -seed + k, never 0): the kit's mismatch (CORNER_mm, mc_source: every finger its
# own draw) plus, on the extracted view, layout-induced threshold shifts per finger from its extracted channel
# position (docs/mismatch.md model, same magnitudes): a linear gradient gx (x - xc) + gy (y - yc), gx, gy ~
# N(0, -grad mV/um) per sample; an edge shift -ex * -edge mV x U(0,1) on every finger side (along L) without a
# neighbouring device within -saref um in its row, and -ex * -edge * -eyratio mV x U(0,1) per exposed row side
# (no other row within -eywin um), shared by the row. The schematic view has no positions: kit mismatch only.
# -mm 0 loads the plain corner (no kit mismatch):
# the offsets are then the layout-induced part alone (parasitic asymmetry + gradient/edge shifts).
#
# Offset = Vd at which the decision flips (INP - INN), bisection at Vcm = VDD - cmhi (the top of the common mode
# the latch sees at SAE behind the PMOS-precharged lines, VDD - 0.15 V, measured on the extracted read bench; the
# offset grows with the common mode: 8.6 mV at VDD - 0.6 V, 15.1 mV at VDD - 0.15 V, docs/sa.md session 8): -nbis steps over +/- -range (default 6 over +/-24 mV: 0.75 mV steps, a
# quantisation of 0.22 mV rms against a sigma near 3 mV), each one transient whose decision is read -tevalb
# after the clock edge (the sign of OUTP - OUTM, settled or still regenerating). Reported per condition: mean,
# sigma (n-1), 3 sigma, |mean| + 3 sigma (the offset figure: the layout's systematic part is not assumed away), max |Vos|, censored samples.
# Resolve: the samples with the largest and the smallest Vos are represented by the nominal circuit (no kit
# mismatch) with Vd = +(vres - max Vos) and -(vres + min Vos), i.e. the effective input of those samples at
# +/-vres, at Vcm = VDD - cmhi and VDD - cmlo (extracted view on the full C+R netlist, -resfull); all four must
# decide correctly within the evaluate phase (-teval); t_resolve = CLK at VDD/2 to the correct output at VDD/2
# (worst of the four); energy = VDD x supply charge over one full cycle (evaluate + reset).
#
# RESULTS.tsv: view corner temp_C vdd n mean_mV sigma_mV three_sigma_mV offset_mV maxabs_mV ncens resolve_ok
#              tres_ns energy_pJ
# -measured: rows for spec_check (parameter corner temp_C measured unit source schematic vdd_worst detail),
# per corner and temperature the worst over VDD: sa_offset_3sigma (|mean| + 3 sigma), sa_resolve (the largest
# |Vos| = the smallest difference every sample resolves, ">vres" if a resolve check failed), sa_resolve_time.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches spiceinit.tcl]
array set opt {-views {ext sch} -corners {tt ss ff sf fs} -temps {27 85} -vdds {1.62 1.8 1.98} -n 200 -seed 1
    -nbis 6 -range 0.024 -teval 2e-9 -tevalb 1.5e-9 -cmhi 0.15 -cmlo 0.72 -vres 0.05 -grad 0.1 -edge 1.0 -eyratio 0.5
    -eywin 5.0 -saref 2.75 -ex 10.6 -chunk 25 -tries 10 -mm 1 -resfull 1 -fault none -rth 1e12 -merge 1 -jobs 2 -measured {} -samples {}
    -celldir {} -extdir {} -cell {} -run {} -out {}}
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "sa_mc: unknown option $k"; exit 2 }
    set opt($k) $v
}
foreach k {-cell -run -out} { if {$opt($k) eq ""} { puts stderr "sa_mc: missing $k (see the header)"; exit 2 } }
if {$opt(-seed) < 1} { puts stderr "sa_mc: -seed $opt(-seed): seeds start at 1 (never 0)"; exit 2 }
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set PDK $::env(PDK_ROOT)
set ::env(OMP_NUM_THREADS) 1
set NAME $opt(-cell)
file mkdir $opt(-run)
set RUN [file normalize $opt(-run)]

proc die {msg} { puts stderr "sa_mc: $msg"; exit 1 }
proc readtsv {file} {
    set f [open $file]; set hdr {}; set out {}
    foreach l [split [read $f] \n] {
        if {$l eq ""} continue
        set c [split $l \t]
        if {$hdr eq ""} { set hdr $c; continue }
        set d {}; foreach h $hdr v $c { dict set d $h $v }; lappend out $d
    }
    close $f; return $out
}

# ---------------------------------------------------------------- DUT netlists
set views {}
foreach v $opt(-views) {
    set dut [file join $RUN dut_$v.spice]; set fing [file join $RUN fingers_$v.tsv]
    set fault [expr {$v eq "ext" ? $opt(-fault) : "none"}]
    if {$v eq "ext"} {
        set rcx [file join $opt(-extdir) ${NAME}_rcx.spice]
        set rex [file join $opt(-extdir) $NAME.res.ext]
        foreach f [list $rcx $rex] { if {![file exists $f]} { die "no $f (run signoff/extract_rc.sh first)" } }
        set args [list -in $rcx -resext $rex -cell $NAME]
    } elseif {$v eq "sch"} {
        set sch [file join $opt(-celldir) $NAME.sch]
        if {![file exists $sch]} { die "no $sch" }
        set d [file join $RUN schnet]; file mkdir $d
        catch {exec xschem -n -s -q -x --rcfile $PDK/sky130A/libs.tech/xschem/xschemrc --tcl "set top_is_subckt 1" \
            -o $d -N ${NAME}_sim.spice $sch > $d/xschem.log 2>@1}
        if {![file exists $d/${NAME}_sim.spice]} { die "xschem did not netlist $sch" }
        set args [list -in $d/${NAME}_sim.spice -cell $NAME]
    } else { die "unknown view '$v' (ext|sch)" }
    if {[catch {exec tclsh [file join $here sa_netlist.tcl] {*}$args -out $dut -fingers $fing -rth $opt(-rth) -merge $opt(-merge) -fault $fault} msg]} {
        die "sa_netlist ($v): $msg"
    }
    lappend views $v
}

# ---------------------------------------------------------------- layout shifts (extracted view)
proc gauss {} {
    set u1 [expr {max(rand(), 1e-12)}]; set u2 [expr {rand()}]
    return [expr {sqrt(-2.0*log($u1)) * cos(6.283185307179586*$u2)}]
}
# returns list per finger (file order) of shift lists (volts, the gate-source value), and a summary
proc shifts {fingfile} {
    global opt
    set F [readtsv $fingfile]
    set nf [llength $F]
    if {[dict get [lindex $F 0] x] eq ""} {
        set ns [llength [lsort -unique [lmap f $F {dict get $f src}]]]
        return [list [lrepeat $ns [lrepeat $opt(-n) 0]] "no positions (schematic): kit mismatch only"]
    }
    set sx 0; set sy 0
    foreach f $F { set sx [expr {$sx + [dict get $f x]}]; set sy [expr {$sy + [dict get $f y]}] }
    set xc [expr {$sx/$nf}]; set yc [expr {$sy/$nf}]
    # rows: channels overlapping in y
    set idx [lsort -command {apply {{a b} {expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}}}} -indices [lmap f $F {dict get $f y}]]
    set rowof [lrepeat $nf -1]; set rows {}
    set cur {}; set top -1e9
    foreach i $idx {
        set f [lindex $F $i]
        set y0 [expr {[dict get $f y] - [dict get $f w]/2.0}]; set y1 [expr {[dict get $f y] + [dict get $f w]/2.0}]
        if {$cur ne {} && $y0 >= $top} { lappend rows $cur; set cur {}; set top -1e9 }
        lappend cur $i; set top [expr {max($top, $y1)}]
    }
    lappend rows $cur
    set r 0
    set rext {}
    foreach row $rows {
        set lo 1e9; set hi -1e9
        foreach i $row { lset rowof $i $r; set f [lindex $F $i]
            set lo [expr {min($lo, [dict get $f y] - [dict get $f w]/2.0)}]; set hi [expr {max($hi, [dict get $f y] + [dict get $f w]/2.0)}] }
        lappend rext [list $lo $hi]
        incr r
    }
    set nr [llength $rows]
    # exposed row sides (0 below, 1 above)
    set rexp {}
    for {set r 0} {$r < $nr} {incr r} {
        lassign [lindex $rext $r] lo hi
        set below 1; set above 1
        for {set q 0} {$q < $nr} {incr q} {
            if {$q == $r} continue
            lassign [lindex $rext $q] a b
            if {$b <= $lo && $lo - $b <= $opt(-eywin)} { set below 0 }
            if {$a >= $hi && $a - $hi <= $opt(-eywin)} { set above 0 }
        }
        lappend rexp [list $below $above]
    }
    # exposed finger sides along L (left, right): no other device of the row within saref
    set fexp {}
    foreach f $F i [lsearch -all $F *] {
        set left 1; set right 1
        foreach j [lindex $rows [lindex $rowof $i]] {
            if {$j == $i} continue
            set g [lindex $F $j]
            set d [expr {[dict get $g x] - [dict get $f x]}]
            set gapx [expr {abs($d) - ([dict get $f l] + [dict get $g l])/2.0}]
            if {$gapx <= $opt(-saref)} { if {$d < 0} { set left 0 } else { set right 0 } }
        }
        lappend fexp [list $left $right]
    }
    set ex [expr {$opt(-ex) * $opt(-edge) * 1e-3}]
    set ey [expr {$ex * $opt(-eyratio)}]
    set G [expr {$opt(-grad) * 1e-3}]
    expr {srand($opt(-seed))}
    set out [lrepeat $nf {}]
    for {set k 0} {$k < $opt(-n)} {incr k} {
        set gx [expr {$G * [gauss]}]; set gy [expr {$G * [gauss]}]
        set ru {}
        foreach e $rexp { lappend ru [expr {[lindex $e 0] * rand()}] [expr {[lindex $e 1] * rand()}] }
        for {set i 0} {$i < $nf} {incr i} {
            set f [lindex $F $i]
            lassign [lindex $fexp $i] el er
            set dv [expr {$gx * ([dict get $f x] - $xc) + $gy * ([dict get $f y] - $yc) \
                + $ex * ($el * rand() + $er * rand())}]
            set r [lindex $rowof $i]
            set dv [expr {$dv + $ey * ([lindex $ru [expr {2*$r}]] + [lindex $ru [expr {2*$r+1}]])}]
            # threshold up = gate source that lowers |Vgs|: -dv for n channels, +dv for p channels
            set sgn [expr {[string match *pfet* [dict get $f model]] ? 1 : -1}]
            lset out $i [concat [lindex $out $i] [format %.6g [expr {$sgn * $dv}]]]
        }
    }
    # per gate source (merged instances: the mean of their fingers' shifts)
    set bysrc [dict create]
    foreach f $F s $out { dict lappend bysrc [dict get $f src] $s }
    set agg {}
    foreach src [lsort -integer [dict keys $bysrc]] {
        set l [dict get $bysrc $src]; set m [llength $l]
        set v {}
        for {set k 0} {$k < $opt(-n)} {incr k} {
            set a 0.0; foreach s $l { set a [expr {$a + [lindex $s $k]}] }
            lappend v [format %.6g [expr {$a / $m}]]
        }
        lappend agg $v
    }
    set out $agg
    set nx 0; foreach e $fexp f $F { if {![dict get $f dummy]} { incr nx [expr {[lindex $e 0] + [lindex $e 1]}] } }
    set ny 0; foreach e $rexp { incr ny [expr {[lindex $e 0] + [lindex $e 1]}] }
    return [list $out "$nf fingers in $nr rows; active finger sides exposed along L: $nx; row sides exposed: $ny of [expr {2*$nr}]"]
}

# ---------------------------------------------------------------- bench netlist (xschem) and decks
set bdir [file join $root benches sa]
set cwd [pwd]; cd $bdir
catch {exec xschem -n -s -q -x --rcfile $PDK/sky130A/libs.tech/xschem/xschemrc -o $RUN sa_bench.sch > $RUN/xschem.log 2>@1}
cd $cwd
if {![file exists $RUN/sa_bench.spice]} { die "xschem did not netlist benches/sa/sa_bench.sch" }
set f [open $RUN/sa_bench.spice]; set bench [read $f]; close $f
if {[regexp {IS MISSING} $bench]} { die "xschem did not find sa_dut.sym" }
set f [open [file join $bdir sa_mc.ctl]]; set ctl [read $f]; close $f

set teval $opt(-teval)
set jobs {}
set nT [llength $opt(-temps)]; set nV [llength $opt(-vdds)]
foreach v $views {
    lassign [shifts [file join $RUN fingers_$v.tsv]] sh note
    puts "sa_mc: $v: $note"
    foreach corner $opt(-corners) { foreach t $opt(-temps) { foreach vdd $opt(-vdds) {
        # one condition and a chunk of samples per ngspice process (a killed process is rerun, see runjobs)
        for {set st 0} {$st < $opt(-n)} {incr st $opt(-chunk)} {
            set len [expr {min($opt(-chunk), $opt(-n) - $st)}]
            set vec ""; set samp ""; set zero ""
            set j 0
            foreach s $sh {
                incr j
                if {[llength [lsort -unique $s]] == 1 && [lindex $s 0] == 0} continue
                set s [lrange $s $st [expr {$st + $len - 1}]]
                # one value is a scalar, not a vector: pad to two (only index 0 is used)
                if {[llength $s] == 1} { lappend s 0 }
                # each value in parentheses: a bare "a -b" is read by compose as the difference a-b
                append vec "compose sh$j values [join [lmap x $s {format (%s) $x}]]\n"
                append samp "          let shv = sh$j\[k\]\n          alter v.x1.vg$j dc = \$&shv\n"
                append zero "          alter v.x1.vg$j dc = 0\n"
            }
            set d [file join $RUN ${v}_${corner}_${t}_${vdd}_$st]
            file mkdir $d
            spiceinit $d $PDK
            set c [string map [list @TEMPS@ $t @VDDS@ $vdd NSAMP $len SEED0 [expr {$opt(-seed) + $st}] \
                NBIS $opt(-nbis) RANGE $opt(-range) TSTOPB [expr {0.1e-9 + $opt(-tevalb)}] TSTOPR [expr {1.1e-9 + $teval}] \
                TEVAL $teval CMHI $opt(-cmhi) CMLO $opt(-cmlo) VRES $opt(-vres) KP0 0 KP1 1 DORES 0 \
                @VECTORS@ [string trimright $vec] @SAMPLE@ [string trimright $samp] @ZERO@ [string trimright $zero]] $ctl]
            set deck [string map [list PDKROOT $PDK CORNER [expr {$opt(-mm) ? "${corner}_mm" : $corner}] DUTFILE [file join $RUN dut_$v.spice]] $bench]
            regsub {\.end\s*$} $deck "" deck
            set f [open [file join $d deck.spice] w]; puts $f $deck; puts $f $c; puts $f ".end"; close $f
            # expected result lines: one S per sample
            lappend jobs [list $v $corner $st $d $len S]
        }
    } } }
}

# ---------------------------------------------------------------- run, at most -jobs at a time, with retries
# A job is complete when its out.txt holds the expected number of result lines and no control-script error.
proc job_ok {job} {
    lassign $job v corner st d want tag
    if {![file exists [file join $d out.txt]]} { return 0 }
    set f [open [file join $d out.txt]]; set txt [read $f]; close $f
    set f [open [file join $d err.txt]]; set etxt [read $f]; close $f
    foreach e [regexp -all -inline -line {^Error: .*} "$txt\n$etxt"] {
        if {![regexp {incomplete or empty netlist} $e]} { die "ngspice error in $d: $e" }
    }
    return [expr {[llength [regexp -all -inline -line "^$tag .*" $txt]] == $want}]
}
proc runjobs {jobs} {
    global opt
    for {set try 1} {$try <= $opt(-tries)} {incr try} {
        set pending [lmap j $jobs {expr {[job_ok $j] ? [continue] : $j}}]
        if {![llength $pending]} return
        if {$try > 1} {
            # back off before a retry (processes killed from outside tend to come in bursts)
            after [expr {min(($try - 1) * 30, 180) * 1000}]
            puts "sa_mc: rerunning [llength $pending] killed or incomplete job(s), attempt $try"
            foreach j $pending { catch {file rename -force [file join [lindex $j 3] out.txt] [file join [lindex $j 3] out.try[expr {$try-1}]]} }
        }
        set running {}
        while {[llength $pending] || [llength $running]} {
            while {[llength $running] < $opt(-jobs) && [llength $pending]} {
                set job [lindex $pending 0]; set pending [lrange $pending 1 end]
                set d [lindex $job 3]
                lappend running [exec sh -c "cd '$d' && exec ngspice -b deck.spice > out.txt 2> err.txt" &]
            }
            after 200
            set running [lmap pid $running {expr {[catch {exec kill -0 $pid}] ? [continue] : $pid}}]
        }
    }
    foreach j $jobs { if {![job_ok $j]} { die "incomplete run [lindex $j 3] after $opt(-tries) attempts (ngspice killed?)" } }
}
runjobs $jobs

# ---------------------------------------------------------------- offsets
set S [dict create]
foreach job $jobs {
    lassign $job v corner st d
    set f [open [file join $d out.txt]]; set txt [read $f]; close $f
    foreach line [split $txt \n] {
        if {[regexp {^S (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> t vd k vos cen]} {
            dict lappend S [list $v $corner $t $vd] [list [expr {$st + $k}] $vos $cen]
        }
    }
}
foreach v $views { foreach corner $opt(-corners) { foreach t $opt(-temps) { foreach vd $opt(-vdds) {
    set key [list $v $corner $t $vd]
    set n [expr {[dict exists $S $key] ? [llength [dict get $S $key]] : 0}]
    if {$n != $opt(-n)} { die "$v $corner $t C $vd V: $n of $opt(-n) samples" }
} } } }

# ---------------------------------------------------------------- resolve
# The two extreme samples of each condition are represented by their offsets: the nominal circuit (no kit
# mismatch) gets Vd = +(vres - max Vos) and -(vres + min Vos), the effective input those samples see, at both
# common modes. The extracted view runs on the full C+R netlist (the bench's C-only one is ~7 % fast:
# make sa-rcheck), the schematic on its own netlist.
set f [open [file join $bdir sa_mc.ctl]]; set rctl [read $f]; close $f
regexp {\n(\s*tran 5p TSTOPR.*?destroy all)\n} $rctl -> meas
set rdut [dict create]
foreach v $views { dict set rdut $v [file join $RUN dut_$v.spice] }
if {"ext" in $views && $opt(-resfull)} {
    set full [file join $RUN dut_ext_full.spice]
    if {[catch {exec tclsh [file join $here sa_netlist.tcl] -in [file join $opt(-extdir) ${NAME}_rcx.spice] \
            -resext [file join $opt(-extdir) $NAME.res.ext] -cell $NAME -out $full -fingers [file join $RUN fingers_full.tsv] \
            -rth 50 -merge 0 -fault $opt(-fault)} msg]} { die "sa_netlist (full): $msg" }
    dict set rdut ext $full
}
set rjobs {}
foreach v $views {
    foreach corner $opt(-corners) {
        set d [file join $RUN ${v}_${corner}_res]; file mkdir $d
        spiceinit $d $PDK
        set c ".control\nset noaskquit\n"
        foreach t $opt(-temps) { foreach vd $opt(-vdds) {
            set vs [lmap x [dict get $S [list $v $corner $t $vd]] {lindex $x 1}]
            set vmax [tcl::mathfunc::max {*}$vs]; set vmin [tcl::mathfunc::min {*}$vs]
            append c "option temp = $t\nalter VDD dc = $vd\nalter @VCLK\[pulse\] = \[ 0 $vd 0.1n 50p 50p $teval 20n \]\nlet vdv = $vd\n"
            foreach pol {1 -1} vapp [list [expr {$opt(-vres) - $vmax}] [expr {-($opt(-vres) + $vmin)}]] {
                foreach cmo [list $opt(-cmhi) $opt(-cmlo)] {
                    set m [string map [list TSTOPR [expr {1.1e-9 + $teval}] TEVAL $teval {$pol} $pol {$cmo} $cmo {$t} $t {$vd} $vd \
                        {$&k} 0 VRES $opt(-vres)] $meas]
                    append c "let vcm = vdv - $cmo\nalter VP dc = [expr {$vd - $cmo + $vapp/2.0}]\nalter VN dc = [expr {$vd - $cmo - $vapp/2.0}]\n$m\n"
                }
            }
        } }
        append c "quit\n.endc\n"
        set deck [string map [list PDKROOT $PDK CORNER $corner DUTFILE [dict get $rdut $v]] $bench]
        regsub {\.end\s*$} $deck "" deck
        set f [open [file join $d deck.spice] w]; puts $f $deck; puts $f $c; puts $f ".end"; close $f
        lappend rjobs [list $v $corner 0 $d [expr {4 * $nT * $nV}] R]
    }
}
runjobs $rjobs
set R [dict create]
foreach job $rjobs {
    lassign $job v corner st d
    set f [open [file join $d out.txt]]; set txt [read $f]; close $f
    foreach line [split $txt \n] {
        if {[regexp {^R (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> t vd k cmo vr ok tr en]} {
            dict lappend R [list $v $corner $t $vd] [list $k $cmo $vr $ok $tr $en]
        }
    }
}

proc stats {l} {
    set n [llength $l]
    set s 0.0; foreach x $l { set s [expr {$s + [lindex $x 1]}] }
    set m [expr {$s / $n}]
    set q 0.0; set mx 0.0; set nc 0
    foreach x $l { set q [expr {$q + ([lindex $x 1] - $m)**2}]; set mx [expr {max($mx, abs([lindex $x 1]))}]; incr nc [lindex $x 2] }
    set sd [expr {$n > 1 ? sqrt($q / ($n - 1)) : 0.0}]
    return [list $n $m $sd $mx $nc]
}
set o [open $opt(-out).tmp w]
puts $o [join {view corner temp_C vdd n mean_mV sigma_mV three_sigma_mV offset_mV maxabs_mV ncens resolve_ok tres_ns energy_pJ} \t]
set res [dict create]
dict for {key l} $S {
    lassign $key v corner t vd
    lassign [stats $l] n m sd mx nc
    set rok 1; set tr 0; set en 0.0; set nr 0
    if {[dict exists $R $key]} {
        foreach r [dict get $R $key] {
            lassign $r k cmo vr ok trr e
            if {!$ok} { set rok 0 }
            set tr [expr {max($tr, $trr)}]; set en [expr {$en + $e}]; incr nr
        }
        set en [expr {$en / $nr}]
    } else { set rok 0 }
    if {$nr != 4} { set rok 0 }
    set row [list $v $corner $t $vd $n [format %.3f [expr {$m*1e3}]] [format %.3f [expr {$sd*1e3}]] \
        [format %.3f [expr {3*$sd*1e3}]] [format %.3f [expr {(abs($m)+3*$sd)*1e3}]] [format %.3f [expr {$mx*1e3}]] \
        $nc $rok [format %.4f [expr {$tr*1e9}]] [format %.4f [expr {$en*1e12}]]]
    puts $o [join $row \t]
    dict set res $key $row
}
close $o
file rename -force $opt(-out).tmp $opt(-out)
if {$opt(-samples) ne ""} {
    set o [open $opt(-samples) w]
    puts $o [join {tag view corner temp_C vdd k vos_V cens} \t]
    dict for {key l} $S { foreach x [lsort -integer -index 0 $l] { puts $o [join [list S {*}$key {*}$x] \t] } }
    close $o
}
puts "sa_mc: wrote $opt(-out) ([dict size $res] conditions)"

# ---------------------------------------------------------------- measured rows (worst over VDD)
if {$opt(-measured) ne ""} {
    set o [open $opt(-measured).tmp w]
    puts $o [join {parameter corner temp_C measured unit source schematic vdd_worst detail} \t]
    foreach corner $opt(-corners) {
        foreach t $opt(-temps) {
            set w [dict create]
            foreach v $views {
                set off -1; set offv -; set offc 0; set rs -1; set rsv -; set rok 1; set tr -1; set trv -; set det {}
                foreach vd $opt(-vdds) {
                    set key [list $v $corner $t $vd]
                    if {![dict exists $res $key]} continue
                    lassign [dict get $res $key] - - - - n mean sd three offs mx nc ok trn en
                    if {$offs > $off} { set off $offs; set offv $vd; set det "n=$n mean=$mean sigma=$sd mV" }
                    if {$nc} { set offc 1 }
                    if {$mx > $rs} { set rs $mx; set rsv $vd }
                    if {!$ok} { set rok 0 }
                    if {$trn > $tr} { set tr $trn; set trv $vd }
                    dict set w $v E$vd $en
                }
                dict set w $v [list [expr {$offc ? ">$off" : $off}] $offv [expr {$rok ? $rs : ">[expr {$opt(-vres)*1e3}]"}] $rsv $tr $trv $det]
            }
            set main [lindex $views 0]
            set oth [expr {[llength $views] > 1 ? [lindex $views 1] : ""}]
            lassign [dict get $w $main] off offv rs rsv tr trv det
            set so -; set sr -; set st -
            if {$oth ne ""} { lassign [dict get $w $oth] so - sr - st }
            set src "analysis/sa_mc.tcl $main netlist, N=$opt(-n) seeds $opt(-seed)..[expr {$opt(-seed)+$opt(-n)-1}], VDD $opt(-vdds)"
            puts $o [join [list sa_offset_3sigma $corner $t $off mV "$src (|mean|+3 sigma at Vcm=VDD-$opt(-cmhi))" $so $offv $det] \t]
            puts $o [join [list sa_resolve $corner $t $rs mV "$src (max |Vos|; +/-[expr {$opt(-vres)*1e3}] mV resolved by the extreme samples at Vcm=VDD-$opt(-cmhi) and VDD-$opt(-cmlo))" $sr $rsv -] \t]
            puts $o [join [list sa_resolve_time $corner $t $tr ns "$src (CLK to output at VDD/2, +/-[expr {$opt(-vres)*1e3}] mV, worst sample)" $st $trv -] \t]
        }
    }
    close $o
    file rename -force $opt(-measured).tmp $opt(-measured)
}
