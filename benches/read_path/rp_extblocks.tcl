# rp_extblocks.tcl - shared by rp_ext.tcl and benches/array_read/ar_chain.tcl: putting the EXTRACTED read-path
# blocks in place of rp_deck.tcl's schematic ones. Each proc raises a Tcl error naming the file or port at fault;
# the callers turn it into their own message.
#   rp_ext_ports EXTDIR CELLS     dict cell -> port list of EXTDIR/CELL/CELL_rcx.spice (Magic's order)
#   rp_sch_blocks TXT             {a b text}: the rp_pre .. rp_bleq block text of an rp_deck.tcl deck and its bounds
#   rp_sch_ports TEXT             dict cell -> port list of every .subckt in that block text (rp_blocks.spice order)
#   rp_keep_sch TEXT EXTCELLS     the block text's lines of the subcircuits that stay schematic (rp_eq, the
#                                 equalizer inside rp_ref, goes with the extracted rp_ref)
#   rp_pin_nets CELL NETS SP EP   NETS (schematic pin order) reordered to the extracted ports by NAME; a port the
#                                 schematic lacks, a guard-ring VSS, goes to vss
proc rp_ext_ports {extdir cells} {
  set EP [dict create]
  foreach x $cells {
    set fn $extdir/$x/${x}_rcx.spice
    if {![file readable $fn]} { error "no extracted $x ($fn)" }
    set f [open $fn]
    foreach l [split [read $f] \n] { if {[string match -nocase ".subckt $x *" $l]} { dict set EP $x [lrange $l 2 end]; break } }
    close $f
    if {![dict exists $EP $x]} { error "no .subckt $x in $fn" }
  }
  return $EP
}
proc rp_sch_blocks {txt} {
  set a [string first ".subckt rp_pre " $txt]; set b [string first ".ends rp_bleq" $txt]
  if {$a < 0 || $b < 0} { error "rp_deck output changed: no rp_pre .. rp_bleq block" }
  return [list $a $b [string range $txt $a [expr {$b + 12}]]]
}
proc rp_sch_ports {sch} {
  set SP [dict create]
  foreach l [split $sch \n] { if {[string match ".subckt *" $l]} { dict set SP [lindex $l 1] [lrange $l 2 end] } }
  return $SP
}
proc rp_keep_sch {sch extcells} {
  set keep {}; set nm ""
  foreach l [split $sch \n] {
    if {[string match ".subckt *" $l]} { set nm [lindex $l 1] }
    if {$nm ne "" && $nm ni $extcells && !($nm eq "rp_eq" && "rp_ref" in $extcells)} { lappend keep $l }
    if {[string match ".ends*" $l]} { set nm "" }
  }
  return $keep
}
proc rp_pin_nets {cell nets SP EP} {
  set pm [dict create]
  foreach p [dict get $SP $cell] n $nets { dict set pm [string toupper $p] $n }
  set out {}
  foreach p [dict get $EP $cell] {
    set P [string toupper $p]
    if {[dict exists $pm $P]} { lappend out [dict get $pm $P] } elseif {$P eq "VSS"} { lappend out vss } else { error "$cell: extracted port $p has no schematic pin" }
  }
  return $out
}
