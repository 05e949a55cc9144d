drc off
snap internal
load resco_bandbank

source layout/common.tcl

# ARRAY
# The unit capacitors form one array of four columns and nine rows: the a halves in the
# column left of the axis (x = 0), the b halves mirrored in the column right of it, and a
# ring of dummies around them. From the bottom, where the switches are, the active rows
# hold the 4X cell (rows 1 to 4), the 2X cell (5 and 6) and the 1X cell (7). Each side's
# active units share one m3 bottom plate, which is the tank node. Every dummy has its top
# plate tied to its bottom plate on m4, and the dummies share one m3 ring on vss, so that
# LVS drops them.

set pitch 14.46
set row 13.0
set xa 13.235
set xl [expr {$xa + $pitch}]

proc unit {name x y} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w 11.4 l 11.4
    if {$x < 0} { mirror $name }
}

proc height {r} { return [expr {($r - 4) * $::row}] }

set cells {1 2 2 2 3 2 4 2 5 1 6 1 7 0}
set count {0 0 0}
foreach {r k} $cells {
    set n [expr {[lindex $count $k] + 1}]
    lset count $k $n
    unit xc${k}a$n -$xa [height $r]
    unit xc${k}b$n $xa [height $r]
}

set dummy 0
for {set r 0} {$r <= 8} {incr r} {
    foreach x [list -$xl -$xa $xa $xl] {
        if {$r > 0 && $r < 8 && abs($x) < $pitch} { continue }
        unit dummy[incr dummy] $x [height $r]
        set side [expr {$x < 0 ? -1 : 1}]
        rect metal4 [expr {$x + $side * 4.7}] [expr {[height $r] - 5.5}] \
            [expr {$x + $side * 6.2}] [expr {[height $r] + 5.5}]
    }
}

# PLATES
set top [expr {[height 8] + 5.9}]
foreach side {-1 1} {
    set x [expr {$side * $xa}]
    rect metal3 [expr {$x - 6.63}] [expr {[height 1] - 5.9}] [expr {$x + 6.63}] [expr {[height 7] + 5.9}]
    set x [expr {$side * $xl}]
    rect metal3 [expr {$x - 6.63}] -$top [expr {$x + 6.63}] $top
}
foreach y [list [height 0] [height 8]] {
    rect metal3 [expr {-$xl - 6.63}] [expr {$y - 5.9}] [expr {$xl + 6.63}] [expr {$y + 5.9}]
}

# FIXED CAPACITORS
# Stacked on the axis, xcfa above xcfb, so that each tank node reaches one top plate and
# one bottom plate from its own side.
set fixed 23.9
set fixhalf [expr {$fixed / 2}]
set yfb [expr {$top + 1.4 + $fixhalf}]
set yfa [expr {$yfb + $fixed + 1.6}]
place xcfa sky130_fd_pr__cap_mim_m3_1 0 $yfa w $fixed l $fixed
place xcfb sky130_fd_pr__cap_mim_m3_1 0 $yfb w $fixed l $fixed
mirror xcfb

# TANK
# Each tank node is an m5 bus over the outer edge of its column, up to the fixed
# capacitors. via4 cannot sit on a via3 or a MIM contact, so it joins the units' bottom
# plate strips between the rows, and the fixed capacitors' plates are widened on plain m4
# to take it.
set ytop [expr {$yfa + $fixhalf - 0.2}]
foreach side {-1 1} {
    set x [expr {$side * $xa}]
    rect metal4 [expr {$x + $side * 7.8}] [expr {[height 1] - 5.84}] [expr {$x + $side * 6.13}] [expr {[height 7] + 5.84}]
    for {set r 1} {$r < 7} {incr r} {
        set y [expr {[height $r] + 6.5}]
        rect via4 [expr {$x + $side * 7.65}] [expr {$y - 0.59}] [expr {$x + $side * 6.25}] [expr {$y + 0.59}]
    }
    rect metal5 [expr {$x + $side * 8.0}] [expr {[height 1] - 5.0}] [expr {$x + $side * 4.87}] $ytop
    rect metal5 [expr {$x + $side * 8.0}] [expr {$yfb - $fixhalf - 0.25}] [expr {$side * ($fixhalf + 0.75)}] $ytop
    foreach y [list $yfa $yfb] {
        rect metal4 [expr {$side * ($fixhalf + 2.35)}] [expr {$y - $fixhalf + 0.65}] [expr {$side * ($fixhalf + 0.45)}] [expr {$y + $fixhalf - 0.65}]
        rect via4 [expr {$side * ($fixhalf + 2.25)}] [expr {$y - $fixhalf + 0.75}] [expr {$side * ($fixhalf + 0.95)}] [expr {$y + $fixhalf - 0.75}]
    }
}

