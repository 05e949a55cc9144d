drc off
snap internal
load resco_core

source layout/common.tcl

set ctail 38                ;# side of xct in the schematic, um

# PLACEMENT
# The tank axis is x = 0. The pair is a cross-quad of 20-finger halves, xm1a over xm2b on
# the left and xm2a over xm1b on the right, each a mirror image of its neighbour across
# the axis. The sources of both rows face the middle, where the tail is. The coupling
# capacitors are stacked on the axis above the pair, xcca below xccb, so that each tank
# node reaches one top plate and each gate one bottom plate from its own side. The tail
# stack is below the pair: the start tail, Ctail, and the class-C resistors with their
# switch. Guard rings carry m1 on two sides only, because with all four the generator's
# corner contacts break the mcon spacing (ct.2).

set xquad 6.2
set yrow 4.1
set yr 9.2
set y1 23.1
set y2 45.7
set ys -16.7
set yct -42.7
set yrt -69.2
set xmt 12.5
set ymt [expr {$yrt - 5.2}]
set top 57.1
set bottom [expr {$ymt - 5.0}]
set edge 28.0
set unit [expr {$ctail / 2.0}]
set column [expr {0.6 + $unit / 2 + 0.93}]

foreach {name x y} [list xm1a -$xquad $yrow xm2a $xquad $yrow xm2b -$xquad -$yrow xm1b $xquad -$yrow] {
    place $name sky130_fd_pr__nfet_01v8 $x $y w 5 l 0.15 nf 20 viagt 100 viagb 100
    if {$x > 0} { mirror $name }
}
place xmts sky130_fd_pr__nfet_01v8 0 $ys w 5 l 0.3 nf 66 topc 0 viagl 100 viagr 100
place xcca sky130_fd_pr__cap_mim_m3_1 0 $y1 w 21 l 21
mirror xcca
place xccb sky130_fd_pr__cap_mim_m3_1 0 $y2 w 21 l 21
place xcga sky130_fd_pr__cap_mim_m3_1 -17.56 $y1 w 8 l 8
mirror xcga
place xcgb sky130_fd_pr__cap_mim_m3_1 17.56 $y2 w 8 l 8
place xck sky130_fd_pr__cap_mim_m3_1 -17.5 [expr {$y1 + 12.0}] w 6 l 6
place xrba sky130_fd_pr__res_high_po_0p35 -6 $yr w 0.35 l 2.24 viagl 100 viagr 100
place xrbb sky130_fd_pr__res_high_po_0p35 6 $yr w 0.35 l 2.24 viagl 100 viagr 100
turn xrba -6 $yr
turn xrbb 6 $yr
# The MIM generator stops at 30 um a side, so Ctail is four units of half its side in
# two columns whose top plates face each other across the axis.
place xct1 sky130_fd_pr__cap_mim_m3_1 -$column $yct w $unit l $unit ny 2
mirror xct1
place xct2 sky130_fd_pr__cap_mim_m3_1 $column $yct w $unit l $unit ny 2
place xrt sky130_fd_pr__res_high_po_5p73 0 $yrt w 5.73 l 5.77 nx 2 viagl 100 viagr 100
place xmt sky130_fd_pr__nfet_01v8 $xmt $ymt w 5 l 0.15 nf 12 viagt 100 viagb 100

# FINGER WIRING
# Every device is drawn with vertical fingers. Odd strips are drains and take their vias
# in one half of the finger (the upper half for side 1), even strips are sources and take
# theirs in the other, so that neighbouring via pads never meet. Each half has its own m2
# plate.
proc channels {x y pitch n {side 1}} {
    set half [expr {$n * $pitch / 2.0}]
    for {set k 0} {$k <= $n} {incr k} {
        set xs [expr {$x - $half + $k * $pitch}]
        set s [expr {$k % 2 ? $side : -$side}]
        cuts 1 [expr {$xs - 0.13}] [expr {$y + $s * 0.35}] [expr {$xs + 0.13}] [expr {$y + $s * 2.25}]
    }
    rect metal2 [expr {$x - $half + $pitch - 0.13}] [expr {$y + $side * 0.3}] [expr {$x + $half - $pitch + 0.13}] [expr {$y + $side * 2.3}]
    rect metal2 [expr {$x - $half - 0.13}] [expr {$y - $side * 2.3}] [expr {$x + $half + 0.13}] [expr {$y - $side * 0.3}]
}

