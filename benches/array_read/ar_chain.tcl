#!/usr/bin/env tclsh
# ar_chain.tcl - one chain of the array read test (issue #9 item 7; docs/array_read.md): for one corner, temperature,
# VDD, WWL level and data pattern, four ngspice decks run one after the other in DIR:
#   write  write every row of the array with the pattern (bench-side ideal WWL/WBL drivers, the pattern test's write
#          timing), every cell over the opposite value; read path idle (precharge on)
#   read1  read the rows through the real read path (per read column rp_pre + rp_bleq + rp_iso + sense amplifier;
#          the shared reference line with its precharge, load column and reference generator rp_ref, the replica
#          column and the sense-enable path rp_sae): right after the write
#   hold   the storage nodes held for HOLD us: WWL = RWL = VDD, precharge on, WBL at VDD (the adverse bias of a stored
#          '0', the data that sets the retention time) or at 0 V for the all-1 pattern (a '1''s adverse bias)
#   read2  the same reads again, after the hold
# Only the array's storage nodes carry over from deck to deck (.ic from the previous deck's last point): every other
# node is at its idle level at the end of a deck and is re-solved by the next deck's operating point; the reference
# and replica cells are rewritten every cycle in the read-path design (as in benches/read_path/rp_deck.tcl). Splitting
# lets each phase take its own time-step limit (write 100 ps, reads 50 ps, hold HOLD/400).
# usage: tclsh ar_chain.tcl -dir DIR -flat ARRAY_CARDS -map MAP.tsv -col COL.spice -sa SA.spice -corner C
#          -temp T -vdd V -wwl W -pattern all0|all1|cb|icb -hold US [-blocks ext|sch] [-extdir build/extract]
#          [-fault none|sae_short|refsn_short|ref_lmin] [-readcols all|{0 1}] [-rows all|{0 15}] [-pdk DIR] [-phases {write read1 hold read2}]
#          [-tmax 50]  (the read decks' maximum time step, ps; 20 ps as rp_deck.tcl moved margins by <= 2.2 mV, times by <= 5 ps)
# ARRAY_CARDS / MAP.tsv: the flattened array and its storage-node map from benches/pattern/pattern.tcl (ar_run.tcl).
# Writes DIR/reads.tsv (one row per bit read), DIR/sn.tsv (storage nodes at the end of each deck).
set here [file dirname [file normalize [info script]]]
source [file join $here .. spiceinit.tcl]
source [file join $here .. read_path rp_extblocks.tcl]
proc die {m} { puts stderr "ar_chain: $m"; exit 2 }
array set O {-blocks ext -extdir build/extract -fault none -readcols all -rows all -phases {write read1 hold read2} -hold 0 -tmax 50}
set O(-pdk) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
if {[llength $argv] % 2} { die "odd argument list: $argv" }
set REQ {-dir -flat -map -col -sa -corner -temp -vdd -wwl -pattern}
foreach {k v} $argv { if {![info exists O($k)] && $k ni $REQ} { die "unknown option $k" }; set O($k) $v }
foreach k $REQ { if {![info exists O($k)]} { die "missing $k" } }
if {![string is double -strict $O(-tmax)] || $O(-tmax) < 1 || $O(-tmax) > 1000} { die "bad -tmax '$O(-tmax)' (1 .. 1000 ps)" }
foreach k {-flat -map -col -sa} { if {![file readable $O($k)]} { die "no file '$O($k)' ($k)" } }
if {$O(-corner) ni {tt ss ff sf fs}} { die "unknown corner '$O(-corner)' (tt ss ff sf fs)" }
if {$O(-pattern) ni {all0 all1 cb icb}} { die "unknown pattern '$O(-pattern)' (all0 all1 cb icb)" }
if {$O(-blocks) ni {ext sch}} { die "unknown -blocks '$O(-blocks)' (ext sch)" }
if {$O(-fault) ni {none sae_short refsn_short ref_lmin}} { die "unknown fault '$O(-fault)' (none sae_short refsn_short ref_lmin)" }
if {$O(-fault) in {refsn_short ref_lmin} && $O(-blocks) ne "ext"} { die "fault '$O(-fault)' is planted in the extracted rp_ref: needs -blocks ext" }
if {![string is double -strict $O(-vdd)] || $O(-vdd) < 1.0 || $O(-vdd) > 2.2} { die "bad VDD '$O(-vdd)' (1.0 .. 2.2 V)" }
if {![string is double -strict $O(-temp)] || $O(-temp) < -55 || $O(-temp) > 150} { die "bad temperature '$O(-temp)' (-55 .. 150 C)" }
if {![string is double -strict $O(-wwl)] || $O(-wwl) > 0 || $O(-wwl) < -1} { die "bad WWL level '$O(-wwl)' (-1 .. 0 V)" }
if {![string is double -strict $O(-hold)] || $O(-hold) < 0} { die "bad hold '$O(-hold)' (us, >= 0)" }
foreach p $O(-phases) { if {$p ni {write read1 hold read2}} { die "unknown phase '$p' (write read1 hold read2)" } }
set V $O(-vdd); set VW $O(-wwl); set VH [expr {$V/2.0}]
# ---- the array: map (storage node -> row, column)
set f [open $O(-map)]; gets $f
set R 0; set C 0
while {[gets $f l] >= 0} { lassign [split $l \t] sn r c; set SN($r,$c) $sn; set R [expr {max($R,$r+1)}]; set C [expr {max($C,$c+1)}] }
close $f
if {$R != 16} { die "the array has $R rows; the read path is sized for a 16-row bit line (rule: 16 rows)" }
set RC [expr {$O(-readcols) eq "all" ? [lsearch -all [lrepeat $C x] x] : $O(-readcols)}]
foreach c $RC { if {![string is integer -strict $c] || $c < 0 || $c >= $C} { die "-readcols: no column '$c' in ${R}x$C" } }
set RR [expr {$O(-rows) eq "all" ? [lsearch -all [lrepeat $R x] x] : $O(-rows)}]
foreach r $RR { if {![string is integer -strict $r] || $r < 0 || $r >= $R} { die "-rows: no row '$r' in ${R}x$C" } }
proc bit {p r c} {
  switch $p { all0 { return 0 } all1 { return 1 } cb { return [expr {($r + $c) % 2 == 0}] } icb { return [expr {($r + $c) % 2 == 1}] } }
}
# ---- the reference: every read column hangs its rp_iso, latch input and rp_bleq on the shared reference line, so
# the reference read device's W scales with the columns sharing it (0.42 um each; rp_blocks.spice rp_ref): the
# signed-off cells are rp_ref (1 column, the read-path bench) and rp_ref_pair (2 columns,
# signoff/cellsets/array_read.tsv)
set NSH [llength $RC]
if {$NSH > 2} { die "$NSH read columns share the reference line: the signed-off references serve 1 (rp_ref) or 2 (rp_ref_pair) columns" }
set REFC [expr {$NSH == 2 ? "rp_ref_pair" : "rp_ref"}]
# ---- the read-path blocks: rp_deck.tcl fills rp_blocks.spice from signoff/cellsets/read_path.tsv (one parameter set);
# the reference read device's W for NSH columns (= the layout of REFC)
file mkdir $O(-dir)
if {[catch {exec tclsh [file normalize $here/../read_path/rp_deck.tcl] -view rcx -corner $O(-corner) -col $O(-col) -sa $O(-sa) \
    -out $O(-dir)/rp_ref_deck.spice -pdk $O(-pdk) -sizes [list RDW [format %.2f [expr {0.42*$NSH}]]]} msg]} { die "rp_deck: $msg" }
