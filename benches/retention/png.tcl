# png.tcl - a tiny raster plotter that writes PNG with Tcl's zlib (no matplotlib/gnuplot on the machine).
# namespace png: canvas W H, line, rect, text (5x7 font, scale s), write FILE.
namespace eval png {
  variable W; variable H; variable pix
  # 5x7 glyphs, rows top to bottom, 5 bits each (MSB left)
  variable font
  array set font {
    " " {0 0 0 0 0 0 0} 0 {14 17 19 21 25 17 14} 1 {4 12 4 4 4 4 14} 2 {14 17 1 2 4 8 31}
    3 {31 2 4 2 1 17 14} 4 {2 6 10 18 31 2 2} 5 {31 16 30 1 1 17 14} 6 {6 8 16 30 17 17 14}
    7 {31 1 2 4 8 8 8} 8 {14 17 17 14 17 17 14} 9 {14 17 17 15 1 2 12} . {0 0 0 0 0 12 12}
    - {0 0 0 31 0 0 0} > {8 4 2 1 2 4 8} < {2 4 8 16 8 4 2} % {24 25 2 4 8 19 3} ( {2 4 8 8 8 4 2}
    ) {8 4 2 2 2 4 8} / {0 1 2 4 8 16 0} : {0 12 12 0 12 12 0} = {0 0 31 0 31 0 0} , {0 0 0 0 12 4 8}
    ' {4 4 8 0 0 0 0} + {0 4 4 31 4 4 0} _ {0 0 0 0 0 0 31}
    A {14 17 17 31 17 17 17} B {30 17 17 30 17 17 30} C {14 17 16 16 16 17 14} D {28 18 17 17 17 18 28}
    E {31 16 16 30 16 16 31} F {31 16 16 30 16 16 16} G {14 17 16 23 17 17 15} H {17 17 17 31 17 17 17}
    I {14 4 4 4 4 4 14} J {7 2 2 2 2 18 12} K {17 18 20 24 20 18 17} L {16 16 16 16 16 16 31}
    M {17 27 21 21 17 17 17} N {17 17 25 21 19 17 17} O {14 17 17 17 17 17 14} P {30 17 17 30 16 16 16}
    Q {14 17 17 17 21 18 13} R {30 17 17 30 20 18 17} S {15 16 16 14 1 1 30} T {31 4 4 4 4 4 4}
    U {17 17 17 17 17 17 14} V {17 17 17 17 17 10 4} W {17 17 17 21 21 21 10} X {17 17 10 4 10 17 17}
    Y {17 17 17 10 4 4 4} Z {31 1 2 4 8 16 31}
  }
  proc canvas {w h} {
    variable W $w; variable H $h; variable pix
    set row [string repeat [binary format c3 {255 255 255}] $w]
    set pix [lrepeat $h $row]
  }
  proc set_px {x y rgb} {
    variable W; variable H; variable pix
    set x [expr {int(round($x))}]; set y [expr {int(round($y))}]
    if {$x < 0 || $y < 0 || $x >= $W || $y >= $H} return
    set r [lindex $pix $y]
    lset pix $y [string replace $r [expr {3*$x}] [expr {3*$x+2}] [binary format c3 $rgb]]
  }
  proc rect {x0 y0 x1 y1 rgb} {
    foreach v {x0 y0 x1 y1} { set $v [expr {int(round([set $v]))}] }
    for {set y $y0} {$y <= $y1} {incr y} { for {set x $x0} {$x <= $x1} {incr x} { set_px $x $y $rgb } }
  }
  proc line {x0 y0 x1 y1 rgb {wd 1}} {
    set n [expr {max(abs($x1-$x0), abs($y1-$y0), 1)}]
    for {set i 0} {$i <= $n} {incr i} {
      set x [expr {$x0 + ($x1-$x0)*$i/double($n)}]; set y [expr {$y0 + ($y1-$y0)*$i/double($n)}]
      for {set a 0} {$a < $wd} {incr a} { for {set b 0} {$b < $wd} {incr b} { set_px [expr {$x+$a}] [expr {$y+$b}] $rgb } }
    }
  }
  proc text {x y str {s 2} {rgb {0 0 0}}} {
    set x [expr {int(round($x))}]; set y [expr {int(round($y))}]
    variable font
    foreach ch [split [string toupper $str] ""] {
      if {![info exists font($ch)]} { set ch " " }
      set ry 0
      foreach bits $font($ch) {
        for {set b 0} {$b < 5} {incr b} {
          if {($bits >> (4-$b)) & 1} { rect [expr {$x+$b*$s}] [expr {$y+$ry*$s}] [expr {$x+$b*$s+$s-1}] [expr {$y+$ry*$s+$s-1}] $rgb }
        }
        incr ry
      }
      incr x [expr {6*$s}]
    }
  }
  proc chunk {type data} {
    set c [binary format I [string length $data]]
    append c $type $data [binary format I [zlib crc32 $type$data]]
  }
  proc write {file} {
    variable W; variable H; variable pix
    set raw ""
    foreach r $pix { append raw \x00 $r }
    set f [open $file wb]
    puts -nonewline $f "\x89PNG\r\n\x1a\n"
    puts -nonewline $f [chunk IHDR [binary format IIccccc $W $H 8 2 0 0 0]]
    puts -nonewline $f [chunk IDAT [zlib compress $raw 9]]
    puts -nonewline $f [chunk IEND ""]
    close $f
  }
}
