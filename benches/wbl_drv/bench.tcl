#!/usr/bin/env tclsh
# bench.tcl - characterises the WBL driver (blocks/wbl_drv.tcl) at one process corner, in one ngspice run.
# usage: tclsh bench.tcl -netlist PREP.spice -load LOAD.spice -corner tt -out DIR
#            [-temps {27 85}] [-vdds {1.62 1.8 1.98} or 1.62,1.8,1.98] [-mc 0] [-tag sch|rcx] [-ibias 5e-6] [-dw 0.45] [-parts {A B C}]
# PREP.spice: benches/wbl_drv/prep.tcl output (subckts wbl_drv and wbl_drv_br); LOAD.spice:
# benches/wbl_drv/load_netlist.tcl output (subckt wbl_load: one WBL column of the extracted 16x16 array).
#
# Three copies of the block in one deck, each with its own supply (all set to the same VDD):
#   A  follower, pass switch on: op (quiescent supply current, bias branch included) and a DC sweep of VIN
#      0..VDD in 20 mV steps (output vs input, usable range |VOUT - VIN| <= 10 mV); the WBL column is left out
#      of this DC copy (it draws only pA of junction leakage) and is in B and C
# In MC mode, copy A runs with the MC corner models.
#   B  loop broken at the feedback device (wbl_drv_br, FB fed from VOUT through 1 Gohm, AC injected through
#      1 F), pass switch on: loop gain T = -v(VOUT)/v(FB), DC gain, unity-gain frequency, phase margin
#   C  transient of one write cycle pair (10 ns each): WBL held at 0 by the pull-down until 3 ns, then write '1'
#      (pull-down off, pass switch on: WBL -> VIN = VDD - dw) and at 13 ns write '0' (pass off, pull-down on);
#      row 5 of the column has WWL at -0.3 V during both windows (3.0-12.6 ns, 13.0-22.6 ns), storage node
#      starting at 0.7 V (a written '0'); settling time of WBL to within 10 mV of its target (write '1': the
#      follower's static output just before the edge; write '0': 0 V), counted from the data edge (3.0 ns /
#      13.0 ns; pull-down released at 3.0 ns, pass switch on at 3.1 ns: break before make), and the WBL error
#      at the WWL release (12.5 ns / 22.5 ns)
# The bias reference is an ideal current source into IBIAS (-ibias); VIN is an ideal source (the write-'1'
# reference level VDD - dw); switch controls are ideal logic levels 0 / VDD. Everything else is the block.
# MC (-mc N > 0): corner CORNER_mm (per-instance mismatch), copy A at VIN = VDD - dw, seeds 1..N
# (setseed k, mc_source, op): offset VOUT - VIN per seed, at every temperature and VDD given.
# Output: DIR/CORNER.tsv rows  kind corner temp vdd key value   (kind = tag) plus DIR/CORNER_*.dat data.
set O(-temps) {27 85}; set O(-vdds) {1.62 1.8 1.98}; set O(-mc) 0; set O(-tag) sch
set O(-ibias) 5e-6; set O(-dw) 0.45; set O(-parts) {A B C}
array set O $argv
# lists may also be given comma-separated (run.sh passes jobs through xargs/sh): -vdds 1.62,1.98
foreach k {-temps -vdds -parts} { set O($k) [string map {, " "} $O($k)] }
foreach k {-netlist -load -corner -out} { if {![info exists O($k)]} { puts stderr "bench: $k missing"; exit 2 } }
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set out [file normalize $O(-out)]; file mkdir $out
set C $O(-corner)
set netlist [file normalize $O(-netlist)]; set load [file normalize $O(-load)]

# load pins: WBL0 = the driven bit line, other WBLs idle at 0, RBL/RWL at VDD, WWL at VDD (hold)
proc load_inst {name wbl vdd {wwl5 ""}} {
    global load
    set f [open $load]; set hdr ""
    while {[gets $f l] >= 0} { if {[string match ".subckt *" $l]} { set hdr $l; break } }
    close $f
    set pins [lrange $hdr 2 end]
    set m {}
    foreach p $pins {
        switch -glob -- $p {
            WBL0 { lappend m $wbl }
            WBL* - VSS { lappend m 0 }
            WWL5 { lappend m [expr {$wwl5 eq "" ? $vdd : $wwl5}] }
            default { lappend m $vdd }
        }
    }
    return "$name [join $m { }] wbl_load"
}

