#!/usr/bin/env tclsh
# gc_frame.tcl - prints the default 2T cell's frame (lib/gc2t.tcl, nm) as shell assignments, so that scripts
# which edit generated arrays at known places (signoff/faults_gc.sh) follow the generator instead of
# hard-coded coordinates.  usage: eval "$(tclsh signoff/gc_frame.tcl)"  -> px py wcx rcx h li1 sn0 sn1 pcy1 ... ww lw wr lr
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
namespace eval ::uct {}
foreach f {rules util mos gc2t} { source [file join $root lib $f.tcl] }
set p [::uct::gc2t::check {}]
set f [::uct::gc2t::frame $p]
dict for {k v} $p { dict set f $k $v }   ;# device sizes (nm): ww lw wr lr
dict set f li1 [::uct::rules::get li_enc_licon1]
dict for {k v} $f { puts "$k=$v" }
