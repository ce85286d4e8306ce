#!/usr/bin/env tclsh
# size_write.tcl - sizes the gain cell's write device (pfet_01v8_hvt) L and W from the committed device
# tables (analysis/device_table.tsv, device_iv.tsv, read_table.tsv; `make device-table` rewrites them).
#
# Model (all per corner, temperature and VDD; time origin t0 = end of the WWL release edge):
#  C_SN(V)  = Cg(read device, hold bias, V) + C_SN-terminal(write device, L, V) * W/0.42 + Cwire + Cextra
#  write '0': SN starts at VDD (previous '1'), WWL at the write level for tw, WBL = 0:
#             dV/dt = -Iw(V) * W/0.42 * mc40_write / C_SN(V)   (Iw: write I-V of the table, worst draw)
#  feedthrough at WWL release (WWL -> VDD): '0': +Qft(V0)*W/0.42 / C_SN (charge measured with the channel
#             held at V0: channel mostly off, overlap dominated); '1': the channel restores SN to WBL until
#             WWL passes VDD-|Vtp|, so only +Cov*|Vtp|/C_SN with Cov = Qft(0.3 V)/(VDD+0.3).
#  hold: WWL = VDD, nwell = VDD, WBL at the level worst for the stored data (WBL is shared by the rows
#        of a column and can sit at the opposite data for a whole retention period while other rows are
#        written): '1' with WBL = 0 (idle level): Ih = hold curve (subthreshold to WBL, junction from nwell);
#        '0' with WBL = VDD: hold curve (GIDL + junction) + subthreshold from WBL (hold_wblhi - hold).
#        dV/dt = -I(V) * W/0.42 / C_SN(V); the subthreshold part is multiplied by mc40_leak1 (worst of 40
#        tt_mm draws); GIDL/junction carry no mismatch in the models.
#  criteria: voltage: droop <= dV (0.3 V) from the written level ('1' counted from min(V1w, VDD)), and the
#            written '0' must lie at or below Vref - 0.2 V or retention is zero; Vref = VDD - 0.55 V is the
#            SN-equivalent level of the read reference (Release 3 replica generator), midway between the
#            weak written '0' (0.45-0.85 V over corners) and the '1', which settles near VDD - 0.15 V;
#            read current: Ird(V1(t)) >= Iref + dI and Ird(V0(t)) <= Iref - dI, Iref = Ird(Vref),
#            dI = C_RBL * 50 mV / t_sense (the SA's 50 mV on a 16-row RBL within the read window).
#  availability = 1 - Tclk/Tret * Nr, Tclk = 10 ns, Nr = 128.
#
# usage: tclsh analysis/size_write.tcl [-L um -W um] [-cextra F] [-cwire F] [-wwl -0.24|-0.3] [-nomc 1]
#                                      [-measured FILE] [-detail]
#   without -L/-W it searches L (non-physical bins excluded) and W; with -L/-W it evaluates that size and
#   exits 2 if it misses the retention limits (the planted fault: -L 0.15).
set here [file dirname [file normalize [info script]]]

namespace eval sw {
  variable P
  array set P {
    tw 9.6e-9 cwire 0.2e-15 cextra 0 wwl -0.24 dv 0.3 vsep 0.2 crbl 10e-15 tsense 2e-9 dvsa 0.05
    nomc 0 vrefoff 0.55 tclk 10e-9 nr 128 tend 2e-3 ret27 200e-6 ret85 20e-6
  }
  variable corners {tt ss ff sf fs}
  variable temps {27 85}
  variable vdds {1.62 1.8 1.98}
}

proc sw::readtsv {file} {
  set f [open $file]; set hdr {}; set rows {}
  foreach l [split [read $f] \n] {
    if {$l eq ""} continue
    set c [split $l \t]
    if {$hdr eq ""} { set hdr $c; continue }
    set d {}; foreach h $hdr v $c { dict set d $h $v }
    lappend rows $d
  }
  close $f; return $rows
}

proc sw::load {dir} {
  variable T; variable IV; variable RD; variable NP; variable Ls
  array unset T; array unset IV; array unset RD
  set Ls {}; set NP {}
  foreach r [readtsv $dir/device_table.tsv] {
    dict with r {
      set T($corner,$temp_C,$vdd_V,$L_um) $r
      if {$L_um ni $Ls} { lappend Ls $L_um }
      if {$nonphys ne "0"} { lappend NP $L_um }
    }
  }
  foreach r [readtsv $dir/device_iv.tsv] {
    set v {}; for {set i 0} {$i < 24} {incr i} { lappend v [dict get $r [format v%.1f [expr {$i/10.0}]]] }
    dict with r { set IV($corner,$temp_C,$vdd_V,$L_um,$curve) $v }
  }
  foreach r [readtsv $dir/read_table.tsv] {
    dict with r { set RD($corner,$temp_C,$vdd_V,$mode) [list $cg_0_F $cg_0p5_F $cg_1p0_F $cg_vdd_F] }
  }
}

