drc off
snap internal
load resco_ota

source layout/common.tcl

# FLOOR PLAN
# Two tiers of rows share the vdd rail. The lower tier holds the error amplifier, the bias
# comparator and the vgb pull-up and pull-down, the upper one the replica, the fire pair,
# the firing threshold and the handover comparator, with the latch set apart at its right
# end. The MIM stands on the left with vgb on its top plate, and the poly resistors lie
# under it. Each row's gate contacts face the channel between the rows of its tier, so
# sources and drains leave on m1 towards the rail, to the rail itself or to m2 tracks.
# Fingers under 0.26 um long are contacted on both sides and are joined on m2 straps over
# their diffusion instead.

set rail(0) 0.3
set rail(1) 18.5
set rail(2) 43.2
set under 1.2
set source 1.8
foreach k {0 1 2 3 4} { set c1($k) [expr {8.4 + 0.6 * $k}] }
set trunk 11.4
set vz 19.4
set vrep 20.0
set vth 20.6
foreach k {0 1 2 3 4 5 6} { set c2($k) [expr {30.3 + 0.6 * $k}] }
set c3(0) 41.8
set c3(1) 42.4

# DEVICES
# x and y are the centre of the guard ring, and gate is top, bottom or both. The offsets
# are those of the kit's MOS generator.

proc mos {name device x y w l nf gate} {
    global dev
    set p [string match *pfet* $device]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    if {$alternate} { set gate both }
    set pitch [expr {$alternate ? 0.48 : $l + 0.29}]
    set hw [expr {$w / 2.0}]
    switch $gate {
        both   { set shift 0.0; set extra {} }
        top    { set shift [expr {$p ? -0.18 : -0.155}]; set extra {botc 0} }
        bottom { set shift [expr {$p ? 0.18 : 0.155}]; set extra {topc 0} }
    }
    place $name $device $x $y w $w l $l nf $nf {*}$extra viagl 100 viagr 100
    array set dev [list $name,x $x $name,nf $nf $name,pitch $pitch $name,hw $hw \
        $name,gate $gate $name,diff [expr {$y + $shift}] \
        $name,pad [expr {$hw + ($p ? 0.32 : 0.275)}] \
        $name,ring [expr {$nf * $pitch / 2.0 + 0.57}] \
        $name,reach [expr {[half $device $w $l $nf $gate] - 0.11}] $name,y $y]
}

proc half {device w l nf gate} {
    set p [string match *pfet* $device]
    if {$nf > 1 && $l < 0.26} { set gate both }
    if {$gate eq "both"} { return [expr {$w / 2.0 + ($p ? 0.915 : 0.87)}] }
    return [expr {$w / 2.0 + ($p ? 0.74 : 0.715)}]
}

