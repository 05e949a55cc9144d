proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set b [box values]
    move e [expr {round($x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]i
    move n [expr {round($y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]i
    select clear
}

proc mirror {name} {
    select cell $name
    sideways
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via {level x y} {
    set h [lindex {0 0.13 0.14 0.16 0.59} $level]
    box [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    sky130::via${level}_draw
}

proc pin {name layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

proc cuts {level x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    sky130::via${level}_draw
}

proc turn {name x y} {
    select cell $name
    clockwise 90
    set b [box values]
    move e [expr {round($x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]i
    move n [expr {round($y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]i
    select clear
}