set f [open $O(-dir)/rp_ref_deck.spice]; set txt [read $f]; close $f
if {[catch {rp_sch_blocks $txt} r]} { die $r }
set SCH [lindex $r 2]
set SP [rp_sch_ports $SCH]
set EXTC [list rp_pre rp_bleq $REFC rp_sae rp_iso rp_rep]
if {$REFC ne "rp_ref"} { dict set SP $REFC [dict get $SP rp_ref] }
set EP [dict create]
if {$O(-blocks) eq "ext"} {
  if {[catch {rp_ext_ports $O(-extdir) $EXTC} EP]} { die $EP }
  set keep [rp_keep_sch $SCH $EXTC]
  set BLK "* read-path blocks: the extracted layouts (C + R) of $EXTC\n"
  foreach x $EXTC {
    set fn [file normalize $O(-extdir)/$x/${x}_rcx.spice]
    if {$x eq $REFC && $O(-fault) in {refsn_short ref_lmin}} {
      # planted faults in a copy of the extracted reference generator (physical, as the pattern test's snshort):
      #   refsn_short  the reference cell's storage node shorted to VSS (every SNREF subnode renamed VSS)
      #   ref_lmin     the reference read device (the lvt device with SNREF on its gate) at L 0.15 instead of its drawn L
      set f [open $fn]; set lines [split [read $f] \n]; close $f
      set n 0; set out {}
      foreach l $lines {
        if {[string index $l 0] eq "X" && [regexp {^X\S+ \S+ (SNREF(\.\S+)?) \S+ \S+ sky130_fd_pr__nfet_01v8_lvt } $l]} {
          if {$O(-fault) eq "ref_lmin"} { if {[regsub { l=[0-9.]+} $l { l=0.15} l]} { incr n } }
        }
        if {$O(-fault) eq "refsn_short" && [regexp {^[XC]} $l]} {
          set t [split $l " "]
          set t [lmap w $t { if {[regexp {^SNREF(\.\S+)?$} $w]} { incr n; set w VSS } else { set w } }]
          set l [join $t " "]
        }
        lappend out $l
      }
      if {$n == 0} { die "fault $O(-fault): nothing to change in $fn" }
      file mkdir $O(-dir)/fault
      set fn [file normalize $O(-dir)/fault/${REFC}_rcx.spice]
      set f [open $fn w]; puts $f "* planted fault $O(-fault) ($n terminals/devices changed) in a copy of the extracted $REFC"; puts $f [join $out \n]; close $f
    }
    append BLK ".include $fn\n"
  }
  append BLK [join $keep \n]
} else {
  set BLK "* read-path blocks: the schematic netlists of benches/read_path/rp_blocks.spice\n$SCH"
}
# an instance of a block, in the schematic pin order; with extracted blocks the nets are mapped by port NAME (Magic's
# port order differs; a port the schematic lacks, the guard-ring VSS, goes to vss)
proc inst {name nets cell} {
  global O SP EP
  # rp_rep has no schematic block (its extracted ports are RBLREP RWLREP VDD VSS, the order given)
  if {$O(-blocks) ne "ext" || ![dict exists $EP $cell] || ![dict exists $SP $cell]} { return "$name [join $nets] $cell" }
  if {[catch {rp_pin_nets $cell $nets $SP $EP} out]} { die $out }
  return "$name [join $out] $cell"
}
# ---- timing (ns). Cycle 10 ns. Write cycle (pattern test, docs/pattern_test.md): WBL to data 0.1-0.2, WWL to the
# low level 0.3-0.5, back 9.3-9.5, WBL back to 0 V 9.6-9.7. Read cycle (rp_deck.tcl): PC falls / PCB and WREF rise
# 0.2-0.3, EQ falls 0.35-0.45, RWL (the row read, the reference and replica word line) falls 0.3-0.4 and rises
# 7.0-7.1, PC / PCB / WREF / EQ restore 7.1-7.2; the precharge then runs to the next cycle's 0.2 (3 ns).
set TCK 10.0
proc pwl {init evs} {
  # evs: list of {t0 t1 v}: ramp from the current level to v between t0 and t1 (ns)
  set s "pwl(0 $init"; set v $init
  foreach e [lsort -real -index 0 $evs] { lassign $e t0 t1 nv; append s [format " %.4fn %s %.4fn %s" $t0 $v $t1 $nv]; set v $nv }
  return "$s)"
}
proc deck {phase ic out} {
  global O V VW VH R C RC RR SN BLK TCK REFC
  set cyc {}
  if {$phase eq "write"} {
    for {set r 0} {$r < $R} {incr r} { lappend cyc [list W $r] }
  } elseif {$phase in {read1 read2}} {
    foreach r $RR { lappend cyc [list R $r] }
  }
  set ev [dict create]
  foreach k {pc pcb wref eq eqb rwlr} { dict set ev $k {} }
  set reads {}
  set k 0
  # cycles start after a 2 ns lead-in (the operating point is the idle state)
  foreach cy $cyc {
    lassign $cy ty r
    set s [expr {$k * $TCK + 2.0}]
    if {$ty eq "W"} {
      foreach c [lsearch -all [lrepeat $C x] x] {
        if {[bit $O(-pattern) $r $c]} { dict lappend ev wbl$c [list [expr {$s+0.1}] [expr {$s+0.2}] $V] [list [expr {$s+9.6}] [expr {$s+9.7}] 0] }
      }
      dict lappend ev wwl$r [list [expr {$s+0.3}] [expr {$s+0.5}] $VW] [list [expr {$s+9.3}] [expr {$s+9.5}] $V]
    } elseif {$ty eq "R"} {
      dict lappend ev pc [list [expr {$s+0.2}] [expr {$s+0.3}] 0] [list [expr {$s+7.1}] [expr {$s+7.2}] $V]
      dict lappend ev pcb [list [expr {$s+0.2}] [expr {$s+0.3}] $V] [list [expr {$s+7.1}] [expr {$s+7.2}] 0]
      dict lappend ev wref [list [expr {$s+0.2}] [expr {$s+0.3}] $V] [list [expr {$s+7.1}] [expr {$s+7.2}] $VW]
      dict lappend ev eq [list [expr {$s+0.35}] [expr {$s+0.45}] 0] [list [expr {$s+7.1}] [expr {$s+7.2}] $V]
      dict lappend ev eqb [list [expr {$s+0.35}] [expr {$s+0.45}] $V] [list [expr {$s+7.1}] [expr {$s+7.2}] 0]
      foreach w [list rwlr rwl$r] { dict lappend ev $w [list [expr {$s+0.3}] [expr {$s+0.4}] 0] [list [expr {$s+7.0}] [expr {$s+7.1}] $V] }
      lappend reads [list $k $r $s]
    }
    incr k
  }
  set tend [expr {$k * $TCK + 2.0}]
  set hold [expr {$O(-hold) * 1e3}] ;# ns
  # hold: WBL at VDD (the adverse bias of a stored '0') unless the pattern stores no '0' (all1: 0 V, a '1''s adverse bias)
  set wblh [expr {$O(-pattern) eq "all1" ? 0 : $V}]
  if {$phase eq "hold"} {
    set tend $hold
    foreach c [lsearch -all [lrepeat $C x] x] {
      if {$wblh > 0} { dict lappend ev wbl$c [list 0.1 0.2 $wblh] [list [expr {$hold-0.2}] [expr {$hold-0.1}] 0] }
    }
  }
  set o [open $out.tmp w]
  puts $o "* array read test: phase $phase, corner $O(-corner) T $O(-temp) C VDD $V WWL $VW pattern $O(-pattern) hold $O(-hold) us blocks $O(-blocks) fault $O(-fault)"
  puts $o "* generated by benches/array_read/ar_chain.tcl"
  puts $o ".lib $O(-pdk)/sky130A/libs.tech/combined/sky130.lib.spice $O(-corner)"
  puts $o ".include [file normalize $O(-col)]\n.include [file normalize $O(-sa)]"
  puts $o $BLK
  puts $o "* ---- array under test (benches/pattern/pattern.tcl flattening; storage nodes sn_R_C)"
  set f [open $O(-flat)]; puts -nonewline $o [read $f]; close $f
  if {$phase eq "hold"} {
    puts $o ".option gmin=1e-15 method=gear reltol=1e-3 abstol=1e-14 chgtol=1e-17"
  } else {
    puts $o ".option gmin=1e-15 method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-17"
  }
  puts $o "* ---- bench. IDEAL: the supplies; every control and word line (PC, PCB, EQ, EQB, WREF, RWLREF, RWLr, WWLr) and"
  puts $o "* the write bit lines WBLc are ideal PWL voltage sources (100-200 ps edges, no driver resistance); the initial"
  puts $o "* storage-node levels (.ic). Everything else is the extracted array, the read-path blocks and the sense amplifier."
  puts $o "VDD vdd 0 $V\nVSS vss 0 0\nVWBLR wblr 0 0"
  foreach k {pc eq} { puts $o "V$k $k 0 [pwl $V [dict get $ev $k]]" }
  puts $o "Vpcb pcb 0 [pwl 0 [dict get $ev pcb]]\nVeqb eqb 0 [pwl 0 [dict get $ev eqb]]"
  puts $o "Vwref wref 0 [pwl $VW [dict get $ev wref]]\nVrwlr rwlr 0 [pwl $V [dict get $ev rwlr]]"
  for {set r 0} {$r < $R} {incr r} {
    puts $o "Vwwl$r WWL$r 0 [pwl $V [expr {[dict exists $ev wwl$r] ? [dict get $ev wwl$r] : {}}]]"
    puts $o "Vrwl$r RWL$r 0 [pwl $V [expr {[dict exists $ev rwl$r] ? [dict get $ev rwl$r] : {}}]]"
  }
  for {set c 0} {$c < $C} {incr c} { puts $o "Vwbl$c WBL$c 0 [pwl 0 [expr {[dict exists $ev wbl$c] ? [dict get $ev wbl$c] : {}}]]" }
  set icx {}
  if {$phase in {write hold}} {
    # write and hold: the read path is idle (precharge on, isolation and sense amplifier reset); of it only each
    # column's precharge device is kept, holding RBL at VDD (the rest hangs on the precharged lines and carries no
    # current; keeping it costs 10x the simulation time)
    for {set c 0} {$c < $C} {incr c} { puts $o [inst XPM$c [list RBL$c pcb vdd vss] rp_pre] }
  } else {
  # shared: the reference line (its precharge, a 16-row column of weak '0's as its load, the reference generator),
  # the replica line (its precharge, the replica column, the sense-enable path); rp_bleq per read column
  puts $o [inst XPR {rblref pcb vdd vss} rp_pre]
  puts $o [inst XPP {rblrep pcb vdd vss} rp_pre]
  set p {}
  for {set i 0} {$i < 16} {incr i} { lappend p vdd }
  for {set i 0} {$i < 16} {incr i} { lappend p vdd }
  lappend p wblr rblref vdd vss
  for {set i 0} {$i < 16} {incr i} { lappend p sr$i }
  puts $o "XR [join $p] gca_col16_ret"
  for {set i 0} {$i < 16} {incr i} { lappend icx "v(sr$i)=0.8" }
  if {$O(-blocks) eq "ext"} {
    puts $o [inst XP {rblrep rwlr vdd vss} rp_rep]
  } else {
    # schematic blocks: the replica is a bench column, row 5 a strong '1' (.ic VDD, rewritten every cycle), others '0'
    set p {}
    for {set i 0} {$i < 16} {incr i} { lappend p vdd }
    for {set i 0} {$i < 16} {incr i} { lappend p [expr {$i == 5 ? "rwlr" : "vdd"}] }
    lappend p wblr rblrep vdd vss
    for {set i 0} {$i < 16} {incr i} { lappend p sp$i; lappend icx "v(sp$i)=[expr {$i == 5 ? $V : 0.8}]" }
    puts $o "XP [join $p] gca_col16_ret"
  }
  puts $o [inst XREF {rblref rwlr eq eqb wref snref vdd vss} [expr {$O(-blocks) eq "ext" ? $REFC : "rp_ref"}]]
  puts $o [inst XSAE [list [expr {$O(-fault) eq "sae_short" ? "rwlr" : "rblrep"}] pc sae iso isob vdd vss] rp_sae]
  if {$O(-fault) eq "sae_short"} { puts $o "* planted fault sae_short: rp_sae driven from the replica word line (replica column bypassed)" }
  set first 1
  foreach c $RC {
    puts $o [inst XPM$c [list RBL$c pcb vdd vss] rp_pre]
    # the first column's equalizer also joins the replica line to the reference line; the others' second device
    # has both ends on the reference line (the block as drawn, one per column)
    puts $o [inst XBLEQ$c [list RBL$c rblref [expr {$first ? "rblrep" : "rblref"}] eqb vdd] rp_bleq]
    puts $o [inst XISO$c [list RBL$c rblref inp$c inn$c iso isob pc sae vdd vss] rp_iso]
    puts $o "XSA$c sae inp$c inn$c qp$c qm$c outp$c outm$c vdd vss sa_dut"
    set first 0
  }
  # columns not read: their RBL held at VDD by their precharge device alone (none in the default run)
  for {set c 0} {$c < $C} {incr c} { if {$c ni $RC} { puts $o [inst XPM$c [list RBL$c pcb vdd vss] rp_pre] } }
  }
  foreach m [dict keys $ic] { lappend icx "v($m)=[dict get $ic $m]" }
  puts $o ".ic [join $icx]"
  set sv {}
  if {$phase in {read1 read2}} {
    lappend sv v(sae) v(rblref) v(rblrep) v(snref)
    foreach c $RC { lappend sv v(inp$c) v(inn$c) v(qp$c) v(qm$c) v(RBL$c) }
    for {set r 0} {$r < $R} {incr r} { lappend sv v(RWL$r) }
  }
  for {set r 0} {$r < $R} {incr r} { for {set c 0} {$c < $C} {incr c} { lappend sv v($SN($r,$c)) } }
  puts $o ".save [join $sv]"
  puts $o ".control\nset noaskquit\noption temp=$O(-temp)"
  if {$phase eq "hold"} {
    puts $o "tran [format %.4g [expr {$hold/400.0}]]n ${tend}n 0 [format %.4g [expr {$hold/400.0}]]n"
  } elseif {$phase eq "write"} {
    puts $o "tran 10p ${tend}n 0 100p"
  } else {
    puts $o "tran 5p ${tend}n 0 $O(-tmax)p"
  }
  puts $o "rusage trantime"
  # storage nodes at the end (carried to the next deck)
  puts $o "let nn = length(time) - 1"
  for {set r 0} {$r < $R} {incr r} { for {set c 0} {$c < $C} {incr c} {
    puts $o "let x = v($SN($r,$c))\[nn\]\necho SNEND $r $c \$&x"
  } }
  foreach rd $reads {
    lassign $rd k r s
    puts $o "let ts = -1\nlet tw = -1\nmeas tran ts when v(sae)=$VH rise=1 td=${s}n\nmeas tran tw when v(RWL$r)=$VH fall=1 td=${s}n"
    puts $o "let vr = -1\nmeas tran vr find v(rblref) at=\$&ts"
    foreach c $RC {
      set d [bit $O(-pattern) $r $c]
      set good [expr {$d ? "qm$c" : "qp$c"}]; set bad [expr {$d ? "qp$c" : "qm$c"}]
      puts $o "let ip = -1\nlet in = -1\nlet vb = -1\nlet tq = -1\nlet wm = -1"
      puts $o "meas tran ip find v(inp$c) at=\$&ts\nmeas tran in find v(inn$c) at=\$&ts\nmeas tran vb find v(RBL$c) at=\$&ts"
      puts $o "meas tran tq when v($good)=$VH rise=1 td=${s}n\nmeas tran wm max v($bad) from=[expr {$s+0.3}]n to=[expr {$s+7.0}]n"
      puts $o "echo AR $k $r $c $d $s \$&ts \$&tw \$&ip \$&in \$&vb \$&vr \$&tq \$&wm"
    }
  }
  puts $o "quit\n.endc\n.end"
  close $o
  file rename -force $out.tmp $out
}
# ---- run the phases
proc runng {d} {
  spiceinit $d $::O(-pdk)
  set t0 [clock milliseconds]
  catch {exec sh -c "cd '$d' && OMP_NUM_THREADS=1 exec ngspice -b deck.spice > ngspice.out 2> ngspice.err"}
  set f [open $d/wall.txt w]; puts $f [expr {([clock milliseconds] - $t0)/1000.0}]; close $f
  set f [open $d/ngspice.out]; set t [read $f]; close $f
  return $t
}
set ic [dict create]
# initial levels of the write phase: every cell holds the opposite of the data to be written ('1' target from a
# written-'0' level of 0.7 V, '0' target from VDD), so each write overwrites the other value
for {set r 0} {$r < $R} {incr r} { for {set c 0} {$c < $C} {incr c} { dict set ic $SN($r,$c) [expr {[bit $O(-pattern) $r $c] ? 0.7 : $V}] } }
set rows {}
set snrows {}
foreach ph $O(-phases) {
  if {$ph eq "hold" && $O(-hold) <= 0} continue
  set d $O(-dir)/$ph
  file mkdir $d
  if {[catch {deck $ph $ic $d/deck.spice} msg]} { file delete -force $d/deck.spice.tmp; die "deck $ph: $msg" }
  set txt [runng $d]
  set n 0; set ic2 [dict create]
  foreach l [split $txt \n] {
    switch -- [lindex $l 0] {
      SNEND { lassign $l - r c x; dict set ic2 $SN($r,$c) [format %.6f $x]; lappend snrows [list $ph $r $c [bit $O(-pattern) $r $c] [format %.4f $x]]; incr n }
      AR {
        lassign $l - k r c d s ts tw ip in vb vr tq wm
        set s [expr {$s*1e-9}]
        set ok [expr {$ts > $s && $tq > $ts && $tq < $s + 7.1e-9 && $wm >= 0 && $wm < $VH}]
        set mg [expr {$ip >= 0 && $in >= 0 && $ts > 0 ? ($d ? -1 : 1) * ($ip - $in) * 1e3 : "nan"}]
        set lw [expr {$vb >= 0 && $vr >= 0 && $ts > 0 ? ($d ? -1 : 1) * ($vb - $vr) * 1e3 : "nan"}]
        set tacc [expr {$ok ? ($tq - $s - 0.2e-9) * 1e9 : -1}]
        set tdev [expr {$ts > $s && $tw > $s ? ($ts - $tw) * 1e9 : -1}]
        set tsa [expr {$ok ? ($tq - $ts) * 1e9 : -1}]
        set phn [expr {$ph eq "read1" ? "after_write" : "after_hold"}]
        lappend rows [list $phn $r $c $d $ok [expr {$mg eq "nan" ? "nan" : [format %.1f $mg]}] [expr {$lw eq "nan" ? "nan" : [format %.1f $lw]}] \
          [format %.3f $tacc] [format %.3f $tdev] [format %.3f $tsa] [format %.4f $wm]]
      }
    }
  }
  if {$n != $R * $C} {
    set f [open $O(-dir)/reads.tsv.tmp w]; close $f; file delete $O(-dir)/reads.tsv.tmp
    die "phase $ph: [expr {$n}] of [expr {$R*$C}] storage nodes reported (see $d/ngspice.err)"
  }
  set ic $ic2
}
set f [open $O(-dir)/reads.tsv.tmp w]
puts $f [join {phase row col bit ok margin_mV line_mV t_access_ns t_dev_ns t_sa_ns wrong_max_V} \t]
foreach r $rows { puts $f [join $r \t] }
close $f; file rename -force $O(-dir)/reads.tsv.tmp $O(-dir)/reads.tsv
set f [open $O(-dir)/sn.tsv.tmp w]
puts $f [join {phase row col bit sn_end_V} \t]
foreach r $snrows { puts $f [join $r \t] }
close $f; file rename -force $O(-dir)/sn.tsv.tmp $O(-dir)/sn.tsv
puts "ar_chain: [llength $rows] reads -> $O(-dir)/reads.tsv"
