#!/usr/bin/env tclsh
# wwl_ls.tcl - hand analysis of the capacitive WWL level shifter (blocks/wwl_ls.tcl, docs/wwl_ls.md).
#
# The kick: in hold NEG = 0 (MSW on) and K = VDD. At the write, WWL is first pulled to 0 through MPD and MSW;
# then MSW opens (its gate g2 is pulled to NEG through MN3) and K falls from VDD to 0. Charge on the isolated
# node NEG (joined to WWL through MPD and to g2 through MN3) is conserved:
#
#   dV_NEG = - VDD * C_CC' / (C_CC' + C_CX + C_WWL(data) + C_DRV + C_WIRE)
#
#   C_CC'   coupling capacitor: cap_mim_m3_1 W x L x camimc (kit model, typical in every corner used here)
#           plus the extracted K-to-NEG wiring coupling
#   C_CX    dilution capacitor: pfet_01v8 cx_w x cx_l, gate on NEG, channel on VDD (inversion: ~Cox W L)
#   C_WWL   the WWL0 row of the extracted 16x16 array, incremental over 0 -> -0.3 V: 18 write gates + poly wire;
#           it depends on the data: a write device with WBL = VDD has a channel under its gate (full Cox),
#           one with WBL = 0 has only its overlaps (data 1: all 16 columns at VDD, data 0: all at 0)
#   C_DRV   driver devices on NEG / g2 / WWL: MPD (on: its channel rides with NEG), MSW drain and its gate
#           (g2 follows NEG), MN3 (on), MP3 drain, MPU drain: junctions, overlaps and channels
#   C_WIRE  extracted wiring of NEG, g2 and WWL inside the block to every other net (not to K)
#
# Each capacitance is the incremental charge over the kick swing (0 -> -0.3 V) measured on the device at its
# bias (the table below, analysis/wwl_ls_caps.tsv, written by -table); the equation itself is hand arithmetic.
# Not in the equation: WWL not fully at 0 when K falls, charge lost while MSW turns off, and the storage
# nodes moving under the word line during the write (a '1' written over a '0' pushes WWL up through the
# write device, a '0' pulls it down slowly): the bench shows these.
#
# How VDD, corner and temperature move the level, and the design's answer (numbers printed below):
#  - VDD: the kick is VDD * ratio, so +/-10 % of VDD is +/-10 % of the level (+/-30 mV at -300 mV) -- this
#    alone uses the whole goal band (+/-30 mV) and half the specification band (+/-60 mV).
#  - data: C_WWL moves by ~12 fF between all-0 and all-1 rows; CX (~100 fF) dilutes it to a few %.
#  - corner/temperature: only the MOS capacitances move (the MIM is typical in tt ss ff sf fs); CX and C_WWL
#    are gate capacitances in inversion, which move little.
#  - alternatives: a kick referenced to a threshold (Vgs of a diode) moves +/-8 % over corners and
#    temperature before the bias-current error, needs a static bias, and the same ratio; a clamp on NEG is a
#    subthreshold device whose current changes only ~x4.6 over +/-30 mV (slope ~90 mV/dec): it cannot hold
#    +/-30 mV without leaking the level away within the 10 ns pulse. Chosen: a VDD-proportional kick with the
#    ratio made insensitive to data and process; the VDD term is accepted and centred in the band.
#
# usage: tclsh analysis/wwl_ls.tcl [-caps analysis/wwl_ls_caps.tsv] [-block-rcx build/extract/wwl_ls/wwl_ls_rcx.spice]
#                                  [-cc_w 4.5 -cc_l 4.5 -cx_w 4 -cx_l 4] [-out FILE]
#        tclsh analysis/wwl_ls.tcl -table ARRAY_RCX.spice [-caps analysis/wwl_ls_caps.tsv]   (re-characterise)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
# device sizes: the block generator's defaults (pure Tcl parts of lib/rules.tcl, lib/util.tcl, blocks/wwl_ls.tcl)
foreach f {lib/rules.tcl lib/util.tcl blocks/wwl_ls.tcl} { source [file join $root $f] }
set BP [uct::wwl_ls::check {}]
set DEV {}
foreach d [uct::wwl_ls::devices $BP] { dict set DEV [lindex $d 0] [list [uct::um [lindex $d 2]] [uct::um [lindex $d 3]]] }
array set O [list -caps $here/wwl_ls_caps.tsv -block-rcx $root/build/extract/wwl_ls/wwl_ls_rcx.spice \
    -cc_w [uct::um [dict get $BP cc_w]] -cc_l [uct::um [dict get $BP cc_l]] -out ""]
