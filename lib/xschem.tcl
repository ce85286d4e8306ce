# Writes xschem schematics and symbols for generated cells, from a netlist description:
#   sch = dict pins {NAME dir ...} devices {{inst symbol {prop val ...} {PIN net ...}} ...}
# Each device is placed on its own column; every device pin gets a lab_pin carrying its net name,
# so connectivity is by label (no wires). The symbol is a box with all pins on the left/right.
namespace eval ::uct::xs {
    # Pin offsets (x y) of the kit symbols used, read from the kit's .sym files.
    variable PINXY [dict create \
        mos {D {20 -30} G {-20 0} S {20 30} B {20 0}} \
        pmos {D {20 30} G {-20 0} S {20 -30} B {20 0}} \
        cap {c0 {0 -30} c1 {0 30}} \
        sub {} ]

    proc symkind {symbol} {
        switch -glob -- $symbol {
            */pfet_* { return pmos }
            */nfet_* { return mos }
            */cap_mim* { return cap }
            default { return sub }
        }
    }

    proc write {dir name sch} {
        set f [open [file join $dir $name.sch] w]
        puts $f "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
        set i 0
        set y 0
        foreach {pin pdir} [dict get $sch pins] {
            set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} $pdir]
            puts $f "C {$sym} -200 [expr {$y}] 0 0 {name=p[incr i] lab=$pin}"
            incr y 20
        }
        set x 0; set l 0
        foreach dev [dict get $sch devices] {
            lassign $dev inst symbol props conns
            set kind [symkind $symbol]
            set pstr "name=$inst"
            dict for {k v} $props { append pstr " $k=$v" }
            puts $f "C {$symbol} $x 0 0 0 {$pstr}"
            if {$kind eq "sub"} {
                error "xschem writer: sub-cell instances need pin positions ($symbol)"
            }
            variable PINXY
            dict for {p net} $conns {
                lassign [dict get $PINXY $kind $p] px py
                puts $f "C {lab_pin.sym} [expr {$x+$px}] [expr {$py}] 0 0 {name=l[incr l] lab=$net}"
            }
            incr x 200
        }
        close $f
        write_sym $dir $name [dict get $sch pins]
    }

    proc write_sym {dir name pins} {
        set n [expr {[llength $pins] / 2}]
        set h [expr {20 * ($n + 1)}]
        set f [open [file join $dir $name.sym] w]
        puts $f "v {xschem version=3.4.5 file_version=1.2}\nG {}"
        puts $f "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
        puts $f "V {}\nS {}\nE {}"
        puts $f "L 4 -60 -20 60 -20 {}\nL 4 -60 [expr {$h-20}] 60 [expr {$h-20}] {}"
        puts $f "L 4 -60 -20 -60 [expr {$h-20}] {}\nL 4 60 -20 60 [expr {$h-20}] {}"
        set y 0
        foreach {pin d} $pins {
            puts $f "B 5 -82.5 [expr {$y-2.5}] -77.5 [expr {$y+2.5}] {name=$pin dir=$d}"
            puts $f "L 4 -80 $y -60 $y {}"
            puts $f "T {$pin} -55 [expr {$y-5}] 0 0 0.15 0.15 {}"
            incr y 20
        }
        puts $f "T {@symname} -55 [expr {$h-15}] 0 0 0.2 0.2 {}\nT {@name} -55 -35 0 0 0.2 0.2 {}"
        close $f
    }
}
