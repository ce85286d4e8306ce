#!/usr/bin/env tclsh
# wbl_drv.tcl - hand analysis of the WBL driver (blocks/wbl_drv.tcl): a two-stage Miller op-amp as a
# follower driving one write bit line. Small-signal parameters of every device come from ONE ngspice
# operating point (tt, 27 C, VDD 1.8 V, VIN = VDD - dw, pass switch on, WBL load attached); everything
# after that is the textbook two-stage analysis (Gray/Meyer; Allen/Holberg ch. 6), written out below with
# its numbers, and the weak-inversion first guesses (gm = Id / (n Ut)) beside the model's gm.
# usage: tclsh analysis/wbl_drv.tcl -netlist PREP.spice -load LOAD.spice -out REPORT.txt [-work DIR]
#            [-ibias 5e-6] [-dw 0.45] [-vdd 1.8] [-tsv HAND.tsv]
# The block's sizes are read from the netlist (W, L, m of M1..M9, MS and the Miller cap), so the analysis
# always describes the netlist it is given.
array set O {-ibias 5e-6 -dw 0.45 -vdd 1.8 -work build/wbl_drv/hand -tsv ""}
array set O $argv
foreach k {-netlist -load -out} { if {![info exists O($k)]} { puts stderr "wbl_drv hand analysis: $k missing"; exit 2 } }
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set work [file normalize $O(-work)]; file mkdir $work
set pi [expr {acos(-1)}]

# ---- sizes from the netlist ----
set f [open $O(-netlist)]; set txt [read $f]; close $f
set sub [string range $txt [string first ".subckt wbl_drv " $txt] end]
set sub [string range $sub 0 [string first ".ends" $sub]]
foreach l [split $sub \n] {
    if {[regexp {^X(M[0-9A-Z]+|CC)\s} $l - inst]} {
        set d [dict create]
        foreach {all k v} [regexp -all -inline {(\w+)=([0-9.eE+-]+)} $l] { dict set d [string tolower $k] $v }
        set SZ($inst) $d
    }
}
foreach i {M1 M2 M3 M4 M6 M5 M7 M8 M9 MS CC} {
    if {![info exists SZ($i)]} { puts stderr "wbl_drv hand analysis: device X$i not in $O(-netlist) (needs the schematic netlist)"; exit 1 }
}
set Cc_area [expr {[dict get $SZ(CC) w] * [dict get $SZ(CC) l]}]

# ---- one operating point ----
set models {M1 nfet_01v8_lvt M2 nfet_01v8_lvt M3 pfet_01v8 M4 pfet_01v8 M6 pfet_01v8 M5 nfet_01v8 M7 nfet_01v8 M8 nfet_01v8 MS pfet_01v8}
set vin [expr {$O(-vdd) - $O(-dw)}]
set deck [file join $work hand.sp]
set f [open $deck w]
puts $f "* wbl_drv hand analysis operating point\n.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
puts $f ".include [file normalize $O(-netlist)]\n.include [file normalize $O(-load)]"
puts $f "Vdd vdd 0 $O(-vdd)\nIb vdd ib $O(-ibias)\nVin vin 0 $vin\nXa vin out wbl ib 0 0 vdd 0 wbl_drv"
# WBL load alone, for its capacitance (AC current into the column at 1 MHz)
set g [open [file normalize $O(-load)]]; set hdr ""
while {[gets $g l] >= 0} { if {[string match ".subckt *" $l]} { set hdr $l; break } }
close $g
set m {}
foreach p [lrange $hdr 2 end] {
    switch -glob -- $p { WBL0 { lappend m wbl } WBL* - VSS { lappend m 0 } default { lappend m vdd } }
}
puts $f "XL [join $m { }] wbl_load"
puts $f "* the column alone, driven at VIN: its capacitance\nVc wc 0 dc $vin ac 1\nXL2 [string map {{wbl } {wc }} [join $m { }]] wbl_load"
puts $f ".control\nop"
foreach {i mod} $models {
    foreach p {id gm gds cgg cdd vth vdsat} {
        puts $f "echo \"P $i $p \$&@m.xa.x[string tolower $i].msky130_fd_pr__${mod}\[$p\]\""
    }
}
puts $f "echo \"V X1 \$&v(xa.X1)\"\necho \"V X2 \$&v(xa.X2)\"\necho \"V TAIL \$&v(xa.TAIL)\"\necho \"V OUT \$&v(out)\""
puts $f "echo \"V IDD \$&i(vdd)\""
puts $f "ac lin 1 1e6 1e6\nlet cw = imag(-i(vc))/(2*pi*1e6)\necho \"V CWBL \$&cw\""
puts $f ".endc\n.end"
close $f
source [file join [file dirname [file dirname [file normalize [info script]]]] benches spiceinit.tcl]; spiceinit $work $pdk
set cwd [pwd]; cd $work
catch {exec ngspice -b $deck 2>@1} log
cd $cwd
foreach l [split $log \n] {
    if {[regexp {^P (\S+) (\S+) (\S+)} $l - i p v]} { set D($i,$p) $v }
    if {[regexp {^V (\S+) (\S+)} $l - k v]} { set N($k) $v }
}
if {![info exists D(M1,gm)] || ![info exists N(CWBL)]} { puts stderr "wbl_drv hand analysis: ngspice failed (see $work)"; exit 1 }
proc abs {x} { expr {abs($x)} }
set Ut [expr {1.380649e-23*300.15/1.602177e-19}]