# The thin devices have their gate contacts at alternate ends, so a bar at each end
# takes them and a return inside the guard ring at each side joins the two bars.
proc gatebars {x y half} {
    foreach s {-1 1} {
        rect metal1 [expr {$x - $half - 0.55}] [expr {$y + $s * 2.66}] [expr {$x + $half + 0.55}] [expr {$y + $s * 2.98}]
        rect metal1 [expr {$x + $s * ($half + 0.32)}] [expr {$y - 2.98}] [expr {$x + $s * ($half + 0.55)}] [expr {$y + 2.98}]
    }
}

proc drop {x y} {
    via 2 $x $y
    via 3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# PAIR
foreach s {-1 1} {
    foreach row {-1 1} {
        channels [expr {$s * $xquad}] [expr {$row * $yrow}] 0.48 20 $row
        gatebars [expr {$s * $xquad}] [expr {$row * $yrow}] 4.8
    }
}

# TANK
# The drains of the upper row run out on m3 and m4 to the tank buses, m5 strips at the
# outer edges. Those of the lower row come down on m4 to two m4 lanes below the pair,
# where they cross: xm1b on the right reaches ta on the left and xm2b tb on the right.
# ta takes the crossing on m3 under the vertical of tb.
set yd [expr {$yrow + 1.35}]
set ya -9.4
set yb -12.6
foreach s {-1 1} {
    cuts 2 [expr {$s * 1.8}] [expr {$yd - 0.9}] [expr {$s * 10.6}] [expr {$yd + 0.9}]
    cuts 3 [expr {$s * 2.0}] [expr {$yd - 0.85}] [expr {$s * 10.4}] [expr {$yd + 0.85}]
    rect metal3 [expr {$s * 1.75}] [expr {$yd - 1.0}] [expr {$s * 25.5}] [expr {$yd + 1.0}]
    rect metal4 [expr {$s * 1.75}] [expr {$yd - 1.0}] [expr {$s * 25.5}] [expr {$yd + 1.0}]
    rect via4 [expr {$s * 23.0}] [expr {$yd - 0.9}] [expr {$s * 25.3}] [expr {$yd + 0.9}]
    rect metal5 [expr {$s * 22.5}] [expr {$yb - 1.2}] [expr {$s * 25.5}] $top

    cuts 2 [expr {$s * 1.8}] [expr {-$yd - 0.9}] [expr {$s * 10.6}] [expr {-$yd + 0.9}]
    cuts 3 [expr {$s * 2.0}] [expr {-$yd - 0.85}] [expr {$s * 10.4}] [expr {-$yd + 0.85}]
    rect metal3 [expr {$s * 1.75}] [expr {-$yd - 1.0}] [expr {$s * 10.65}] [expr {-$yd + 1.0}]
    rect metal4 [expr {$s * 1.75}] [expr {$ya - 1.0}] [expr {$s * 10.65}] [expr {-$yd + 1.0}]
    rect via4 [expr {$s * 23.0}] [expr {$yb - 0.8}] [expr {$s * 25.3}] [expr {$yb + 0.8}]
}

# crossing
rect metal4 -10.65 [expr {$ya - 1.0}] 0 [expr {$ya + 1.0}]
rect metal4 -1.0 [expr {$yb - 1.0}] 0 [expr {$ya + 1.0}]
rect metal4 -1.0 [expr {$yb - 1.0}] 25.5 [expr {$yb + 1.0}]
rect metal4 1.0 [expr {$ya - 1.0}] 10.65 [expr {$ya + 1.0}]
rect metal4 1.0 [expr {$yb + 1.3}] 2.0 [expr {$ya + 1.0}]
cuts 3 1.1 [expr {$yb + 1.4}] 1.9 [expr {$yb + 1.9}]
rect metal3 1.05 [expr {$yb - 0.8}] 1.95 [expr {$yb + 1.95}]
rect metal3 -2.7 [expr {$yb - 0.8}] 1.95 [expr {$yb + 0.8}]
cuts 3 -2.6 [expr {$yb - 0.7}] -1.8 [expr {$yb + 0.7}]
rect metal4 -25.5 [expr {$yb - 1.0}] -1.7 [expr {$yb + 1.0}]

# ta to xccb and xck, tb to xcca
rect metal4 -25.5 [expr {$y2 - 3}] -10.9 [expr {$y2 + 3}]
rect via4 -25.3 [expr {$y2 - 2.5}] -23.0 [expr {$y2 + 2.5}]
rect metal4 -20.9 [expr {$y1 + 14.5}] -15.6 [expr {$y2 - 2.8}]
rect metal4 10.9 [expr {$y1 - 3}] 25.5 [expr {$y1 + 3}]
rect via4 23.0 [expr {$y1 - 2.5}] 25.3 [expr {$y1 + 2.5}]

# GATES
# The halves of each device meet across the middle of the quad on m2, and gb passes under
# ga on m1 at the axis. Each gate then leaves the top bar of its upper half on m2 at
# x = +-12.9. ga climbs to m4 below xcca and meets the bottom plates of xcca and xcga, gb
# climbs past xcca and meets those of xccb and xcgb clear of the top plate of xcca. The
# m3 landings keep 1.2 um from every MIM.
set ybar [expr {$yrow - 2.82}]
via 1 -2.0 $ybar
via 1 2.0 -$ybar
rect metal2 -2.13 [expr {$ybar - 0.15}] 0.45 [expr {$ybar + 0.15}]
rect metal2 0.15 [expr {-$ybar - 0.15}] 0.45 [expr {$ybar + 0.15}]
rect metal2 0.15 [expr {-$ybar - 0.15}] 2.13 [expr {-$ybar + 0.15}]

via 1 2.0 $ybar
via 1 -2.0 -$ybar
rect metal2 0.6 [expr {$ybar - 0.15}] 2.13 [expr {$ybar + 0.15}]
rect metal2 0.6 0 0.9 [expr {$ybar + 0.15}]
via 1 0.75 0
via 1 -0.75 0
rect metal1 -0.75 -0.13 0.75 0.13
rect metal2 -0.9 [expr {-$ybar - 0.15}] -0.6 0
rect metal2 -2.13 [expr {-$ybar - 0.15}] -0.6 [expr {-$ybar + 0.15}]

set ygate [expr {$yrow + 2.82}]
set yland [expr {$yr + 1.7}]
foreach s {-1 1} {
    via 1 [expr {$s * 11.0}] $ygate
    rect metal2 [expr {$s * 10.87}] [expr {$ygate - 0.15}] [expr {$s * 13.05}] [expr {$ygate + 0.15}]
    via 1 [expr {$s * 8.1}] $yr
    rect metal2 [expr {$s * 13.05}] [expr {$yr - 0.15}] [expr {$s * 7.95}] [expr {$yr + 0.15}]
}
rect metal2 -13.05 [expr {$ygate - 0.15}] -12.75 [expr {$yland + 0.25}]
drop -12.9 $yland
rect metal4 -13.2 [expr {$yland - 0.3}] -10.93 [expr {$yland + 0.3}]
rect metal4 -12.4 [expr {$yland - 0.3}] -10.93 $y1
rect metal4 -13.3 [expr {$y1 - 3.5}] -10.93 [expr {$y1 + 3.5}]

set yup [expr {$y1 + 4.5}]
rect metal2 12.75 [expr {$ygate - 0.15}] 13.05 [expr {$yup + 0.25}]
drop 12.9 $yup
rect metal4 11.45 [expr {$yup - 0.3}] 13.2 [expr {$yup + 0.3}]
rect metal4 11.45 [expr {$yup - 0.3}] 12.45 [expr {$y1 + 11.5}]
rect metal4 10.93 [expr {$y1 + 10.8}] 12.45 [expr {$y2 - 3.5}]
rect metal4 10.93 [expr {$y2 - 3.5}] 13.3 [expr {$y2 + 3.5}]

# VGB
# The inner ends of the two bias resistors meet on the axis, and vgb runs up the axis on
# m2 under the coupling capacitors, which it passes equally.
rect metal1 -2.9 [expr {$yr - 0.125}] 2.9 [expr {$yr + 0.125}]
via 1 0 $yr
rect metal2 -0.2 $yr 0.2 $top

# TAIL
# The sources of the quad share one m3 and m4 plate across the middle. It runs out at
# both sides to m2 and m3 straps 3 um wide, which pass under the tank lanes to the drains
# of the start tail. An m4 spine 4 um wide runs from there through the joined top plates
# of Ctail down to the class-C resistors.
foreach s {-1 1} {
    foreach row {-1 1} {
        cuts 2 [expr {$s * 1.35}] [expr {$row * ($yrow - 2.2)}] [expr {$s * 11.05}] [expr {$row * ($yrow - 0.4)}]
    }
    cuts 3 [expr {$s * 1.5}] -1.5 [expr {$s * 11.0}] 1.5
}
set yc [expr {$ys + 0.155}]
rect metal3 -15.5 [expr {-$yrow + 0.3}] 15.5 [expr {$yrow - 0.3}]
rect metal4 -11.6 [expr {-$yrow + 0.3}] 11.6 [expr {$yrow - 0.3}]
foreach s {-1 1} {
    rect metal3 [expr {$s * 12.5}] [expr {$yc + 0.3}] [expr {$s * 15.5}] 0
    rect metal2 [expr {$s * 12.5}] [expr {$yc + 0.3}] [expr {$s * 15.5}] [expr {-$yrow + 0.3}]
    cuts 2 [expr {$s * 12.6}] [expr {$yc + 0.4}] [expr {$s * 15.4}] [expr {-$yrow + 0.2}]
}

channels 0 $yc 0.59 66
cuts 2 -18.9 [expr {$yc + 0.4}] 18.9 [expr {$yc + 2.2}]
rect metal3 -18.95 [expr {$yc + 0.3}] 18.95 [expr {$yc + 2.3}]
cuts 3 -1.8 [expr {$yc + 0.45}] 1.8 [expr {$yc + 2.15}]
rect metal4 -2.0 [expr {$yct + 19}] 2.0 [expr {$yc + 2.3}]
rect metal4 -1.2 [expr {$yct - 20.6}] 1.2 [expr {$yct + 20.6}]
rect metal4 -2.0 [expr {$yrt + 3.1}] 2.0 [expr {$yct - 19}]

# class-C resistors, joined in parallel at both ends
foreach side {1 -1} {
    rect metal1 -5.95 [expr {$yrt + $side * 2.86}] 5.95 [expr {$yrt + $side * 4.905}]
}
cuts 1 -5.8 [expr {$yrt + 3.0}] 5.8 [expr {$yrt + 4.75}]
cuts 2 -5.7 [expr {$yrt + 3.1}] 5.7 [expr {$yrt + 4.65}]
cuts 3 -1.8 [expr {$yrt + 3.15}] 1.8 [expr {$yrt + 4.6}]

# ts to the switch
channels $xmt $ymt 0.48 12
gatebars $xmt $ymt 2.88
cuts 1 2.0 [expr {$yrt - 4.75}] 5.8 [expr {$yrt - 3.0}]
rect metal2 2.0 [expr {$ymt + 0.3}] [expr {$xmt + 2.5}] [expr {$yrt - 2.95}]

# START TAIL GATE
set ynstart [expr {$ys - 4.3}]
rect metal1 -19.35 [expr {$ys - 2.82}] 19.35 [expr {$ys - 2.505}]
rect metal1 -18.0 [expr {$ynstart - 0.3}] -17.7 [expr {$ys - 2.6}]
via 1 -17.85 $ynstart
via 2 -17.85 $ynstart
rect metal3 -18.1 [expr {$ynstart - 0.25}] -17.6 [expr {$ynstart + 0.25}]
rect metal3 -$edge [expr {$ynstart - 0.2}] -17.6 [expr {$ynstart + 0.2}]

# SWITCH GATE
via 1 $xmt [expr {$ymt - 2.82}]
rect metal2 [expr {$xmt - 0.15}] [expr {$bottom + 0.3}] [expr {$xmt + 0.15}] [expr {$ymt - 2.82}]

# KICK
rect metal3 -$edge [expr {$y1 + 11.0}] -21.3 [expr {$y1 + 13.0}]

# VSS
# Rails of m1 and m2 run down both edges. Every guard ring, the start tail's sources,
# the switch's sources and the bottom plates of Ctail and the divider capacitors join them.
foreach s {-1 1} {
    rect metal1 [expr {$s * 26.5}] $bottom [expr {$s * $edge}] $top
    rect metal2 [expr {$s * 26.5}] $bottom [expr {$s * $edge}] $top
    cuts 1 [expr {$s * 26.6}] [expr {$bottom + 0.1}] [expr {$s * 27.9}] [expr {$top - 0.1}]

    # quad rings and the bias resistor rings
    foreach y [list [expr {$yrow + 3.17}] [expr {-$yrow - 3.4}]] {
        rect metal1 [expr {$s * 11.5}] $y [expr {$s * 26.6}] [expr {$y + 0.23}]
    }
    rect metal1 [expr {$s * 9.6}] [expr {$yrow + 3.2}] [expr {$s * 9.3}] [expr {$yr - 0.7}]

    # start tail ring and sources
    rect metal1 [expr {$s * 20.0}] [expr {$ys + 1.0}] [expr {$s * 26.6}] [expr {$ys + 2.0}]
    rect metal2 [expr {$s * 19.5}] [expr {$yc - 2.3}] [expr {$s * 26.6}] [expr {$yc - 0.3}]

    # Ctail bottom plates
    rect metal4 [expr {$s * 20.9}] [expr {$yct - 3.0}] [expr {$s * 27.75}] [expr {$yct + 3.0}]
    cuts 2 [expr {$s * 26.75}] [expr {$yct - 2.0}] [expr {$s * 27.75}] [expr {$yct + 2.0}]
    cuts 3 [expr {$s * 26.75}] [expr {$yct - 2.0}] [expr {$s * 27.75}] [expr {$yct + 2.0}]
}
cuts 2 -19.5 [expr {$yc - 2.2}] 19.5 [expr {$yc - 0.4}]
rect metal3 -19.6 [expr {$yc - 2.3}] 19.6 [expr {$yc - 0.3}]

# divider capacitors
rect metal4 -27.75 [expr {$y1 - 2.0}] -21.99 [expr {$y1 + 2.0}]
rect metal4 21.99 [expr {$y2 - 2.0}] 27.75 [expr {$y2 + 2.0}]
foreach {x y} [list -27.25 $y1 27.25 $y2] {
    cuts 2 [expr {$x - 0.5}] [expr {$y - 1.5}] [expr {$x + 0.5}] [expr {$y + 1.5}]
    cuts 3 [expr {$x - 0.5}] [expr {$y - 1.5}] [expr {$x + 0.5}] [expr {$y + 1.5}]
}

# class-C resistor ring, switch ring and sources
rect metal1 -26.6 [expr {$yrt - 0.5}] -6.5 [expr {$yrt + 0.5}]
foreach y {3.17 -3.4} {
    rect metal1 [expr {$xmt + 3.3}] [expr {$ymt + $y}] 26.6 [expr {$ymt + $y + 0.23}]
}
rect metal2 [expr {$xmt + 2.5}] [expr {$ymt - 2.3}] 26.6 [expr {$ymt - 0.3}]

# PINS
pin ta metal5 -24.0 [expr {$top - 0.5}]
pin tb metal5 24.0 [expr {$top - 0.5}]
pin tail metal4 0 [expr {$yct - 23.0}]
pin vgb metal2 0 [expr {$top - 0.3}]
pin enb metal3 [expr {-$edge + 0.3}] [expr {$y1 + 12.0}]
pin startb metal2 $xmt [expr {$bottom + 0.4}]
pin nstart metal3 [expr {-$edge + 0.3}] $ynstart
pin vss metal1 [expr {-$edge + 0.75}] [expr {$bottom + 0.5}]

select top cell
gds write build/layout/resco_core.gds
quit -noprompt
