drc off
snap internal
load resco_detector

source layout/common.tcl

# PLACEMENT
# The gate side (MIMs and gate resistors) is symmetric about x = 0, and the pair keeps one
# orientation. Each gate resistor is a serpentine of three 9.735 um segments whose gate
# end lies beside its MIM, so that the long wire is on vbpd. Every m3 that is not a plate
# keeps 1.34 um from the MIMs (capm.11), hence the gap between the vdet stack and xcdet.
# Guard rings carry m1 on two sides only, because with all four the generator's corner
# contacts break the mcon spacing (ct.2). The pair has no bottom gate contact, so that each
# drain can leave downwards on m1. xrbl is two 10.3 um segments in series.

set xa -1.23
set xb 1.23
set yp -4.6
set xr 8.115
set yr -6.1
set xc -1.9
set yd -11.85
set xq 4.55
set yv [expr {$yp - 2.57}]
set yq [expr {$yv - 6.15}]

place xcda sky130_fd_pr__cap_mim_m3_1 -3.1 0 w 3.6 l 3.6
place xcdb sky130_fd_pr__cap_mim_m3_1 3.1 0 w 3.6 l 3.6
mirror xcdb
place xrda sky130_fd_pr__res_high_po_0p35 -$xr $yr w 0.35 l 9.735 nx 3 viagl 100 viagr 100
place xrdb sky130_fd_pr__res_high_po_0p35 $xr $yr w 0.35 l 9.735 nx 3 viagl 100 viagr 100
place xmda sky130_fd_pr__pfet_01v8 $xa $yp w 2.5 l 0.5 nf 1 botc 0 viagl 100 viagr 100
place xmdb sky130_fd_pr__pfet_01v8 $xb $yp w 2.5 l 0.5 nf 1 botc 0 viagl 100 viagr 100
place xcdet sky130_fd_pr__cap_mim_m3_1 $xc $yd w 6 l 6
place xrbl sky130_fd_pr__res_high_po_0p35 $xq $yq w 0.35 l 10.3 nx 2 viagl 100 viagr 100

# SERPENTINES

proc segment {x k} { return [expr {$x + ($k - 2) * 0.83}] }
proc jumper {x k y} {
    rect metal1 [expr {[segment $x $k] - 0.125}] [expr {$y - 0.15}] \
        [expr {[segment $x [expr {$k + 1}]] + 0.125}] [expr {$y + 0.15}]
}
set top [expr {$yr + 5.2}]
set bottom [expr {$yr - 5.6}]
jumper -$xr 1 $top
jumper -$xr 2 $bottom
jumper $xr 2 $top
jumper $xr 1 $bottom
rect metal1 [expr {$xq - 0.54}] [expr {$yq - 6.35}] [expr {$xq + 0.54}] [expr {$yq - 6.05}]

# GATES
foreach {x r k sign} [list $xa -$xr 3 -1 $xb $xr 1 1] {
    set s [segment $r $k]
    via 1 $s 0
    via 2 $s 0
    rect metal3 $s -0.2 [expr {$sign * 5.7}] 0.2
    rect metal1 [expr {$x - 0.15}] [expr {$yp + 1.3}] [expr {$x + 0.15}] -1.5
    via 1 $x -1.5
    via 2 $x -1.5
}

# VBPD
set yb -24.8
foreach s [list [segment -$xr 1] [segment $xr 3]] {
    via 1 $s [expr {$yr - 6.4}]
    rect metal2 [expr {$s - 0.15}] [expr {$yb - 0.15}] [expr {$s + 0.15}] [expr {$yr - 6.4}]
}
rect metal2 [segment -$xr 1] [expr {$yb - 0.15}] [segment $xr 3] [expr {$yb + 0.15}]
pin vbpd metal2 0 $yb

# VDD
foreach x [list $xa $xb] {
    rect metal1 [expr {$x - 0.9}] [expr {$yp - 0.15}] [expr {$x - 0.45}] [expr {$yp + 0.15}]
}
rect metal1 [expr {$xa + 1.0}] [expr {$yp - 0.15}] [expr {$xb - 1.0}] [expr {$yp + 0.15}]
pin vdd metal1 [expr {$xa - 0.965}] $yp

# VDET
foreach x [list $xa $xb] {
    rect metal1 [expr {$x + 0.28}] [expr {$yv - 0.15}] [expr {$x + 0.51}] [expr {$yp - 1.2}]
}
rect metal1 [expr {$xa + 0.28}] [expr {$yv - 0.15}] [expr {$xb + 0.51}] [expr {$yv + 0.15}]
set xs -0.3
via 1 $xs $yv
via 2 $xs $yv
via 3 $xs $yv
rect metal3 [expr {$xs - 0.25}] [expr {$yv - 0.25}] [expr {$xs + 0.25}] [expr {$yv + 0.25}]
rect metal4 [expr {$xs - 0.2}] [expr {$yd + 2.0}] [expr {$xs + 0.2}] [expr {$yv + 0.16}]
set sq [expr {$xq - 0.415}]
via 1 $sq $yv
via 1 [expr {$xb + 0.395}] $yv
rect metal2 [expr {$xb + 0.395}] [expr {$yv - 0.15}] $sq [expr {$yv + 0.15}]
pin vdet metal1 [expr {$xb + 0.395}] $yv

# VSS
rect metal1 [expr {$xq + 0.29}] [expr {$yq + 6.35}] [expr {$xq + 1.1}] [expr {$yq + 6.65}]
rect metal1 [expr {$xq + 1.2}] [expr {$yq - 1.0}] [expr {$xr - 1.57}] [expr {$yq + 1.0}]
rect metal3 1.0 [expr {$yd - 4.35}] 1.4 [expr {$yd - 3.05}]
via 2 1.2 [expr {$yd - 4.15}]
via 1 1.2 [expr {$yd - 4.15}]
rect metal1 1.2 [expr {$yd - 4.3}] [expr {$xq - 1.15}] [expr {$yd - 4.0}]
set yg -24.0
rect metal1 [expr {-$xr - 1.685}] [expr {$yg - 0.3}] [expr {$xr + 1.685}] $yg
foreach x [list [expr {-$xr - 1.57}] [expr {$xr + 1.57}]] {
    rect metal1 [expr {$x - 0.115}] [expr {$yg - 0.1}] [expr {$x + 0.115}] [expr {$yr - 7.35}]
}
pin vss metal1 0 [expr {$yg - 0.15}]

# TANK PINS
pin ta metal4 -3.83 0
pin tb metal4 3.83 0

select top cell
gds write build/layout/resco_detector.gds
quit -noprompt