array set O $argv
proc wl {inst} { global DEV; lassign [dict get $DEV $inst] w l; return "W=$w L=$l" }
set PDK [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set corners {tt ss ff sf fs}
set temps {27 85}
set vdds {1.62 1.8 1.98}

# ---------------------------------------------------------------- characterisation (-table)
proc char_deck {corner load out} {
  global PDK temps vdds
  set d "* wwl_ls hand-analysis capacitance table, corner $corner (analysis/wwl_ls.tcl -table)
.lib $PDK/sky130A/libs.tech/combined/sky130.lib.spice $corner
.include $load
.option gmin=1e-15 method=gear
VDD VDD 0 1.8
VR ramp 0 pwl(0 0 1n 0 2n -0.3 3n -0.3)
* CX: pfet_01v8, gate on the ramp (NEG), channel and well on VDD
VCX gcx ramp 0
XCX VDD gcx VDD VDD sky130_fd_pr__pfet_01v8 [wl MCX]
* C_DRV: MPD (drain = WWL side tied to NEG), MSW (gate g2 = NEG), MN3 (g2 - NEG, on), MP3 drain (g2), MPU drain (WWL)
VDRV ndrv ramp 0
XMPD ndrv VDD ndrv 0 sky130_fd_pr__nfet_01v8 [wl MPD]
XMSW ndrv ndrv 0 0 sky130_fd_pr__nfet_01v8 [wl MSW]
XMN3 ndrv VDD ndrv 0 sky130_fd_pr__nfet_01v8 [wl MN3]
XMP3 ndrv VDD VDD VDD sky130_fd_pr__pfet_01v8 [wl MP3]
XMPU ndrv VDD VDD VDD sky130_fd_pr__pfet_01v8 [wl MPU]
* C_WWL: the WWL0 row with all WBL at 0 (data 0) and all at VDD (data 1)
VW0 w0 ramp 0
XL0 w0 VDD 0 [lrepeat 16 0] wwl_load
VW1 w1 ramp 0
XL1 w1 VDD 0 [lrepeat 16 VDD] wwl_load
* threshold reference alternative: diode-connected nfet_01v8 1/1 at 1 uA; clamp alternative: nfet_01v8_lvt
* 1/1 current at Vgs 0.27 and 0.33 V (Vds 0.3 V)
I1 0 dn 1u
XDN dn dn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
VG1 g1 0 0.27
VG2 g2 0 0.33
VD1 dd 0 0.3
XC1 dd g1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XC2 dd g2 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=1
.control
"
  foreach t $temps {
    append d "option temp=$t\n"
    foreach v $vdds {
      append d "alter VDD dc=$v
tran 10p 3n
meas tran qcx integ i(VCX) from=0.9n to=2.5n
meas tran qdrv integ i(VDRV) from=0.9n to=2.5n
meas tran qw0 integ i(VW0) from=0.9n to=2.5n
meas tran qw1 integ i(VW1) from=0.9n to=2.5n
echo \"CAPQ \$&qcx \$&qdrv \$&qw0 \$&qw1\"
op
let vgs = v(dn)
let i27 = abs(@m.xc1.msky130_fd_pr__nfet_01v8_lvt\[id\])
let i33 = abs(@m.xc2.msky130_fd_pr__nfet_01v8_lvt\[id\])
let ssl = 60/log10(i33/i27)
echo \"CAP $corner $t $v \$&vgs \$&ssl\"
destroy all
"
    }
  }
  append d "quit\n.endc\n.end\n"
  set f [open $out w]; puts $f $d; close $f
}

if {[info exists O(-table)]} {
  set work [file join $root build wwl_ls hand]
  file mkdir $work
  source [file join $root benches spiceinit.tcl]; spiceinit $work $PDK
  exec tclsh $root/benches/wwl_ls/wwl_load.tcl $O(-table) $work/load.spice -row 0
  set rows {}
  foreach c $corners {
    char_deck $c $work/load.spice $work/cap_$c.spice
    set r [exec sh -c "cd $work && ngspice -b cap_$c.spice 2>&1 | grep '^CAP' || true"]
    foreach {lq l} [split $r \n] {
      lassign $lq - qcx qdrv qw0 qw1
      lassign $l - cc t v vgs ssl
      # integ i(V) over the ramp: charge drawn from the node while it falls by 0.3 V -> C = Q / 0.3
      lappend rows [list $cc $t $v [format %.2f [expr {abs($qcx)/0.3e-15}]] [format %.2f [expr {abs($qdrv)/0.3e-15}]] \
          [format %.2f [expr {abs($qw0)/0.3e-15}]] [format %.2f [expr {abs($qw1)/0.3e-15}]] [format %.4f $vgs] [format %.1f $ssl]]
    }
  }
  if {[llength $rows] != [llength $corners]*[llength $temps]*[llength $vdds]} { puts stderr "wwl_ls.tcl: characterisation incomplete ([llength $rows] rows)"; exit 1 }
  set f [open $O(-caps) w]
  puts $f "# incremental capacitance over the kick swing (0 -> -0.3 V), fF; written by analysis/wwl_ls.tcl -table [file tail $O(-table)]"
  puts $f "# c_cx: MCX [dict get $DEV MCX]; c_drv: MPD+MSW+MN3+MP3+MPU ([lmap i {MPD MSW MN3 MP3 MPU} {list $i {*}[dict get $DEV $i]}]) at the kick bias; c_wwl0/1: WWL0 row, WBL all 0 / all VDD"
  puts $f "# vgs_diode: nfet_01v8 1/1 diode at 1 uA (V); ss: nfet_01v8_lvt 1/1 subthreshold slope 0.27..0.33 V (mV/dec)"
  puts $f [join {corner temp_C vdd c_cx_fF c_drv_fF c_wwl0_fF c_wwl1_fF vgs_diode_V ss_mVdec} \t]
  foreach r $rows { puts $f [join $r \t] }
  close $f
  puts "wwl_ls.tcl: [llength $rows] rows -> $O(-caps)"
  exit 0
}

# ---------------------------------------------------------------- hand analysis
proc readtsv {file} {
  set f [open $file]; set hdr {}; set rows {}
  foreach l [split [read $f] \n] {
    if {$l eq "" || [string index $l 0] eq "#"} continue
    set c [split $l \t]
    if {$hdr eq ""} { set hdr $c; continue }
    set d {}; foreach h $hdr v $c { dict set d $h $v }; lappend rows $d
  }
  close $f; return $rows
}
if {![file exists $O(-caps)]} { puts stderr "wwl_ls.tcl: no capacitance table $O(-caps) (run with -table ARRAY_RCX)"; exit 1 }
set caps [readtsv $O(-caps)]
# MIM density from the kit (typical: the corners tt ss ff sf fs all include res_typical__cap_typical)
set f [open $PDK/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice]; set t [read $f]; close $f
regexp {camimc\s*=\s*([0-9.eE+-]+)} $t - camimc
set ccA [expr {$O(-cc_w) * $O(-cc_l)}]
set C_CC [expr {$camimc * 1e15 * $ccA}]
set cxscale 1.0
# wiring from the block extraction: caps touching NEG, g2 or WWL (to anything but K), and K-NEG coupling
set C_WIRE 0.0; set C_KN 0.0; set wsrc "not extracted yet: 0"
if {[file exists $O(-block-rcx)]} {
  set f [open $O(-block-rcx)]; set t [read $f]; close $f
  proc base {n} { regsub {\.[tn][0-9]+$} $n "" n; return $n }
  foreach l [split $t \n] {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f?} $l - a b v]} continue
    set a [base $a]; set b [base $b]
    set on [expr {($a in {NEG g2 WWL}) + ($b in {NEG g2 WWL})}]
    if {$on == 0 || $on == 2} continue
    if {$a eq "K" || $b eq "K"} { set C_KN [expr {$C_KN + $v}] } else { set C_WIRE [expr {$C_WIRE + $v}] }
  }
  set wsrc [file tail $O(-block-rcx)]
}
set out {}
proc p {s} { global out; append out $s \n }
p "WWL level shifter - hand analysis (analysis/wwl_ls.tcl)"
p ""
p "dV_NEG = -VDD * C_CC' / (C_CC' + C_CX + C_WWL(data) + C_DRV + C_WIRE)"
p [format "  C_CC   = camimc %.2f fF/um^2 x %.2f x %.2f um = %.1f fF   (+ K-NEG wiring %.1f fF -> C_CC' = %.1f fF)" [expr {$camimc*1e15}] $O(-cc_w) $O(-cc_l) $C_CC $C_KN [expr {$C_CC+$C_KN}]]
p [format "  C_WIRE = %.1f fF   (NEG, g2, WWL wiring to every net but K, from %s)" $C_WIRE $wsrc]
p "  C_CX, C_DRV, C_WWL: [file tail $O(-caps)] (incremental over 0 -> -0.3 V; MCX [dict get $DEV MCX] um)"
p ""
p [format "%-4s %-4s %-5s %7s %7s %7s %7s %8s %8s %9s" corner T VDD C_CX C_DRV C_WWL0 C_WWL1 "V(d0)" "V(d1)" "ratio d0"]
set lo 1e9; set hi -1e9; set all {}
set Ccc [expr {$C_CC + $C_KN}]
foreach r $caps {
  dict with r {}
  set cx [expr {$c_cx_fF * $cxscale}]
  set base [expr {$Ccc + $cx + $c_drv_fF + $C_WIRE}]
  set v0 [expr {-$vdd * $Ccc / ($base + $c_wwl0_fF) * 1000}]
  set v1 [expr {-$vdd * $Ccc / ($base + $c_wwl1_fF) * 1000}]
  set lo [expr {min($lo, $v0, $v1)}]; set hi [expr {max($hi, $v0, $v1)}]
  lappend all [list $corner $temp_C $vdd $v0 $v1]
  p [format "%-4s %-4s %-5s %7.1f %7.1f %7.1f %7.1f %8.1f %8.1f %9.4f" $corner $temp_C $vdd $cx $c_drv_fF $c_wwl0_fF $c_wwl1_fF $v0 $v1 [expr {$Ccc/($base+$c_wwl0_fF)}]]
}
p ""
p [format "predicted range over corners, 27/85 C, VDD 1.62-1.98, data 0/1: %.1f .. %.1f mV (band -360..-240; goal -330..-270)" $lo $hi]
# sensitivities at tt 27 1.8
foreach r $caps { dict with r {}; if {$corner eq "tt" && $temp_C == 27 && $vdd == 1.8} { set tt $r } }
dict with tt {}
set cx [expr {$c_cx_fF * $cxscale}]
set sum0 [expr {$Ccc + $cx + $c_drv_fF + $C_WIRE + $c_wwl0_fF}]
set sum1 [expr {$Ccc + $cx + $c_drv_fF + $C_WIRE + $c_wwl1_fF}]
p ""
p "Sensitivities (tt 27 C):"
p [format "  VDD 1.62 / 1.98 V: the level scales with VDD: x0.90 / x1.10 -> %.0f / %.0f mV at a -300 mV centre" -270.0 -330.0]
p [format "  data: C_WWL %.1f -> %.1f fF moves the ratio by %.1f %% (without CX: %.1f %%)" $c_wwl0_fF $c_wwl1_fF \
    [expr {100.0*($sum1-$sum0)/$sum0}] [expr {100.0*($c_wwl1_fF-$c_wwl0_fF)/($sum0-$cx)}]]