# each row is a list of name device w l nf x, its guard rings set against edge
proc row {devices edge side gate} {
    foreach {name device w l nf x} $devices {
        set h [half $device $w $l $nf $gate]
        mos $name $device $x [expr {$side eq "above" ? $edge + $h : $edge - $h}] $w $l $nf $gate
    }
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

# a source or drain strip carried on m1 out of its diffusion to y, with a via there
proc drop {name k y {cut 1}} {
    global dev
    set x [strip $name $k]
    set edge [expr {$dev($name,diff) + ($y > $dev($name,diff) ? 1 : -1) * $dev($name,hw)}]
    vline metal1 $x $edge $y
    if {$cut} { via 1 $x $y }
}

# a gate contact carried on m1 to a track at y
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

# m1 bar across the gate contacts on one side of a device with alternating contacts
proc bar {name side} {
    global dev
    set first [expr {$side eq "bottom" ? 0 : 1}]
    set last [expr {$dev($name,nf) - 1 - ($dev($name,nf) - 1 - $first) % 2}]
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

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

# LOWER TIER
# The input pair and its mirror are split in halves, ABBA, with the drains of the B halves
# facing each other on the centre line.

row [list \
    xm8 $nfet 1 0.15 1 1.375 \
    xm1a $nlvt 0.5 1 1 4.35 \
    xm2a $nlvt 0.5 1 1 7.25 \
    xm2b $nlvt 0.5 1 1 10.15 \
    xm1b $nlvt 0.5 1 1 13.05 \
    xm5 $nfet 2 0.5 1 15.8 \
    xmg5 $nfet 2 0.5 1 18.7 \
    xmg1 $nfet 1 1 1 21.45 \
    xmg2 $nfet 1 1 1 24.45 \
    xmr5 $nfet 0.42 0.15 1 27.025 \
    xmpd $nfet 3 0.15 2 29.835 \
    xmps $nfet 4 0.15 1 32.245 \
    xmpe $nfet 4 0.15 1 34.395] 2.4 above top

row [list \
    xm3a $pfet 1 1 1 4.35 \
    xm4a $pfet 1 1 1 7.25 \
    xm4b $pfet 1 1 1 10.15 \
    xm3b $pfet 1 1 1 13.05 \
    xmg3 $pfet 4 0.5 2 21.35 \
    xmg4 $pfet 4 0.5 2 24.55 \
    xmfl $pfet 2 0.5 1 27.35 \
    xmpu $pfet 4 0.15 2 29.835 \
    xmpt $pfet 3 0.15 4 32.885 \
    xmpw $pfet 4 0.15 4 36.415] 17.8 below bottom

# UPPER TIER

row [list \
    xmq2 $pfet 7 0.5 1 1.55 \
    xmq3 $pfet 2 0.15 1 3.775 \
    xmq1 $pfet 5 0.5 1 6.0 \
    xmvi $pfet 2 0.5 1 8.4 \
    xmvr $pfet 5 0.5 1 10.8 \
    xmcc $pfet 2 0.15 1 18.335 \
    xmcd $pfet 2 0.15 1 20.385 \
    xmlp $pfet 1 0.15 1 29.375 \
    xmk1 $pfet 2 0.15 1 31.425 \
    xmk3 $pfet 0.42 1 1 33.9] 21.2 above top

row [list \
    xmc1 $nfet 5 0.15 10 3.555 \
    xmfa $nfet 2 0.5 1 8.06 \
    xmfb $nfet 2 0.5 1 10.56 \
    xmft $nfet 1 0.5 1 13.06 \
    xmf3 $nfet 1 0.15 1 15.385 \
    xmca $nlvt 1 0.5 1 18.11 \
    xmcb $nlvt 1 0.5 1 20.61 \
    xmct $nfet 4 0.5 1 23.11 \
    xmcr $nfet 0.42 0.15 1 25.435 \
    xmln $nfet 4 0.15 1 29.375 \
    xmk2 $nfet 1 0.15 1 31.525 \
    xmk4 $nfet 0.42 1 1 34.1] 41.24 below bottom

# COMPENSATION AND RESISTORS
# The MIM is mirrored so that its bottom-plate contact faces away from the devices. Its
# generator clips a side to 30 um unless wmax and lmax are raised. The resistors are series pairs of segments, joined at their far end, so both terminals of
# each lie at one end.

place xcc sky130_fd_pr__cap_mim_m3_1 -23.23 21.2 w 42 l 42 wmax 42 lmax 42
mirror xcc

proc resistor {name x y l} {
    global res
    place $name sky130_fd_pr__res_high_po_0p35 $x $y w 0.35 l $l nx 2 viagl 100 viagr 100
    set res($name,x) $x
    set res($name,y) $y
    set res($name,l) $l
    set top [expr {$y + $l / 2.0 + 1.0}]
    rect metal1 [expr {$x - 0.54}] [expr {$top - 0.15}] [expr {$x + 0.54}] [expr {$top + 0.15}]
}
proc segment {name side} { return [expr {$::res($name,x) + $side * 0.415}] }

resistor xrvt -4.0 27.4 12.8
resistor xrvz -7.0 23.75 6.7
resistor xrc -7.0 38.3 4.03

# RAILS

rect metal1 -0.4 0.0 35.6 0.6
rect metal1 0.3 18.2 38.7 18.8
rect metal1 -9.0 42.9 35.6 43.5
foreach name {xm8 xm1a xm2a xm2b xm1b xm5 xmg5 xmg1 xmg2 xmr5 xmpd xmps xmpe} { tie $name $rail(0) }
foreach name {xm3a xm4a xm4b xm3b xmg3 xmg4 xmfl xmpu xmpt xmpw xmq2 xmq3 xmq1 xmvi xmvr xmcc xmcd xmlp xmk1 xmk3} {
    tie $name $rail(1)
}
foreach name {xmc1 xmfa xmfb xmft xmf3 xmca xmcb xmct xmcr xmln xmk2 xmk4} { tie $name $rail(2) }
foreach {name k} {xm5 1 xmg5 0 xmr5 1 xmpe 1} { drop $name $k $rail(0) 0 }
foreach {name k} {xm3a 1 xm4a 0 xm4b 1 xm3b 0 xmg3 0 xmg3 2 xmg4 0 xmg4 2 xmq2 0 xmq1 1 xmvi 1 xmvr 0 \
        xmcc 0 xmcd 0 xmlp 0 xmk1 0 xmk3 0} {
    drop $name $k $rail(1) 0
}
foreach {name k} {xmf3 1 xmct 1 xmcr 1 xmln 1 xmk2 1 xmk4 1} { drop $name $k $rail(2) 0 }

# The bottom plate is tied to both vss rails, which it also joins.
rect metal3 -1.45 0.0 0.25 0.6
stack 0.0 0.3 1 3
rect metal3 -2.6 42.3 -1.3 43.5
stack -1.95 $rail(2) 1 3

# ERROR AMPLIFIER
# ns runs under the pair on m2, vgb rises between the B halves on m3 and nx on the
# outer drains.

foreach {name k} {xm1a 1 xm2a 0 xm2b 1 xm1b 0 xm5 0} { drop $name $k $source }
hline metal2 $source [strip xm1a 1] [strip xm5 0]

set centre 8.7
strap [middle xm2a] xm2a 1 xm2b 0
strap [middle xm4a] xm4a 1 xm4b 0
via 2 $centre [middle xm2a]
via 2 $centre [middle xm4a]
vline metal3 $centre [middle xm2a] [middle xm4a]
via 3 $centre $trunk

foreach {n p k} {xm1a xm3a 0 xm1b xm3b 1} {
    set x [strip $n $k]
    stack $x [middle $n] 1 3
    stack $x [middle $p] 1 3
    vline metal3 $x [middle $n] [middle $p]
    via 2 $x $c1(3)
}
hline metal2 $c1(3) [strip xm1a 0] [strip xm1b 1]
foreach name {xm3a xm4a xm4b xm3b} { stub $name $c1(3) }

foreach name {xm1a xm1b} { stub $name $c1(1) }
drop xm8 1 $under
set riser 2.65
hline metal2 $under [strip xm8 1] $riser
via 2 $riser $under
vline metal3 $riser $under $c1(1)
via 2 $riser $c1(1)
hline metal2 $c1(1) $riser 15.4

foreach name {xm2a xm2b} { stub $name $c1(0) }
hline metal2 $c1(0) $dev(xm2a,x) 14.7

foreach name {xm5 xmg5} { stub $name $c1(0) }
hline metal2 $c1(0) $dev(xm5,x) $dev(xmg5,x)

# SLEEP HOLD
# Its drain goes straight up to m4 and over to the top plate.

stack [strip xm8 0] [middle xm8] 1 4
hline metal4 [middle xm8] [strip xm8 0] -2.2
hline metal4 $trunk -2.2 28.4
stub xm8 $c1(2)
hline metal2 $c1(2) $dev(xm8,x) 37.135

# BIAS COMPARATOR

foreach {name k} {xmg5 1 xmg1 0 xmg2 0} { drop $name $k $source }
hline metal2 $source [strip xmg5 1] [strip xmg2 0]

set x [strip xmg1 1]
stack $x [middle xmg1] 1 3
vline metal3 $x [middle xmg1] $c1(3)
via 2 $x $c1(3)
foreach name {xmg3 xmg4} {
    set y [gatey $name]
    rect metal1 [expr {[finger $name 0] - 0.23}] [expr {$y - 0.115}] [expr {[finger $name 1] + 0.23}] [expr {$y + 0.115}]
}
vline metal1 [strip xmg3 1] [gatey xmg3] [expr {[middle xmg3] - $dev(xmg3,hw)}]
stub xmg3 $c1(3) [finger xmg3 0]
stub xmg4 $c1(3) [finger xmg4 1]
hline metal2 $c1(3) [finger xmg3 0] [finger xmg4 1]

stub xmg1 $trunk
stack $dev(xmg1,x) $trunk 2 4

set riser 22.95
stub xmg2 $c1(1)
hline metal2 $c1(1) $riser $dev(xmg2,x)
via 2 $riser $c1(1)
vline metal3 $riser $c1(1) $vrep
via 2 $riser $vrep

# fz, from the comparator output to the gates of the pull-up and pull-down
set y [middle xmr5]
strap $y xmg2 1 xmr5 0
via 2 26.0 $y
vline metal3 26.0 $y $c1(0)
via 2 26.0 $c1(0)
set x [strip xmg4 1]
stack $x 14.0 1 3
vline metal3 $x $c1(0) 14.0
via 2 $x $c1(0)
stub xmr5 $c1(2)
stub xmfl $c1(0) 27.5
set left [finger xmpd 0]
set right [finger xmpd 1]
stack $left [gatey xmpd bottom] 1 3
vline metal3 $left [gatey xmpd bottom] $c1(0)
stub xmpd $c1(0) $right top
stub xmpu $c1(0) $left bottom
stack $right [gatey xmpu top] 1 3
vline metal3 $right $c1(0) [gatey xmpu top]
foreach x [list $left $right] { via 2 $x $c1(0) }
hline metal3 $c1(0) $left $right
rect metal1 [expr {$left - 0.18}] [expr {$c1(0) - 0.13}] [expr {$right + 0.18}] [expr {$c1(0) + 0.13}]
hline metal2 $c1(0) [strip xmg4 1] $right

# PULL-UP AND PULL-DOWN
# vgb from the three switch drains meets the trunk on one m3 riser.

set riser 28.4
strap 5.7 xmpd 1
hline metal2 5.7 $riser [strip xmpd 1]
strap 16.6 xmfl 1 xmpu 1
foreach y {5.7 16.6} { via 2 $riser $y }
vline metal3 $riser 5.7 16.6
via 3 $riser $trunk

strap 3.9 xmpd {0 2} xmps 0
strap 5.5 xmps 1 xmpe 0
strap 14.4 xmpu {0 2} xmpt {1 3}
strap 15.6 xmfl 0 xmpt {0 2 4} xmpw {1 3}

# vdd of xmpw reaches the rail on m3, because its fingers are contacted on both sides
set riser 38.3
strap 13.4 xmpw {0 2 4}
hline metal2 13.4 [strip xmpw 4] $riser
via 2 $riser 13.4
vline metal3 $riser 13.4 $rail(1)
stack $riser $rail(1) 1 3

stub xmps $c1(3)
stub xmpe $c1(0)
foreach side {bottom top} { bar xmpt $side; bar xmpw $side }
stub xmpt $c1(4) [finger xmpt 1] bottom
set x [finger xmpt 3]
stack $x [gatey xmpt top] 1 3
vline metal3 $x $c1(4) [gatey xmpt top]
via 2 $x $c1(4)
stub xmpw $c1(2) [finger xmpw 0] bottom
set x [finger xmpw 3]
stack $x [gatey xmpw top] 1 3
vline metal3 $x $c1(2) [gatey xmpw top]
via 2 $x $c1(2)

# UPWARD RISERS
# The enables, the references and the latch outputs climb from the lower gate channel
# to the upper one: the analog ones in the gap left of the comparators, the digital ones
# beyond the right edge.

foreach {x from to} [list 14.7 $c1(0) $c2(3) 15.4 $c1(1) $c2(5) 16.1 $c1(0) $c2(4) 16.8 $c1(2) $c2(6) \
        39.0 $c1(3) $c2(2) 39.7 $c1(4) $c2(1) 40.4 $c1(0) $c2(0)] {
    via 2 $x $from
    vline metal3 $x $from $to
    via 2 $x $to
}
hline metal2 $c1(3) $dev(xmps,x) 39.0
hline metal2 $c1(4) [finger xmpt 1] 39.7
hline metal2 $c1(0) $dev(xmpe,x) 40.4

# REPLICA

strap 22.3 xmq2 1 xmq3 0
strap 23.2 xmq3 1 xmq1 0
drop xmq3 1 $vrep
hline metal2 $vrep [strip xmq3 1] 22.95

# xmc1 is diode-connected through one m3 riser that takes both gate bars and the drains
set riser 4.8
foreach side {bottom top} { bar xmc1 $side; stack $riser [gatey xmc1 $side] 1 3 }
strap 39.3 xmc1 {1 3 5 7 9} xmfa 0
via 2 $riser 23.2
via 2 $riser 39.3
vline metal3 $riser 23.2 [gatey xmc1 top]

strap 36.0 xmc1 {0 2 4 6 8 10}
set x [segment xrc 1]
via 1 $x 36.0
hline metal2 36.0 $x [strip xmc1 0]
hline metal1 35.0 [expr {$res(xrc,x) - 1.155}] [segment xrc -1]

foreach name {xmq2 xmq1 xmvi} { stub $name $c2(0) }
hline metal2 $c2(0) $dev(xmq2,x) $dev(xmvi,x)
stub xmq3 $c2(1)

# FIRE PAIR

foreach {name k} {xmfa 1 xmfb 0 xmft 0} { drop $name $k $c3(0) }
hline metal2 $c3(0) [strip xmfa 1] [strip xmft 0]
strap [middle xmft] xmft 1 xmf3 0
set x [strip xmfb 1]
stack $x [middle xmfb] 1 3
vline metal3 $x $rail(1) [middle xmfb]
stack $x $rail(1) 1 3
stub xmfa $c2(3)
stub xmfb $c2(4)
stub xmft $c2(4)
stub xmf3 $c2(2)

# FIRING THRESHOLD

set riser 9.6
drop xmvi 0 $vth
set x [segment xrvt -1]
via 1 $x $vth
hline metal2 $vth $x $riser
via 2 $riser $vth
vline metal3 $riser $vth $c2(4)
via 2 $riser $c2(4)
hline metal2 $c2(4) $riser $dev(xmfb,x)

drop xmvr 1 $vz
foreach name {xrvz xrvt} { via 1 [segment $name 1] $vz }
hline metal2 $vz [segment xrvz 1] [strip xmvr 1]
hline metal1 19.0 [expr {$res(xrvz,x) - 1.155}] [segment xrvz -1]

stub xmvr $c2(0)
hline metal2 $c2(0) $dev(xmvr,x) 11.6

foreach name {xrvt xrvz xrc} {
    foreach side {-1 1} {
        set x [expr {$res($name,x) + $side * 1.155}]
        vline metal1 $x [expr {$res($name,y) + $res($name,l) / 2.0 + 2.62}] $rail(2)
    }
}

# HANDOVER COMPARATOR

set x [strip xmca 0]
stack $x [middle xmca] 1 3
vline metal3 $x $c2(0) [middle xmca]
via 2 $x $c2(0)
set x [strip xmcc 1]
stack $x [middle xmcc] 1 3
vline metal3 $x [middle xmcc] $c2(0)
via 2 $x $c2(0)
foreach name {xmcc xmcd} { stub $name $c2(0) }
hline metal2 $c2(0) [strip xmca 0] $dev(xmcd,x)

stub xmca $c2(3)
hline metal2 $c2(3) $dev(xmfa,x) $dev(xmca,x)
stub xmcb $c2(5)
hline metal2 $c2(5) 15.4 $dev(xmcb,x)
stub xmct $c2(4)
hline metal2 $c2(4) $dev(xmft,x) $dev(xmct,x)
stub xmcr $c2(6)
hline metal2 $c2(6) 16.8 $dev(xmcr,x)

foreach {name k} {xmca 1 xmcb 1 xmct 0} { drop $name $k $c3(0) }
hline metal2 $c3(0) [strip xmca 1] [strip xmct 0]

# over
foreach {name k} {xmcb 0 xmcr 0} { drop $name $k $c3(1) }
set x [strip xmcd 1]
stack $x [middle xmcd] 1 3
vline metal3 $x [middle xmcd] $c3(1)
via 2 $x $c3(1)
set riser 27.3
hline metal2 $c3(1) [strip xmcb 0] $riser
via 2 $riser $c3(1)
vline metal3 $riser $c2(3) $c3(1)
via 2 $riser $c2(3)
hline metal2 $c2(3) $riser $dev(xmln,x)
stub xmln $c2(3)

# HANDOVER LATCH
# Each latch node meets its gates on one track of the upper gate channel.

foreach {track nmos k pmos j} {2 xmln 0 xmlp 1 2 xmk4 0 xmk3 1 1 xmk2 0 xmk1 1} {
    set xn [strip $nmos $k]
    set xp [strip $pmos $j]
    set y $c2($track)
    stack $xn [middle $nmos] 1 3
    stack $xp [middle $pmos] 1 3
    vline metal3 $xn $y [middle $nmos]
    vline metal3 $xp $y [middle $pmos]
    hline metal3 $y $xn $xp
    via 2 $xn $y
}
foreach name {xmk1 xmk2} { stub $name $c2(2) 31.475 }
foreach name {xmk3 xmk4} { stub $name $c2(1) 34.0 }
hline metal2 $c2(2) $dev(xmf3,x) 39.0
hline metal2 $c2(1) $dev(xmq3,x) 39.7
stub xmlp $c2(0)
hline metal2 $c2(0) $dev(xmlp,x) 40.4

# PINS

pin vdet metal3 14.7 19.4
pin vref metal3 15.4 19.4
pin vgb metal4 2.0 $trunk
pin nbias metal3 16.1 19.4
pin pb metal2 4.0 $c2(0)
pin vbpd metal2 11.4 $c2(0)
pin enb metal3 40.4 19.4
pin enn metal3 16.8 19.4
pin start metal3 39.0 19.4
pin startb metal3 39.7 19.4
pin vdd metal1 20.0 $rail(1)
pin vss metal1 20.0 $rail(0)

select top cell
gds write build/layout/resco_ota.gds
quit -noprompt