# one deck per part (a DC sweep or transient of a deck holding all three copies is ~10x slower)
proc header {f part} {
    global O C pdk netlist load
    puts $f "* WBL driver bench, corner $C ($O(-tag)), part $part"
    puts $f ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice [expr {$O(-mc) > 0 ? "${C}_mm" : $C}]"
    puts $f ".include $netlist"
    puts $f ".include $load"
    puts $f ".option method=gear"
}
# MC: mc_source re-reads the deck (options and alters are lost), so every temperature/VDD pair is its own deck
# with the values written into it
set parts $O(-parts)
if {$O(-mc) > 0} {
    set parts {}
    foreach T $O(-temps) { foreach V $O(-vdds) { lappend parts M_${T}_$V } }
}
set rows {}
foreach part $parts {
    set deck [file join $out ${C}_$part.sp]
    set f [open $deck w]
    header $f $part
    switch -glob -- $part {
        M_* {
            lassign [split $part _] - T V
            puts $f "* MC: follower at VIN = VDD - dw, T = $T C, VDD = $V V"
            puts $f ".option temp=$T"
            puts $f "Vdda vdda 0 $V\nIba vdda iba $O(-ibias)\nVina vina 0 [format %.4f [expr {$V - $O(-dw)}]]"
            puts $f "Xa vina outa wbla iba 0 0 vdda 0 wbl_drv\nCwa wbla 0 1f"
        }
        A {
            puts $f "* A: follower, switch on"
            puts $f "Vdda vdda 0 1.8\nIba vdda iba $O(-ibias)\nVina vina 0 1.35"
            puts $f "Xa vina outa wbla iba 0 0 vdda 0 wbl_drv"
            # DC: the column draws only junction leakage (pA), so the sweep runs without it (10x faster on
            # the extracted netlist); the capacitor-free column would only add nodes to every DC point
            puts $f "Cwa wbla 0 1f"
        }
        B {
            puts $f "* B: loop broken at the feedback device"
            puts $f "Vddb vddb 0 1.8\nIbb vddb ibb $O(-ibias)\nBinb vinb 0 V=v(vddb)-$O(-dw)"
            puts $f "Xb vinb outb wblb ibb 0 0 vddb 0 fbb wbl_drv_br"
            puts $f "Rb outb fbb 1e9\nCb fbb injb 1\nVacb injb 0 dc 0 ac 1"
            puts $f [load_inst XLb wblb vddb]
        }
        C {
            puts $f "* C: write '1' then write '0' into row 5"
            puts $f "Vddc vddc 0 1.8\nIbc vddc ibc $O(-ibias)\nBinc vinc 0 V=v(vddc)-$O(-dw)"
            puts $f "Vp0 p0 0 pulse(1 0 3n 0.1n 0.1n 10n 40n)"
            puts $f "Vp1 p1 0 pulse(1 0 3.1n 0.1n 0.1n 9.8n 40n)"
            puts $f "Vpw pw 0 pulse(0 1 2.9n 0.2n 0.2n 9.4n 10n)"
            puts $f "Bsw0 sw0c 0 V=v(vddc)*v(p0)\nBsw1 sw1c 0 V=v(vddc)*v(p1)"
            puts $f "Bwwl wwlc 0 V=v(vddc)-v(pw)*(v(vddc)+0.3)"
            puts $f "Xc vinc outc wblc ibc sw0c sw1c vddc 0 wbl_drv"
            puts $f [load_inst XLc wblc vddc wwlc]
            puts $f ".ic v(xlc.sn5_0)=0.7"
        }
    }
    puts $f ".control"
    puts $f "set wr_singlescale\nset wr_vecnames"
    set tvs {}
    if {[string match M_* $part]} { lassign [split $part _] - T V; set tvs [list $T $V] } else {
        foreach T $O(-temps) { foreach V $O(-vdds) { lappend tvs $T $V } }
    }
    foreach {T V} $tvs {
        if 1 {
            set vin [format %.4f [expr {$V - $O(-dw)}]]
            set tag "${T}_$V"
            if {![string match M_* $part]} { puts $f "option temp=$T" }
            switch -glob -- $part/[expr {$O(-mc) > 0}] {
                A/0 {
                    puts $f "alter vdda dc=$V\nalter vina dc=$vin"
                    puts $f "op\necho \"R: $T $V iq \$&i(vdda)\"\necho \"R: $T $V vout_op \$&v(outa)\""
                    puts $f "dc vina 0 $V 0.02\nlet err = v(outa) - v(vina)\nwrdata $out/${C}_dc_$tag.dat v(outa) err"
                    puts $f "destroy all"
                }
                B/0 {
                    puts $f "alter vddb dc=$V"
                    puts $f "ac dec 40 10 10g\nlet tre = real(-v(outb)/v(fbb))\nlet tim = imag(-v(outb)/v(fbb))\nwrdata $out/${C}_ac_$tag.dat tre tim"
                    puts $f "echo \"R: $T $V ac done\"\ndestroy all"
                }
                C/0 {
                    puts $f "alter vddc dc=$V"
                    puts $f "tran 20p 25n\nwrdata $out/${C}_tr_$tag.dat v(wblc) v(outc) v(xlc.sn5_0) v(wwlc)"
                    puts $f "echo \"R: $T $V tran done\"\ndestroy all"
                }
                M_*/1 {
                    puts $f "let k = 0\nwhile k < $O(-mc)\n  let sd = k + 1\n  setseed \$&sd\n  mc_source\n  op"
                    puts $f "  echo \"R: $T $V vos \$&sd \$&v(outa) $vin\"\n  destroy all\n  let k = k + 1\nend"
                }
            }
        }
    }
    puts $f ".endc\n.end"
    close $f
    if {![file exists [file join $out .spiceinit]]} {
        # concurrent jobs share OUT: spiceinit writes under a private name, then renames (atomic)
        source [file join [file dirname [file dirname [file normalize [info script]]]] spiceinit.tcl]
        spiceinit $out $pdk
    }
    set cwd [pwd]; cd $out
    set rc [catch {exec ngspice -b $deck 2>@1} log]
    cd $cwd
    set lf [open [file join $out ${C}_$part.log] w]; puts $lf $log; close $lf
    set n 0
    foreach l [split $log \n] {
        if {[regexp {^R: (\S+) (\S+) (\S+) (.*)$} $l - T V key rest]} { lappend rows [list $T $V $key $rest]; incr n }
    }
    if {!$n} { puts stderr "bench: ngspice produced no results for $C part $part (see $out/${C}_$part.log)"; exit 1 }
}