# CELL WIRES
# The top plates face the axis. Each side's three cell wires run down the gap beside the
# axis on m4, the 4X wire nearest the plates, and end on their switches below the array.
# A vss shield runs on the axis between the dummy rows, because the coupling of the two
# 1X wires bypasses the smallest switch.
set wires {2 {4.5 6.5 2.0} 1 {2.5 4.0 28.0} 0 {1.0 2.0 41.0}}
set ys {-83.78 -77.3 -66.5}
foreach side {-1 1} {
    foreach {k wire} $wires {
        lassign $wire inner outer high
        set low [expr {[lindex $ys $k] - 1.5}]
        rect metal4 [expr {$side * $inner}] $low [expr {$side * $outer}] $high
    }
    foreach {r k} $cells {
        set y [height $r]
        set reach [lindex [dict get $wires $k] 0]
        rect metal4 [expr {$side * 7.1}] [expr {$y - 2.0}] [expr {$side * $reach}] [expr {$y + 2.0}]
    }
}

rect metal4 -0.4 [expr {[height 0] - 1.0}] 0.4 [expr {[height 8] + 1.0}]
foreach y [list [height 0] [height 8]] {
    rect via3 -0.3 [expr {$y - 0.9}] 0.3 [expr {$y + 0.9}]
}