# ---- the analysis ----
set r {}
proc line {args} { global r; lappend r [join $args] }
proc num {x {f %.3g}} { return [format $f $x] }
set Cc [expr {[dict get $SZ(CC) w] * [dict get $SZ(CC) l] * 2.0e-15 + 2*([dict get $SZ(CC) w] + [dict get $SZ(CC) l]) * 0.19e-15}]
set I1 [abs $D(M1,id)]; set I7 [abs $D(M7,id)]; set I5 [abs $D(M5,id)]
set gm1 [abs $D(M1,gm)]; set gm3 [abs $D(M3,gm)]; set gm6 [abs $D(M6,gm)]
set gds2 [abs $D(M2,gds)]; set gds4 [abs $D(M4,gds)]; set gds6 [abs $D(M6,gds)]; set gds7 [abs $D(M7,gds)]
set n 1.5
line "WBL driver hand analysis (tt, 27 C, VDD $O(-vdd) V, VIN = VDD - $O(-dw) = [num $vin %.3f] V, IBIAS [num [expr {$O(-ibias)*1e6}] %.1f] uA)"
line ""
line "1. Bias (mirror ratios from the finger counts: tail/bias = [dict get $SZ(M5) m]/[dict get $SZ(M8) m], sink/bias = [dict get $SZ(M7) m]/[dict get $SZ(M8) m])"
line "   Itail = [num [expr {$I5*1e6}] %.2f] uA (design [num [expr {$O(-ibias)*1e6*[dict get $SZ(M5) m]/[dict get $SZ(M8) m]}] %.2f]), I(M1) = [num [expr {$I1*1e6}] %.2f] uA, I7 = [num [expr {$I7*1e6}] %.2f] uA (design [num [expr {$O(-ibias)*1e6*[dict get $SZ(M7) m]/[dict get $SZ(M8) m]}] %.2f])"
set iq_hand [expr {$O(-ibias)*(1 + ([dict get $SZ(M5) m] + [dict get $SZ(M7) m]) / double([dict get $SZ(M8) m]))}]
line "   quiescent current per column = Ibias + Itail + I7 = [num [expr {$iq_hand*1e6}] %.1f] uA (op point: [num [expr {-$N(IDD)*1e6}] %.1f] uA)"
set so [expr {([dict get $SZ(M6) m]/double([dict get $SZ(M4) m])) / (2.0*[dict get $SZ(M7) m]/double([dict get $SZ(M5) m]))}]
line "   systematic-offset condition (W/L)6/(W/L)4 = 2 I7/Itail: [dict get $SZ(M6) m]/[dict get $SZ(M4) m] vs 2x[dict get $SZ(M7) m]/[dict get $SZ(M5) m] (ratio [num $so %.2f]);"
line "   X2 = [num $N(X2) %.3f] V against X1 = [num $N(X1) %.3f] V"
line ""
line "2. Transconductances (weak inversion: gm = Id/(n Ut), n = $n, Ut = [num [expr {$Ut*1e3}] %.2f] mV)"
foreach i {M1 M3 M6 M7} {
    set id [abs $D($i,id)]
    line "   g[string tolower $i] = [num [expr {$id/($n*$Ut)*1e6}] %.1f] uS (hand) / [num [expr {[abs $D($i,gm)]*1e6}] %.1f] uS (model), Id [num [expr {$id*1e6}] %.2f] uA, Vdsat [num [expr {[abs $D($i,vdsat)]*1e3}] %.0f] mV"
}
set A1 [expr {$gm1/($gds2+$gds4)}]; set A2 [expr {$gm6/($gds6+$gds7)}]
set A0 [expr {20*log10($A1*$A2)}]
line ""
line "3. DC gain: A1 = gm2/(gds2+gds4) = [num $A1 %.1f], A2 = gm6/(gds6+gds7) = [num $A2 %.1f], A0 = [num $A0 %.1f] dB"
line "   static follower error VIN/(1+A0) = [num [expr {$vin/(1+$A1*$A2)*1e3}] %.2f] mV"
# node capacitances (model cgg / cdd; the load column from its AC current)
set Cwbl $N(CWBL)
set Cx1 [expr {[abs $D(M3,cgg)] + [abs $D(M4,cgg)] + [abs $D(M1,cdd)] + [abs $D(M3,cdd)]}]
set Cx2 [expr {[abs $D(M6,cgg)] + [abs $D(M2,cdd)] + [abs $D(M4,cdd)]}]
set Co [expr {[abs $D(M6,cdd)] + [abs $D(M7,cdd)] + [abs $D(MS,cgg)]/2 + [abs $D(M1,cgg)] + $Cwbl}]
line ""
line "4. Capacitances: Cc = [num [expr {$Cc*1e15}] %.0f] fF (cap_mim_m3_1 [dict get $SZ(CC) w] x [dict get $SZ(CC) l] um: 2 fF/um^2 area + 0.19 fF/um edge),"
line "   WBL column (16 write devices, wire, couplings; AC at 1 MHz) = [num [expr {$Cwbl*1e15}] %.1f] fF,"
line "   C(X1) = [num [expr {$Cx1*1e15}] %.1f] fF, C(X2) = [num [expr {$Cx2*1e15}] %.1f] fF, C(VOUT) incl. WBL = [num [expr {$Co*1e15}] %.1f] fF"
set fu [expr {$gm1/(2*$pi*$Cc)}]
set p2 [expr {$gm6*$Cc/(2*$pi*($Cx2*$Co + $Cc*($Cx2+$Co)))}]
set z [expr {$gm6/(2*$pi*$Cc)}]
set p3 [expr {$gm3/(2*$pi*$Cx1)}]
set pm [expr {90 - atan($fu/$p2)*180/$pi - atan($fu/$z)*180/$pi - atan($fu/$p3)*180/$pi + atan($fu/(2*$p3))*180/$pi}]
line ""
line "5. Poles and zero (loop gain of the follower = open-loop gain)"
line "   unity-gain frequency fu = gm1/(2 pi Cc) = [num [expr {$fu/1e6}] %.1f] MHz"
line "   p1 = fu / A0 = [num [expr {$fu/($A1*$A2)/1e3}] %.1f] kHz"
line "   p2 = gm6 Cc / (2 pi (C(X2) C(VOUT) + Cc (C(X2) + C(VOUT)))) = [num [expr {$p2/1e6}] %.1f] MHz  (p2/fu = [num [expr {$p2/$fu}] %.2f])"
line "   z (RHP) = gm6/(2 pi Cc) = [num [expr {$z/1e6}] %.1f] MHz  (z/fu = [num [expr {$z/$fu}] %.2f])"
line "   mirror pole p3 = gm3/(2 pi C(X1)) = [num [expr {$p3/1e6}] %.0f] MHz with its zero at 2 p3"
line "   PM = 90 - atan(fu/p2) - atan(fu/z) - atan(fu/p3) + atan(fu/2p3) = [num $pm %.1f] deg"
line "   Compensation: Cc is sized for p2 >= 2.2 fu (PM ~ 60 deg before the zero); the RHP zero sits at gm6/gm1 x fu,"
line "   here [num [expr {$gm6/$gm1}] %.1f] x fu, because M6 runs [num [expr {$I7/$I1}] %.0f]x the input-device current: no nulling resistor."
set SRp [expr {$I5/$Cc}]
set SRn [expr {$I7/($Co)}]
line ""
line "6. Slew and settling"
line "   internal slew Itail/Cc = [num [expr {$SRp/1e6}] %.1f] V/us; sink-limited fall I7/C(VOUT) = [num [expr {$SRn/1e6}] %.1f] V/us"
set dv [expr {$Cwbl*$vin/($Cwbl + $Co - $Cwbl + $Cc*$Cx2/($Cc+$Cx2))}]
set tau [expr {1/(2*$pi*$fu)}]
set ts [expr {$tau*log($dv/0.010)}]
line "   write '1': WBL (at 0 V) shares charge with VOUT through the pass switch: dip = Cwbl VIN / (Cwbl + C(VOUT node) + Cc C(X2)/(Cc+C(X2)))"
line "   = [num [expr {$dv*1e3}] %.0f] mV; the loop recovers with tau = 1/(2 pi fu) = [num [expr {$tau*1e9}] %.2f] ns:"
line "   to 10 mV in tau ln(dip/10 mV) = [num [expr {$ts*1e9}] %.2f] ns (small-signal bound; the first part is faster: M6 turns on hard)"
line "   write '0' (pull-down, [dict get $SZ(M9) m] x W[dict get $SZ(M9) w]/L[dict get $SZ(M9) l]): Ron ~ 1/(k'n W/L (VDD-Vt)) ~ [num [expr {1.0/(270e-6*[dict get $SZ(M9) m]*[dict get $SZ(M9) w]/[dict get $SZ(M9) l]*($O(-vdd)-0.7))}] %.0f] ohm,"
line "   tau = Ron Cwbl = [num [expr {1e12/(270e-6*[dict get $SZ(M9) m]*[dict get $SZ(M9) w]/[dict get $SZ(M9) l]*($O(-vdd)-0.7))*$Cwbl}] %.0f] ps, to 10 mV from VIN in [num [expr {1e9/(270e-6*[dict get $SZ(M9) m]*[dict get $SZ(M9) w]/[dict get $SZ(M9) l]*($O(-vdd)-0.7))*$Cwbl*log($vin/0.01)}] %.2f] ns"
set vtop [expr {$O(-vdd) - abs($D(M3,vth)) - abs($D(M3,vdsat))*0 + abs($D(M1,vth))}]
set vbot [expr {abs($D(M1,vth)) + abs($D(M5,vdsat))}]
line ""
line "7. Follower range (input pair and tail in saturation)"
line "   top: VIN <= VDD - Vsg3 + Vth1 ~ VDD - |Vth3| + Vth1(body) = $O(-vdd) - [num [abs $D(M3,vth)] %.3f] + [num [abs $D(M1,vth)] %.3f] = [num $vtop %.3f] V"
line "   (headroom VDD - top = [num [expr {$O(-vdd)-$vtop}] %.3f] V, against the write-'1' level VDD - $O(-dw) V)"
line "   bottom: VIN >= Vgs1 + Vdsat5 ~ [num $vbot %.3f] V (write '0' and idle are at 0 V through the pull-down, not the follower)"
line ""
line "8. Offset (Pelgrom, assumed Avt = 5 mV um for nfet_01v8_lvt and pfet_01v8; sky130 models hold the real values)"
set a1 [expr {[dict get $SZ(M1) w]*[dict get $SZ(M1) l]*[dict get $SZ(M1) m]}]
set a3 [expr {[dict get $SZ(M3) w]*[dict get $SZ(M3) l]*[dict get $SZ(M3) m]}]
set s1 [expr {5.0/sqrt($a1)}]; set s3 [expr {5.0/sqrt($a3)*$gm3/$gm1}]
set sos [expr {sqrt(2*$s1*$s1 + 2*$s3*$s3)}]
line "   sigma(Vos) = sqrt(2 (Avt^2/(WLm)_1) + 2 (Avt^2/(WLm)_3) (gm3/gm1)^2) = sqrt(2 x [num $s1 %.2f]^2 + 2 x [num $s3 %.2f]^2) = [num $sos %.2f] mV, 3 sigma [num [expr {3*$sos}] %.1f] mV"
set o [open $O(-out).tmp w]; puts $o [join $r \n]; close $o
file rename -force $O(-out).tmp $O(-out)
if {$O(-tsv) ne ""} {
    set t [open $O(-tsv).tmp w]
    puts $t "quantity\thand\tunit"
    foreach {k v u} [list dc_gain [format %.1f $A0] dB fu [format %.1f [expr {$fu/1e6}]] MHz pm [format %.1f $pm] deg \
        p2 [format %.1f [expr {$p2/1e6}]] MHz z [format %.1f [expr {$z/1e6}]] MHz iq [format %.1f [expr {$iq_hand*1e6}]] uA \
        headroom [format %.3f [expr {$O(-vdd)-$vtop}]] V settle1 [format %.2f [expr {$ts*1e9}]] ns \
        offset_3sigma [format %.1f [expr {3*$sos}]] mV cwbl [format %.1f [expr {$Cwbl*1e15}]] fF] {
        puts $t "$k\t$v\t$u"
    }
    close $t; file rename -force $O(-tsv).tmp $O(-tsv)
}
puts [join $r \n]
