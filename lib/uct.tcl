# ucharge-tiles primitive library loader: source this file inside Magic (sky130A tech loaded).
set ::uct_lib_dir [file dirname [file normalize [info script]]]
foreach f {rules util xschem mos} {
    source [file join $::uct_lib_dir $f.tcl]
}
foreach f {mimcap guardring pattern pair mirror array gc2t gcarray} {
    if {[file exists [file join $::uct_lib_dir $f.tcl]]} { source [file join $::uct_lib_dir $f.tcl] }
}

# Generate one cell of a family by name; the family namespace provides check/generate.
proc uct::generate {family name params outroot} {
    if {![namespace exists ::uct::$family]} { error "unknown generator family '$family'" }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { error "cell name '$name' must be an identifier" }
    file mkdir $outroot
    return [::uct::${family}::generate $name $params $outroot]
}

# Memory blocks built from the primitives (blocks/*.tcl) load after the library.
foreach f [lsort [glob -nocomplain [file join $::uct_lib_dir .. blocks *.tcl]]] { source $f }
