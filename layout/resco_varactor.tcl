drc off
snap internal
load resco_varactor

source layout/common.tcl

# PLACEMENT
# The halves are mirror images about x = 0, the tank axis: ta, ga and xva on the left,
# tb, gb and xvb on the right. Each varactor is an array of 200 units (8 columns, 25 rows)
# in one guard ring, and each side's four coupling MIMs are one column with joined plates.
# The gate stacks keep 1.34 um from the MIMs (capm.11). Guard rings carry m1 on two sides
# only, because with all four the generator's corner contacts break the mcon spacing (ct.2).

set xarray 14.61
set xres 1.43
set yres -2.09
set xmim 44.5
set xstack 26.9
set pitch 2.95
set row 4.18

foreach {side array res mim} {-1 xva xrba xcca 1 xvb xrbb xccb} {
    place $array sky130_fd_pr__cap_var_hvt [expr {$side * $xarray}] 0 w 2 l 0.35 nf 8 m 25 \
        gshield 0 viagl 100 viagr 100
    place $res sky130_fd_pr__res_high_po_0p69 [expr {$side * $xres}] $yres w 0.69 l 7.4 \
        viagl 100 viagr 100
    place $mim sky130_fd_pr__cap_mim_m3_1 [expr {$side * $xmim}] 0 w 30 l 30 nx 1 ny 4
}
foreach name {xvb xrbb xcca} { mirror $name }

proc column {side j} { return [expr {$side * ($::xarray + ($j - 3.5) * $::pitch)}] }
proc center {r} { return [expr {($r - 12) * $::row}] }

# VTUNE
# One strap a row joins the wells of both arrays across the axis. The units are drawn
# without the generator's m1 shield over the gate, which adds about 13 fF of gate-to-well
# capacitance a side, so each unit takes a via on each of its two taps.
rect metal3 -0.4 [center 0] 0.4 [center 24]
for {set r 0} {$r < 25} {incr r} {
    set y [center $r]
    rect metal2 [column -1 7] [expr {$y - 0.3}] [column 1 7] [expr {$y + 0.3}]
    via 2 0 $y
    foreach side {-1 1} {
        for {set j 0} {$j < 8} {incr j} {
            via 1 [expr {[column $side $j] - 0.515}] $y
            via 1 [expr {[column $side $j] + 0.515}] $y
        }
    }
}
pin vtune metal3 0 [center 12]

# GATES
# A strap runs between each pair of rows and beyond the end rows, and takes both gate
# contacts of every unit beside it. The strap half a row above the centre goes on to the
# top of the gate resistor.
foreach side {-1 1} {
    for {set k 0} {$k <= 25} {incr k} {
        set y [expr {($k - 12.5) * $row}]
        set inner [expr {$k == 13 ? $side * $xres : [column $side 0] - $side * 0.3}]
        rect metal2 [expr {$side * $xstack}] [expr {$y - 0.3}] $inner [expr {$y + 0.3}]
        for {set j 0} {$j < 8} {incr j} {
            set x [column $side $j]
            set low [expr {$k == 0 ? $y : [center [expr {$k - 1}]] + 1.16}]
            set high [expr {$k == 25 ? $y : [center $k] - 1.16}]
            rect metal1 [expr {$x - 0.155}] [expr {min($low, $y - 0.13)}] [expr {$x + 0.155}] [expr {max($high, $y + 0.13)}]
            via 1 $x $y
        }
        set x [expr {$side * $xstack}]
        via 2 $x $y
        via 3 $x $y
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect metal4 [expr {$side * 29.1}] -52.5 [expr {$side * 26.5}] 52.5
    via 1 [expr {$side * $xres}] [expr {0.5 * $row}]
}

# VBV
set yv [expr {-1.5 * $row}]
foreach side {-1 1} { via 1 [expr {$side * $xres}] $yv }
rect metal2 [expr {-$xres}] [expr {$yv - 0.15}] $xres [expr {$yv + 0.15}]
pin vbv metal2 0 $yv

# VSS
foreach side {-1 1} {
    rect metal1 [expr {$side * 3.2}] -1.0 [expr {$side * 2.3}] 1.0
}
rect metal1 -0.9 -1.0 0.9 1.0
pin vss metal1 [expr {-$xarray - 11.45}] 0

# TANK PINS
pin ta metal4 [expr {-$xmim - 15.67}] 0
pin tb metal4 [expr {$xmim + 15.67}] 0

select top cell
gds write build/layout/resco_varactor.gds
quit -noprompt