# piecewise-linear interpolation on (xs, ys), clamped at the ends
proc sw::pwl {xs ys x} {
  if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
  for {set i 1} {$i < [llength $xs]} {incr i} {
    set x1 [lindex $xs $i]
    if {$x <= $x1} {
      set x0 [lindex $xs $i-1]; set y0 [lindex $ys $i-1]; set y1 [lindex $ys $i]
      return [expr {$y0 + ($y1-$y0)*($x-$x0)/($x1-$x0)}]
    }
  }
  return [lindex $ys end]
}
# current on the 0.1 V grid: log-linear between points of equal sign (currents span decades)
proc sw::igrid {vals v} {
  if {$v <= 0} { return [lindex $vals 0] }
  set i [expr {int(floor($v*10))}]
  if {$i >= [llength $vals]-1} { return [lindex $vals end] }
  set a [lindex $vals $i]; set b [lindex $vals $i+1]; set u [expr {$v*10 - $i}]
  if {$a*$b > 0 && abs($a) > 0} { return [expr {$a * pow($b/$a, $u)}] }
  return [expr {$a + ($b-$a)*$u}]
}

# integrate dV/dt = -i(V)/c(V) from v0 until time tmax or until stop(V) is true.
# icmd, ccmd, stop: command prefixes called with V. Returns {t V}. Step limited to dvmax volts.
proc sw::integrate {icmd ccmd v0 tmax stop {dvmax 0.002}} {
  set t 0.0; set v $v0
  while {$t < $tmax} {
    if {[{*}$stop $v]} break
    set i [{*}$icmd $v]; set c [{*}$ccmd $v]
    set rate [expr {-$i/$c}]
    if {$rate == 0} { set t $tmax; break }
    set dt [expr {min($tmax-$t, $dvmax/abs($rate))}]
    # midpoint step
    set vm [expr {$v + 0.5*$rate*$dt}]
    set rate2 [expr {-[{*}$icmd $vm]/[{*}$ccmd $vm]}]
    set vn [expr {$v + $rate2*$dt}]
    if {[{*}$stop $vn]} {
      # locate the crossing inside the step by bisection on the fraction of dt
      set lo 0.0; set hi 1.0
      for {set k 0} {$k < 30} {incr k} {
        set m [expr {($lo+$hi)/2}]
        if {[{*}$stop [expr {$v + $rate2*$dt*$m}]]} { set hi $m } else { set lo $m }
      }
      return [list [expr {$t + $dt*$hi}] [expr {$v + $rate2*$dt*$hi}]]
    }
    set v $vn; set t [expr {$t + $dt}]
  }
  return [list $t $v]
}
proc sw::never {v} { return 0 }
proc sw::below {x v} { expr {$v < $x} }
proc sw::above {x v} { expr {$v > $x} }

# storage-node capacitance and currents of one condition (key = corner,temp,vdd)
proc sw::csn {key L W v} {
  variable RD; variable T; variable P
  lassign [split $key ,] c tc vd
  set cg [pwl [list 0 0.5 1.0 $vd] $RD($c,$tc,$vd,hold) $v]
  set r $T($c,$tc,$vd,$L)
  set cw [pwl [list 0.5 $vd] [list [dict get $r csn_0p5_F] [dict get $r csn_vdd_F]] $v]
  expr {$cg + $cw*$W/0.42 + $P(cwire) + $P(cextra)}
}
proc sw::ihold {key L W f1 v} {
  variable IV
  set i [igrid $IV($key,$L,hold) $v]
  expr {$i * $W/0.42 * ($i > 0 ? $f1 : 1.0)}
}
# stored '0' with WBL at VDD (worst-case write disturb): GIDL/junction as in hold plus the subthreshold
# current from WBL, the latter scaled by the worst-of-40 factor
proc sw::ihold0 {key L W f1 v} {
  variable IV
  set ih [igrid $IV($key,$L,hold) $v]; set iw [igrid $IV($key,$L,hold_wblhi) $v]
  expr {($ih + $f1*($iw - $ih)) * $W/0.42}
}
proc sw::iwrite {key L W fw curve v} {
  variable IV
  expr {[igrid $IV($key,$L,$curve) $v] * $W/0.42 * $fw}
}
proc sw::iread {key v} {
  variable IV
  lassign [split $key ,] c tc vd
  igrid $IV($key,0.15,read) $v
}