set vg {}; set ssl {}
foreach r $caps { lappend vg [dict get $r vgs_diode_V]; lappend ssl [dict get $r ss_mVdec] }
set vgmin [tcl::mathfunc::min {*}$vg]; set vgmax [tcl::mathfunc::max {*}$vg]
set vgc [expr {($vgmin+$vgmax)/2}]
p [format "  threshold-referenced kick: diode Vgs %.3f .. %.3f V over corners/temperatures = +/-%.1f %% (VDD kick: +/-10 %%), plus the bias-current error, a static bias and a buffer" $vgmin $vgmax [expr {100*($vgmax-$vgmin)/2/$vgc}]]
set s1 [tcl::mathfunc::min {*}$ssl]; set s2 [tcl::mathfunc::max {*}$ssl]
p [format "  clamp on NEG: subthreshold slope %.0f .. %.0f mV/dec: +/-30 mV changes the clamp current only x%.1f .. x%.1f" $s1 $s2 [expr {pow(10, 60.0/$s2)}] [expr {pow(10, 60.0/$s1)}]]
p "    (a clamp that removes the VDD-high excess within 1 ns would leak a third of the kick away in 10 ns)"
p ""
# centring: the C_CC' that puts the predicted extremes symmetric about -300 mV (bisection)
proc extremes {ccc} {
  global caps cxscale C_WIRE
  set lo 1e9; set hi -1e9
  foreach r $caps {
    dict with r {}
    set base [expr {$ccc + $c_cx_fF * $cxscale + $c_drv_fF + $C_WIRE}]
    foreach cw [list $c_wwl0_fF $c_wwl1_fF] {
      set v [expr {-$vdd * $ccc / ($base + $cw) * 1000}]
      set lo [expr {min($lo, $v)}]; set hi [expr {max($hi, $v)}]
    }
  }
  return [list $lo $hi]
}
set a 1.0; set b 500.0
for {set i 0} {$i < 60} {incr i} {
  set m [expr {($a+$b)/2}]
  lassign [extremes $m] l h
  if {($l+$h)/2 < -300} { set b $m } else { set a $m }
}
lassign [extremes $m] l h
p [format "Centring: C_CC' = %.1f fF (%.1f um^2 of MIM) puts the predicted extremes at %.1f .. %.1f mV (+/-%.1f mV)" $m [expr {($m-$C_KN)/($camimc*1e15)}] $l $h [expr {($h-$l)/2}]]
set txt $out
puts -nonewline $txt
if {$O(-out) ne ""} { set fo [open $O(-out) w]; puts -nonewline $fo $txt; close $fo }