# ---- post-processing ----
proc readdat {file} {
    set f [open $file]; gets $f hdr; set d {}
    while {[gets $f l] >= 0} { if {[llength $l]} { lappend d $l } }
    close $f; return $d
}
set res {}
proc put {T V key val} { global res O C; lappend res [list $O(-tag) $C $T $V $key $val] }
set pi [expr {acos(-1)}]
if {$O(-mc) > 0} {
    array set vos {}
    foreach r $rows {
        lassign $r T V key rest
        lassign $rest sd vout vin
        lappend vos($T,$V) [expr {$vout - $vin}]
    }
    foreach k [lsort [array names vos]] {
        lassign [split $k ,] T V
        set xs $vos($k); set n [llength $xs]
        set m [expr {[tcl::mathop::+ {*}$xs] / $n}]
        set s 0.0; foreach x $xs { set s [expr {$s + ($x-$m)**2}] }
        set s [expr {sqrt($s / ($n - 1))}]
        put $T $V vos_mean_mV [format %.3f [expr {$m*1000}]]
        put $T $V vos_sigma_mV [format %.3f [expr {$s*1000}]]
        put $T $V vos_3sigma_mV [format %.3f [expr {3*$s*1000}]]
        put $T $V vos_n $n
    }
} else {
    foreach r $rows {
        lassign $r T V key rest
        switch -- $key {
            iq { put $T $V iq_uA [format %.3f [expr {-$rest*1e6}]] }
            vout_op { put $T $V $key [format %.4f $rest] }
        }
    }
    foreach T $O(-temps) {
        foreach V $O(-vdds) {
            set tag "${T}_$V"
            # follower range: the contiguous |err| <= 10 mV interval around VIN = VDD/2
            if {"A" in $parts} {
            set d [readdat [file join $out ${C}_dc_$tag.dat]]
            set vs {}; set es {}
            foreach l $d { lappend vs [lindex $l 0]; lappend es [lindex $l 2] }
            set n [llength $vs]
            set im 0; foreach v $vs { if {$v >= $V/2.0} break; incr im }
            set lo ""; set hi ""
            for {set j $im} {$j < $n && abs([lindex $es $j]) <= 0.010} {incr j} { set hi [lindex $vs $j] }
            for {set j $im} {$j >= 0 && abs([lindex $es $j]) <= 0.010} {incr j -1} { set lo [lindex $vs $j] }
            if {$hi eq ""} { set hi 0; set lo 0 }
            put $T $V range_lo_V [format %.3f $lo]
            put $T $V range_hi_V [format %.3f $hi]
            put $T $V headroom_V [format %.3f [expr {$V - $hi}]]
            # error at the write-'1' level
            set vw [expr {$V - $O(-dw)}]; set ew ""
            foreach v $vs e $es { if {$v >= $vw - 1e-6} { set ew $e; break } }
            put $T $V err_at_vw1_mV [format %.2f [expr {$ew*1000}]]
            }
            # loop gain
            if {"B" in $parts} {
            set d [readdat [file join $out ${C}_ac_$tag.dat]]
            set f0 [lindex $d 0]
            set a0 [expr {20*log10(hypot([lindex $f0 1], [lindex $f0 2]))}]
            put $T $V dc_gain_dB [format %.2f $a0]
            set fu ""; set pm ""; set prev ""
            foreach l $d {
                lassign $l fr re im
                set mag [expr {hypot($re, $im)}]
                if {$prev ne "" && $mag < 1.0 && [lindex $prev 1] >= 1.0} {
                    lassign $prev fp mp php
                    set ph [expr {atan2($im, $re)}]
                    # log interpolation of the crossing
                    set a [expr {log($mp) / (log($mp) - log($mag))}]
                    set fu [expr {exp(log($fp) + $a*(log($fr)-log($fp)))}]
                    set dph [expr {$ph - $php}]
                    if {$dph > $pi} { set dph [expr {$dph - 2*$pi}] } elseif {$dph < -$pi} { set dph [expr {$dph + 2*$pi}] }
                    set phu [expr {$php + $a*$dph}]
                    # T = -A is 0 degrees at DC: PM = 180 + phase(T) at the unity-gain frequency
                    set pm [expr {180.0 + $phu*180.0/$pi}]
                    while {$pm > 180} { set pm [expr {$pm - 360}] }
                    while {$pm < -180} { set pm [expr {$pm + 360}] }
                    break
                }
                set prev [list $fr $mag [expr {atan2($im, $re)}]]
            }
            if {$fu eq ""} { set fu 0; set pm -999 }
            put $T $V fu_MHz [format %.2f [expr {$fu/1e6}]]
            put $T $V pm_deg [format %.2f $pm]
            }
            # transient: settling to within 10 mV of the level at the end of each window
            if {"C" ni $parts} continue
            set d [readdat [file join $out ${C}_tr_$tag.dat]]
            # target of a '1': the follower's static output before the edge (v(VOUT) at 2.9 ns); of a '0': 0 V
            set vref ""
            foreach l $d { if {[lindex $l 0] >= 2.9e-9} { set vref [lindex $l 2]; break } }
            foreach {w t0 tend} {1 3.0e-9 12.5e-9 0 13.0e-9 22.5e-9} {
                set vf [expr {$w ? $vref : 0.0}]
                set vend ""
                foreach l $d { if {[lindex $l 0] >= $tend} { set vend [lindex $l 1]; break } }
                set last $t0; set outside 1
                foreach l $d {
                    set t [lindex $l 0]
                    if {$t < $t0} continue
                    if {$t > $tend} break
                    set outside [expr {abs([lindex $l 1] - $vf) > 0.010}]
                    if {$outside} { set last $t }
                }
                # still outside the band at the window's end: not settled inside the window -> censored
                # (">" the window length), never the window number
                if {$outside} {
                    put $T $V settle${w}_ns ">[format %.3f [expr {($tend - $t0)*1e9}]]"
                } else {
                    put $T $V settle${w}_ns [format %.3f [expr {($last - $t0)*1e9}]]
                }
                put $T $V wbl${w}_V [format %.4f $vend]
                put $T $V err${w}_at_release_mV [format %.2f [expr {($vend - $vf)*1000}]]
                # storage node of row 5 after the WWL release of this window (release edge 12.5-12.7 ns, next window at 12.9 ns)
                set ts [expr {$tend + 0.3e-9}]; set sn ""
                foreach l $d { if {[lindex $l 0] >= $ts} { set sn [lindex $l 3]; break } }
                put $T $V sn_written${w}_V [format %.4f $sn]
            }
        }
    }
}
set tf [open [file join $out $C.tsv] w]
foreach r $res { puts $tf [join $r \t] }
close $tf
puts "bench $O(-tag) $C: [llength $res] figures -> $out/$C.tsv"