# one condition: returns a dict of the written levels, criterion times, retention and availability
proc sw::cell {c tc vd L W} {
  variable P; variable T; variable IV
  set key $c,$tc,$vd
  set r $T($key,$L)
  # worst-of-40 mismatch factors from the tt_mm draws at this temperature
  set m $T(tt,$tc,1.8,$L)
  set f1 [dict get $m mc40_leak1]; set fw [dict get $m mc40_write]
  if {$P(nomc)} { set f1 1.0; set fw 1.0 }
  set curve [expr {$P(wwl) > -0.27 ? "write240" : "write300"}]
  # write '0' from VDD for tw
  lassign [integrate [list sw::iwrite $key $L $W $fw $curve] [list sw::csn $key $L $W] $vd $P(tw) sw::never] - v0
  set q0 [pwl [list 0.3 0.5 0.7 $vd] [list [dict get $r qft_0p3_C] [dict get $r qft_0p5_C] \
      [dict get $r qft_0p7_C] [dict get $r qft_vdd_C]] $v0]
  set v0w [expr {$v0 + $q0*$W/0.42/[csn $key $L $W $v0]}]
  # '1': |Vtp| from the write curve at WWL = -0.3 (SN where the current reaches 100 nA * W/L)
  set ith [expr {1e-7 * $W/$L}]; set vt 1.0
  for {set x 0.0} {$x < 2.3} {set x [expr {$x + 0.01}]} {
    if {[iwrite $key $L $W 1.0 write300 $x] >= $ith} { set vt [expr {$x + 0.3}]; break }
  }
  set cov [expr {[dict get $r qft_0p3_C]/($vd+0.3)*$W/0.42}]
  set v1w [expr {$vd + $cov*$vt/[csn $key $L $W $vd]}]
  # criteria
  set vref [expr {$vd - $P(vrefoff)}]
  set di [expr {$P(crbl)*$P(dvsa)/$P(tsense)}]
  set iref [iread $key $vref]
  set i1 [list sw::ihold $key $L $W $f1]; set i0 [list sw::ihold0 $key $L $W $f1]; set cc [list sw::csn $key $L $W]
  set v1lim [expr {min($v1w,$vd) - $P(dv)}]
  set t1v [lindex [integrate $i1 $cc $v1w $P(tend) [list sw::below $v1lim]] 0]
  if {$v0w > $vref - $P(vsep)} { set t0v 0.0 } else {
    set t0v [lindex [integrate $i0 $cc $v0w $P(tend) [list sw::above [expr {$v0w + $P(dv)}]]] 0]
  }
  # read criterion: invert Ird for the SN levels where the margins are lost
  set v1r [vinv $key [expr {$iref + $di}]]; set v0r [vinv $key [expr {$iref - $di}]]
  set t1r [expr {$v1w < $v1r ? 0.0 : [lindex [integrate $i1 $cc $v1w $P(tend) [list sw::below $v1r]] 0]}]
  set t0r [expr {$v0w > $v0r ? 0.0 : [lindex [integrate $i0 $cc $v0w $P(tend) [list sw::above $v0r]] 0]}]
  set tv [expr {min($t1v,$t0v)}]; set tr [expr {min($t1r,$t0r)}]
  set tret [expr {min($tv,$tr)}]
  set lim [expr {$tc == 27 ? $P(ret27) : $P(ret85)}]
  set av [expr {$tret > 0 ? 1.0 - $P(tclk)/$tret*$P(nr) : -1e9}]
  return [dict create v0w $v0w v1w $v1w t1v $t1v t0v $t0v t1r $t1r t0r $t0r tv $tv tr $tr tret $tret \
      avail $av csn0 [csn $key $L $W $v0w] pass [expr {$tv >= $lim && $tr >= $lim}]]
}
# SN voltage at which the read current equals i (read curve is monotonic)
proc sw::vinv {key i} {
  set lo 0.0; set hi 2.3
  for {set k 0} {$k < 40} {incr k} {
    set m [expr {($lo+$hi)/2}]
    if {[iread $key $m] < $i} { set lo $m } else { set hi $m }
  }
  return $lo
}
proc sw::evaluate {L W} {
  variable corners; variable temps; variable vdds
  set res {}; set ok 1
  foreach c $corners { foreach tc $temps { foreach vd $vdds {
    set d [cell $c $tc $vd $L $W]
    dict set res $c,$tc,$vd $d
    if {![dict get $d pass]} { set ok 0 }
  }}}
  return [list $ok $res]
}
# times at or beyond the integration window are censored: printed ">2000" (not reached), never as the number
proc sw::us {t} { variable P; if {$t >= $P(tend)} { return ">[format %.0f [expr {$P(tend)*1e6}]]" }; format %.1f [expr {$t*1e6}] }

