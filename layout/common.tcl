proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set b [box values]
    move e [expr {round($x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]i
    move n [expr {round($y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]i
    set b [box values]
    select clear
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]]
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

# DEVICE SIZES
# size(NAME) is {kind w l nf}, w the total width as the schematic gives it. A device drawn as
# two halves, or a dummy, takes its size from the schematic's device.

array set kit {
    nfet sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8
}

proc size {name kind w l {nf 1}} { set ::size($name) [list $kind $w $l $nf] }

proc halves {name} {
    lassign $::size($name) kind w l nf
    foreach part {a b} { size $name$part $kind [expr {$w / 2.0}] $l $nf }
}

proc dummy {name like} { set ::size($name) $::size($like) }

# MOS DEVICES
# x and y are the centre of the guard ring, and gate is top, bottom or both. The offsets
# are those of the kit's MOS generator. Fingers under 0.26 um long are contacted on both
# sides.

proc alternate {name} {
    lassign $::size($name) kind w l nf
    return [expr {$nf > 1 && $l < 0.26}]
}

proc half {name gate} {
    lassign $::size($name) kind w l nf
    set p [expr {$kind eq "pfet"}]
    set hw [expr {$w / $nf / 2.0}]
    if {[alternate $name]} { set gate both }
    if {$gate eq "both"} { return [expr {$hw + ($p ? 0.915 : 0.87)}] }
    return [expr {$hw + ($p ? 0.74 : 0.715)}]
}

proc ring {name} {
    lassign $::size($name) kind w l nf
    set pitch [expr {[alternate $name] ? 0.48 : $l + 0.29}]
    return [expr {$nf * $pitch / 2.0 + 0.57}]
}

proc mos {name x y gate} {
    global dev
    lassign $::size($name) kind w l nf
    set p [expr {$kind eq "pfet"}]
    set hw [expr {$w / $nf / 2.0}]
    if {[alternate $name]} { set gate both }
    switch $gate {
        both   { set shift 0.0; set extra {} }
        top    { set shift [expr {$p ? -0.18 : -0.155}]; set extra {botc 0} }
        bottom { set shift [expr {$p ? 0.18 : 0.155}]; set extra {topc 0} }
    }
    # the generator's cells are a half grid step off centre where their width is odd
    lassign [place $name $::kit($kind) $x $y w [expr {$w / $nf}] l $l nf $nf {*}$extra viagl 100 viagr 100] x y
    array set dev [list $name,x $x $name,y $y $name,nf $nf $name,hw $hw $name,gate $gate \
        $name,pitch [expr {[alternate $name] ? 0.48 : $l + 0.29}] \
        $name,diff [expr {$y + $shift}] $name,pad [expr {$hw + ($p ? 0.32 : 0.275)}] \
        $name,ring [ring $name] $name,reach [expr {[half $name $gate] - 0.11}]]
}

# A row is packed from x to the right with its guard rings set against edge, gap apart
# between their m1 centres. An item is a device, a device with its own gate side and
# centre (either may be ""), or a number of um to skip. The row's right end is returned.
proc row {items edge side gate x {gap 0.47}} {
    set cursor [expr {$x - $gap}]
    foreach item $items {
        if {[string is double -strict $item]} {
            set cursor [expr {$cursor + $item}]
            continue
        }
        lassign $item name own at
        if {$own eq ""} { set own $gate }
        set r [ring $name]
        set h [half $name $own]
        set centre [expr {$at eq "" ? $cursor + $gap + $r : $at}]
        mos $name $centre [expr {$side eq "above" ? $edge + $h : $edge - $h}] $own
        set cursor [expr {$centre + $r}]
    }
    return $cursor
}

proc strip {name k} {
    global dev
    return [expr {$dev($name,x) + ($k - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
}
proc finger {name j} { return [expr {[strip $name $j] + $::dev($name,pitch) / 2.0}] }
proc middle {name} { return $::dev($name,diff) }
proc gatey {name {side ""}} {
    global dev
    if {$side eq ""} { set side $dev($name,gate) }
    return [expr {$dev($name,diff) + ($side eq "top" ? 1 : -1) * $dev($name,pad)}]
}

# WIRING

# m2 and m3 lines are as wide as their via landings, so that a via beside another on
# the same net leaves no notch
array set wide {metal1 0.115 metal2 0.19 metal3 0.165 metal4 0.3}
proc hline {layer y x1 x2} {
    set h $::wide($layer)
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vline {layer x y1 y2} {
    set h $::wide($layer)
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# vias from metal `from` up to metal `to`; a bare m3 landing is widened to its minimum area
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
    if {$from <= 2 && $to >= 4} { rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
}

# m3 riser between two m2 lines
proc riser {x y1 y2} {
    via 2 $x $y1
    vline metal3 $x $y1 $y2
    via 2 $x $y2
}

# a source or drain strip carried on m1 out of its diffusion to y, with a via there
proc lead {name k y {cut 1}} {
    global dev
    set x [strip $name $k]
    set edge [expr {$dev($name,diff) + ($y > $dev($name,diff) ? 1 : -1) * $dev($name,hw)}]
    vline metal1 $x $edge $y
    if {$cut} { via 1 $x $y }
}

# a source or drain strip taken up to m3 in its diffusion and on m3 to an m2 line at y
proc rise {name k y} {
    set x [strip $name $k]
    stack $x [middle $name] 1 3
    vline metal3 $x [middle $name] $y
    via 2 $x $y
}

# a gate contact carried on m1 to an m2 line at y
proc stub {name y {x ""} {side ""}} {
    if {$x eq ""} { set x $::dev($name,x) }
    vline metal1 $x [gatey $name $side] $y
    via 1 $x $y
}

# both sides of a guard ring carried on m1 to a rail
proc tie {name y} {
    global dev
    foreach side {-1 1} {
        set x [expr {$dev($name,x) + $side * $dev($name,ring)}]
        set end [expr {$dev($name,y) + ($y > $dev($name,y) ? 1 : -1) * $dev($name,reach)}]
        vline metal1 $x $end $y
    }
}

# m1 bar across the gate contacts on one side of a device, every other one where they
# alternate
proc bar {name {side ""}} {
    global dev
    if {$side eq ""} { set side $dev($name,gate) }
    if {[alternate $name]} {
        set first [expr {$side eq "bottom" ? 0 : 1}]
        set last [expr {$dev($name,nf) - 1 - ($dev($name,nf) - 1 - $first) % 2}]
    } else {
        set first 0
        set last [expr {$dev($name,nf) - 1}]
    }
    set y [gatey $name $side]
    rect metal1 [expr {[finger $name $first] - 0.145}] [expr {$y - 0.115}] \
        [expr {[finger $name $last] + 0.145}] [expr {$y + 0.115}]
}

# m2 strap at y across the listed strips of one or more devices
proc strap {y args} {
    set xs {}
    foreach {name ks} $args {
        foreach k $ks {
            set x [strip $name $k]
            via 1 $x $y
            lappend xs $x
        }
    }
    hline metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# a dummy with every terminal on its ring's net: the strips on an m2 strap to both sides
# of the ring, the gate on m1 to the rail at y
proc shorted {name y} {
    global dev
    set s [middle $name]
    set strips {}
    for {set k 0} {$k <= $dev($name,nf)} {incr k} { lappend strips $k }
    strap $s $name $strips
    foreach side {-1 1} { via 1 [expr {$dev($name,x) + $side * $dev($name,ring)}] $s }
    hline metal2 $s [expr {$dev($name,x) - $dev($name,ring)}] [expr {$dev($name,x) + $dev($name,ring)}]
    vline metal1 $dev($name,x) [gatey $name] $y
}