# SWITCHES
# Each switch is turned so that its fingers run across the axis: the drain strips are
# taken up on the left, the source strips on the right, and the gates at both ends.
proc turned {name k y} {
    place $name sky130_fd_pr__nfet_01v8 0 $y w 5 l 0.15 nf [expr {6 << $k}] viagl 100 viagr 100
    select cell $name
    clockwise 90
    select clear
    select cell $name
    set b [box values]
    move e [expr {-([lindex $b 0] + [lindex $b 2]) / 2}]i
    move n [expr {round($y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]i
    select clear
}

set resistor 9.28
set yres -73.0
set bottom [expr {$yres - 10.3}]
proc segment {side j} { return [expr {$side * ($::resistor - (2.5 - $j) * 0.83)}] }
set gates {4.2 4.8 5.4}
for {set k 0} {$k < 3} {incr k} {
    set y [lindex $ys $k]
    set n [expr {6 << $k}]
    set half [expr {0.24 * $n}]
    turned xm$k $k $y
    foreach side {-1 1} {
        for {set i [expr {$side < 0 ? 1 : 0}]} {$i <= $n} {incr i 2} {
            via 1 [expr {$side * 1.3}] [expr {$y - $half + 0.48 * $i}]
        }
        foreach layer {metal2 metal3} {
            rect $layer [expr {$side * 0.3}] [expr {$y - $half - 0.2}] [expr {$side * 2.3}] [expr {$y + $half + 0.2}]
        }
        rect via2 [expr {$side * 0.4}] [expr {$y - $half}] [expr {$side * 2.2}] [expr {$y + $half}]

        # gate bar and its line
        set gate [expr {$side * [lindex $gates $k]}]
        rect metal1 [expr {$side * 2.66}] [expr {$y - $half + 0.09}] [expr {$side * 2.89}] [expr {$y + $half - 0.09}]
        rect metal1 [expr {$side * 2.7}] [expr {$y - 0.15}] $gate [expr {$y + 0.15}]
        via 1 $gate $y

        # bias resistor end and cell wire
        set end [segment $side [expr {2 * (2 - $k)}]]
        set reach [lindex {0.6 1.5 2.0} $k]
        set low [expr {$y - $reach}]
        set high [expr {$y + $reach}]
        lassign [dict get $wires $k] inner outer
        via 1 $end $bottom
        if {$k == 0} {
            via 2 $end $bottom
        } else {
            rect metal2 [expr {$end - 0.15}] $bottom [expr {$end + 0.15}] $y
            via 2 $end $y
        }
        rect metal3 [expr {$side * 0.3}] $low [expr {$end + $side * 0.2}] $high
        rect via3 [expr {$side * ($inner + 0.1)}] [expr {$low + 0.1}] [expr {$side * ($outer - 0.1)}] [expr {$high - 0.1}]
    }
}

# BIAS RESISTORS
# Each 36 kohm resistor is two 17.6 um segments in series, joined at the top. The six
# drain resistors are one block left of the switches and the six source resistors are
# its mirror image on the right. The inner segment of each pair meets the cell wire and
# the outer one bandn.
place xrd sky130_fd_pr__res_high_po_0p35 -$resistor $yres w 0.35 l 17.6 nx 6 viagl 100 viagr 100
place xrs sky130_fd_pr__res_high_po_0p35 $resistor $yres w 0.35 l 17.6 nx 6 viagl 100 viagr 100
foreach side {-1 1} {
    foreach j {0 2 4} {
        set a [segment $side $j]
        set b [segment $side [expr {$j + 1}]]
        rect metal1 [expr {min($a, $b) - 0.125}] [expr {$yres + 10.15}] [expr {max($a, $b) + 0.125}] [expr {$yres + 10.45}]
    }
}

# BAND DRIVERS
# Nine inverters in one row, pmos above nmos, three for each bit: band to bandx, bandx to
# gate, and gate to bandn. The drain and source of each device leave on m1 and m2, the
# gates meet between the rows on m1.
set yp -97.7
set yn -99.78
set column 2.8
set yvlo [expr {$yn - 2.3}]
proc inverter {bit stage} { return [expr {(3 * $bit + $stage - 4) * $::column}] }
for {set k 0} {$k < 3} {incr k} {
    foreach {stage p n} {0 xpi xni 1 xpg xng 2 xpb xnb} {
        set x [inverter $k $stage]
        set w [expr {$stage == 2 ? 2 : 0.84}]
        place $p$k sky130_fd_pr__pfet_01v8 $x [expr {$yp + $w / 2 + 0.915}] w $w l 0.5 nf 1 \
            viagl 100 viagr 100
        place $n$k sky130_fd_pr__nfet_01v8 $x $yn w 0.42 l 0.5 nf 1 viagl 100 viagr 100
        set ypc [expr {$yp + $w / 2 + 0.915}]
        set ring [expr {$ypc + $w / 2 + 0.805}]

        # gate
        rect metal1 [expr {$x - 0.115}] [expr {$yn + 0.37}] [expr {$x + 0.115}] [expr {$yp + 0.71}]

        # drain
        via 1 [expr {$x + 0.395}] $ypc
        via 1 [expr {$x + 0.395}] $yn
        set top [expr {$stage == 0 ? $ypc : $yp + 4.9}]
        rect metal2 [expr {$x + 0.265}] $yn [expr {$x + 0.525}] $top

        # sources and rings: the bias inverter's sources go to vref above and vlo below
        if {$stage == 2} {
            via 1 [expr {$x - 0.395}] $yn
            rect metal2 [expr {$x - 0.525}] [expr {$yvlo - 0.15}] [expr {$x - 0.265}] $yn
            via 1 [expr {$x - 0.395}] $ypc
            rect metal2 [expr {$x - 0.525}] $ypc [expr {$x - 0.265}] [expr {$yp + 5.8}]
            via 2 [expr {$x - 0.395}] [expr {$yp + 5.8}]
        } else {
            rect metal1 [expr {$x - 0.9}] [expr {$yn - 0.1}] [expr {$x - 0.3}] [expr {$yn + 0.1}]
            rect metal1 [expr {$x - 0.9}] [expr {$ypc - 0.15}] [expr {$x - 0.3}] [expr {$ypc + 0.15}]
        }
        foreach edge {-1 1} {
            set xe [expr {$x + $edge * 0.965}]
            rect metal1 [expr {$xe - 0.115}] $ring [expr {$xe + 0.115}] [expr {$yp + 4.3}]
            rect metal1 [expr {$xe - 0.115}] [expr {$yn - 1.4}] [expr {$xe + 0.115}] [expr {$yn - 0.9}]
        }

        # next stage input
        if {$stage < 2} {
            set next [expr {[inverter $k [expr {$stage + 1}]] - 0.1}]
            rect metal2 [expr {$x + 0.265}] [expr {$yp - 0.63}] $next [expr {$yp - 0.37}]
            via 1 $next [expr {$yp - 0.5}]
        }
    }
}
set edge [expr {[inverter 2 2] + 1.3}]
rect metal2 [expr {[inverter 0 2] - 0.525}] [expr {$yvlo - 0.15}] [expr {[inverter 2 2] - 0.265}] [expr {$yvlo + 0.15}]
rect nwell -$edge [expr {$yp - 0.18}] $edge [expr {$yp + 4.01}]
rect metal1 -$edge [expr {$yp + 4.0}] $edge [expr {$yp + 4.3}]
rect metal1 -$edge [expr {$yn - 1.4}] $edge [expr {$yn - 1.1}]
rect metal3 -$edge [expr {$yp + 5.6}] $edge [expr {$yp + 6.0}]

# CHANNEL
# The gate and bandn lines run on m3 between the drivers and the switches. The lines take the
# switch gates and the resistor ends from above on m2 and the driver outputs from below
# on m4.
for {set k 0} {$k < 3} {incr k} {
    set line(gate$k) [expr {$yp + 9.2 + 0.8 * $k}]
    set line(bandn$k) [expr {$yp + 8.4 - 0.8 * $k}]
}
for {set k 0} {$k < 3} {incr k} {
    foreach {net stage reach} [list gate 1 [lindex $gates $k] bandn 2 [segment 1 [expr {5 - 2 * $k}]]] {
        set y $line($net$k)
        set riser [expr {[inverter $k $stage] + 0.395}]
        rect metal3 [expr {min(-$reach, $riser) - 0.2}] [expr {$y - 0.2}] [expr {max($reach, $riser) + 0.2}] [expr {$y + 0.2}]
        via 2 $riser [expr {$yp + 4.9}]
        via 3 $riser [expr {$yp + 4.9}]
        rect metal3 [expr {$riser - 0.25}] [expr {$yp + 4.65}] [expr {$riser + 0.25}] [expr {$yp + 5.15}]
        rect metal4 [expr {$riser - 0.2}] [expr {$yp + 4.9}] [expr {$riser + 0.2}] $y
        via 3 $riser $y
        foreach side {-1 1} {
            set x [expr {$side * $reach}]
            set from [expr {$net == "gate" ? [lindex $ys $k] : $bottom}]
            if {$net == "bandn"} { via 1 $x $from }
            rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $from
            via 2 $x $y
        }
    }
}

# VSS
# The switch rings join each other and the resistor rings on m1, the driver rail joins the
# resistor rings on both sides, and the dummy ring comes down to the top switch ring.
rect metal1 -6.4 -73.8 6.4 -72.8
rect metal1 -3.2 -81.8 3.2 -80.7
foreach side {-1 1} {
    set x [expr {$side * 13.6}]
    rect metal1 [expr {$x - 0.15}] [expr {$yn - 1.4}] [expr {$x + 0.15}] -74.7
    rect metal1 $x -75.0 [expr {$side * 12.1}] -74.4
    set x [expr {$side * 3.0}]
    via 1 $x -60.17
    via 2 $x -60.17
    rect metal3 [expr {$x - 0.2}] -60.35 [expr {$x + 0.2}] -57.9
}

# PINS
pin ta metal5 -16.4 [expr {$yfa + $fixhalf - 1.0}]
pin tb metal5 16.4 [expr {$yfa + $fixhalf - 1.0}]
for {set k 0} {$k < 3} {incr k} {
    pin band$k metal1 [inverter $k 0] [expr {$yp - 0.5}]
}
pin vref metal3 0 [expr {$yp + 5.8}]
pin vlo metal2 [expr {[inverter 1 2] - 0.395}] $yvlo
pin vdd metal1 0 [expr {$yp + 4.15}]
pin vss metal1 0 [expr {$yn - 1.25}]

select top cell
gds write build/layout/resco_bandbank.gds
quit -noprompt