proc sw::main {argv} {
  variable P; variable Ls; variable NP; variable corners; variable temps; variable vdds
  set L ""; set W ""; set meas ""; set detail 0
  foreach {k v} $argv {
    switch -- $k {
      -L { set L $v } -W { set W $v } -cextra { set P(cextra) $v } -cwire { set P(cwire) $v }
      -wwl { set P(wwl) $v } -nomc { set P(nomc) $v } -measured { set meas $v } -detail { set detail $v }
      -tables { set ::here $v }
      default { puts stderr "unknown option $k"; exit 1 }
    }
  }
  load $::here
  set np [lsort -real -unique $NP]
  puts "non-physical model bins (analysis/nonphysical.tsv): L = $np um (pfet_01v8_hvt W=0.42, ss)"
  puts "parameters: tw=[expr {$P(tw)*1e9}] ns, WWL write=$P(wwl) V, Cwire=[expr {$P(cwire)*1e15}] fF,\
Cextra=[expr {$P(cextra)*1e15}] fF, droop=$P(dv) V, C_RBL=[expr {$P(crbl)*1e15}] fF, t_sense=[expr {$P(tsense)*1e9}] ns"
  if {$L eq ""} {
    # candidates: every characterised L outside [min, max] of the flagged lengths; W from 0.42 up
    set lo [lindex $np 0]; set hi [lindex $np end]
    set cand {}
    foreach l $Ls { if {$np eq "" || $l < $lo || $l > $hi} { foreach w {0.42 0.5 0.64 0.84} { lappend cand [list $l $w] } } }
    set cand [lsort -real -index 0 [lmap x $cand {list [expr {[lindex $x 0]*[lindex $x 1]}] {*}$x}]]
    set found 0
    foreach x $cand {
      lassign $x - l w
      lassign [evaluate $l $w] ok res
      if {$ok} { set L $l; set W $w; set found 1; break }
    }
    if {!$found} { puts "RESULT: FAIL no L/W meets the retention limits with Cextra=$P(cextra)"; exit 2 }
    set mode chosen
  } else {
    if {[lsearch -real $Ls $L] < 0} {
      puts stderr "size_write: -L $L um is not a characterised length (analysis/device_table.tsv has L = [lsort -real -unique $Ls]; `make device-table` adds lengths)"
      exit 1
    }
    lassign [evaluate $L $W] ok res
    set mode forced
  }
  puts "$mode: L = $L um, W = $W um"
  puts [join {corner temp_C vdd_V V1w_V V0w_V Csn_fF t_volt_us t_read_us Tret_us availability pass} \t]
  set worst {}
  foreach c $corners { foreach tc $temps { foreach vd $vdds {
    set d [dict get $res $c,$tc,$vd]
    puts [join [list $c $tc $vd [format %.3f [dict get $d v1w]] [format %.3f [dict get $d v0w]] \
      [format %.2f [expr {[dict get $d csn0]*1e15}]] [us [dict get $d tv]] [us [dict get $d tr]] \
      [us [dict get $d tret]] [format %.5f [dict get $d avail]] [expr {[dict get $d pass] ? "pass" : "FAIL"}]] \t]
    if {$detail} { puts "   t1v [us [dict get $d t1v]] t0v [us [dict get $d t0v]] t1r [us [dict get $d t1r]] t0r [us [dict get $d t0r]]" }
    # worst over VDD per corner/temp for the measured file
    foreach q {tv tr tret v0w avail} {
      set x [dict get $d $q]
      set k "$c $tc $q"
      if {![dict exists $worst $k]} { dict set worst $k $x } elseif {$q eq "v0w"} {
        dict set worst $k [expr {max($x, [dict get $worst $k])}] } else { dict set worst $k [expr {min($x, [dict get $worst $k])}] }
    }
  }}}
  if {$meas ne ""} {
    set f [open $meas w]
    puts $f [join {parameter corner temp_C measured unit source} \t]
    dict for {k x} $worst {
      lassign $k c tc q
      set name [dict get {tv retention_voltage tr retention_read tret retention v0w write0_level avail availability} $q]
      set val [expr {$q in {tv tr tret} ? [us $x] : [format %.4f $x]}]
      # availability of a censored retention is a lower bound
      if {$q eq "avail" && [dict get $worst "$c $tc tret"] >= $P(tend)} { set val ">[format %.5f $x]" }
      set unit [expr {$q in {tv tr tret} ? "us" : ($q eq "v0w" ? "V" : "-")}]
      puts $f [join [list $name $c $tc $val $unit "size_write.tcl L=$L W=$W worst VDD, worst of 40 (tt_mm factors)"] \t]
    }
    close $f
  }
  if {$ok} { puts "RESULT: PASS L=$L W=$W meets retention >= 200 us (27 C) and >= 20 us (85 C) at every corner and VDD"; exit 0 }
  puts "RESULT: FAIL L=$L W=$W misses the retention limits (see FAIL rows)"; exit 2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { sw::main $argv }
