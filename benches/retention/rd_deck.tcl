#!/usr/bin/env tclsh
# rd_deck.tcl - ngspice deck of the quasi-static read-current thresholds for one corner: lone read devices
# nfet_01v8_lvt W0.42 L0.15, drain at the RBL precharge level (VDD), source and body 0, gate swept 0..2.3 V
# (DC). One device per target cell of the retention bench (a1 b1 a0 b0, each with its own per-instance
# mismatch draw of the seed: the cell's read device is statistically the same device) and a nominal
# reference (mult=1e8 divides the kit model's per-instance mismatch term by 1e4).
#   Iref = Ird_ref(VDD - 0.55 V), dI = 10 fF * 50 mV / 2 ns = 0.25 uA;
#   '1' cells: SN level where Ird = Iref + dI; '0' cells: SN level where Ird = Iref - dI.
# Ird grows monotonically with SN, so "Ird(SN(t)) >= Iref + dI" is "SN(t) >= that level".
# Output lines: RD corner temp vdd seed iref vr_a1 vr_b1 vr_a0 vr_b0
# usage: tclsh rd_deck.tcl CORNER OUT.spice [-temps {27 85}] [-vdds {1.62 1.8 1.98}] [-seeds {1..40}]
lassign $argv corner out
array set O {-temps {27 85} -vdds {1.62 1.8 1.98} -seeds {}}
array set O [lrange $argv 2 end]
if {$O(-seeds) eq ""} { for {set i 1} {$i <= 40} {incr i} { lappend O(-seeds) $i } }
foreach s $O(-seeds) { if {$s < 1} { puts stderr "rd_deck: seeds start at 1"; exit 1 } }
set o [open $out w]
puts $o "* read-current thresholds, ${corner}_mm, written by benches/retention/rd_deck.tcl"
puts $o ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ${corner}_mm"
puts $o ".option gmin=1e-15"
puts $o "Vvdd vdd 0 dc 1.8\nVg vg 0 dc 0"
foreach q {a1 b1 a0 b0} {
  puts $o "Vs$q vdd d$q 0\nXq$q d$q vg 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1 m=1"
}
puts $o "Vsref vdd dref 0\nXqref dref vg 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1e8 m=1"
puts $o ".control
set noaskquit
set numdgt=7
foreach sd $O(-seeds)
  setseed \$sd
  mc_source
  foreach tc $O(-temps)
    option temp=\$tc
    foreach vd $O(-vdds)
      alter vvdd dc=\$vd
      dc vg 0 2.3 0.002
      let vref = \$vd - 0.55
      let di = 10e-15*50e-3/2e-9
      meas dc iref find i(vsref) at=vref
      let ihi = iref + di
      let ilo = iref - di
      let va1 = -1
      let vb1 = -1
      let va0 = -1
      let vb0 = -1
      meas dc va1 when i(vsa1)=ihi
      meas dc vb1 when i(vsb1)=ihi
      meas dc va0 when i(vsa0)=ilo
      meas dc vb0 when i(vsb0)=ilo
      echo RD $corner \$tc \$vd \$sd \$&iref \$&va1 \$&vb1 \$&va0 \$&vb0
      destroy all
    end
  end
end
quit
.endc
.end"
close $o
