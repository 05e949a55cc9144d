drc off
snap internal
load resco_handover

source layout/common.tcl

# SIZES

size xmc1 nfet 5 0.15
size xmq1 pfet 5 0.5
size xmq4 pfet 7 0.5
size xmq5 pfet 4 0.15
size xmq2 pfet 6 0.5
size xmq3 pfet 4 0.15
size xmfa nfet 2 0.5
size xmfb nfet 2 0.5
size xmft nfet 3 0.5
size xmf3 nfet 1 0.15
size xmha nfet 4 0.5
size xmhb nfet 4 0.5
size xmht nfet 6.4 0.5
size xmhs nfet 1 0.15
size xmg1 nfet 1 1
size xmg2 nfet 1 1
size xmg3 pfet 8 0.5 2
size xmg4 pfet 8 0.5 2
size xmg5 nfet 2 0.5
size xmr5 nfet 0.42 0.15
size xmy1p pfet 0.42 0.15
size xmy1n nfet 0.84 0.15
size xmy2 nfet 0.42 0.15
size xmy3 nfet 0.42 0.15
size xmn1p pfet 0.84 0.15
size xmn2p pfet 0.84 0.15
size xmn1n nfet 1 0.15
size xmn2n nfet 1 0.15
size xmpu pfet 12 0.15 3
size xmpt pfet 24 0.15 6
size xmpw pfet 2 0.15
size xmfl pfet 2 0.5
size xmpd nfet 6 0.15 2
size xmps nfet 4 0.15
size xmpe nfet 4 0.15
size xmvr pfet 5 0.5
size xmvi pfet 2 0.5
size xmca nlvt 1 0.5
size xmcb nlvt 1 0.5
size xmcc pfet 2 0.15
size xmcd pfet 2 0.15
size xmct nfet 4 0.5
size xmcr nfet 0.42 0.15
size xmo1p pfet 2 0.15
size xmo1n nfet 2 0.5
size xmo2p pfet 2 0.15
size xmo2n nfet 1 0.15
size xmlp pfet 1 0.15
size xmln nfet 4 0.15
size xmk1 pfet 2 0.15
size xmk2 nfet 1 0.15
size xmk3 pfet 0.42 1
size xmk4 nfet 0.42 1
size xmhq pfet 0.42 0.5
size xmhr nfet 0.42 0.15
size xmh1p pfet 0.84 0.15
size xmh1n nfet 0.42 0.15
size xmh2p pfet 0.84 0.15
size xmh3p pfet 0.84 0.15
size xmh2n nfet 0.42 0.15
size xmh3n nfet 0.42 0.15
size xmh4p pfet 1 0.15
size xmh4n nfet 0.5 0.15
size xmtq pfet 0.42 0.5
size xmtr nfet 0.42 0.15
size xmq1p pfet 0.84 0.15
size xmq1n nfet 0.42 0.15
size xmq2p pfet 0.84 0.15
size xmq2n nfet 0.42 0.15
set resistor(xrc) 4.03
set resistor(xrvt) 25.6
set resistor(xrvz) 13.4
set mim(xchq) 5.5
set mim(xctq) 22

foreach name {xmg1 xmg2 xmca xmcb} { halves $name }
foreach name {xmdg1 xmdg2} { dummy $name xmg1a }
foreach name {xmdc1 xmdc2} { dummy $name xmcaa }

# FLOOR PLAN
# Three tiers share four rails, vss at the bottom. The lowest holds the bias comparator with
# the vgb pull-up and pull-down, the middle one the replica with its current sources, the
# fire pair, the start-tail pair, the firing threshold and the quiet timer, and the
# top one the handover comparator, the full-swing stage, the latch and the preset hold.
# The nets that several tiers share come down a bus of m3 lines at the left edge.
# Every row's gate contacts face the channel of its tier, where the gate nets run on m2
# tracks, and sources and drains leave towards the rail on m1, along the row on m2 straps
# or up to the tracks on m3. Inverters and other pairs on one gate stand in one column.

# distance from a row's edge to the gate contacts on its channel side
proc depth {name gate} {
    lassign $::size($name) kind w l nf
    set p [expr {$kind eq "pfet"}]
    set w [expr {double($w) / $nf}]
    if {[alternate $name]} { return [expr {$w + ($p ? 1.235 : 1.145)}] }
    return [expr {$w + ($p ? 0.88 : 0.835)}]
}
proc deepest {names} {
    set d 0
    foreach name $names { set d [expr {max($d, [depth $name top])}] }
    return $d
}

# a channel's tracks, 0.6 um apart from y
proc tracks {channel y nets} {
    foreach net $nets {
        set ::track($channel,$net) $y
        set y [expr {$y + 0.6}]
    }
    return [expr {$y - 0.6}]
}

# the line 0.21 um inside the rail side of a diffusion, which crosses every device of a row
proc base {name} {
    global dev
    set sign [expr {$dev($name,gate) eq "top" ? -1 : 1}]
    return [expr {$dev($name,diff) + $sign * ($dev($name,hw) - 0.21)}]
}

# a label on an inner net, so that the extracted netlist keeps the schematic's name
proc name {net layer x y} {
    box [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $net c $layer
}

# a track from a bus lane to x
proc feed {channel net x} {
    set y $::track($channel,$net)
    via 2 $::lane($net) $y
    hline metal2 $y $::lane($net) $x
    lappend ::fed($net) $y
}

# two strips in one column, joined on m3 and taken to a track at y
proc column {n k p j y} {
    stack [strip $n $k] [middle $n] 1 3
    stack [strip $p $j] [middle $p] 1 3
    vline metal3 [strip $n $k] [middle $n] [middle $p]
    via 2 [strip $n $k] $y
}

# one n-well over a group of PMOS devices, because the steps between devices of unequal
# width leave gaps narrower than the well spacing
proc well {names} {
    global dev
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach name $names {
        set h [half $name $dev($name,gate)]
        set x1 [expr {min($x1, $dev($name,x) - $dev($name,ring) - 0.45)}]
        set x2 [expr {max($x2, $dev($name,x) + $dev($name,ring) + 0.45)}]
        set y1 [expr {min($y1, $dev($name,y) - $h - 0.18)}]
        set y2 [expr {max($y2, $dev($name,y) + $h + 0.18)}]
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint nwell
    return [list $x1 $x2]
}

# Each resistor is one straight segment, as the schematic writes it, because every bend or
# series join adds a contact head of about 0.7 kohm. The firing threshold's pair is too
# long for a tier and stands at the left edge, beside the bus.

proc resistor {name x y} {
    global res
    place $name sky130_fd_pr__res_high_po_0p35 $x $y w 0.35 l $::resistor($name) viagl 100 viagr 100
    array set res [list $name,x $x $name,y $y $name,l $::resistor($name)]
}
proc head {name side} { return [expr {$::res($name,y) + $side * ($::res($name,l) / 2.0 + 1.0)}] }
proc reach {name} { return [expr {$::resistor($name) / 2.0 + 2.62}] }

set column(xrvt) 0.9
set column(xrvz) [expr {$column(xrvt) + 2.25}]
set ground [expr {$column(xrvz) + 1.5}]
set bus {nbias pb vdet enb enn start startb pre preb}
set k 0
foreach net $bus { set lane($net) [expr {$ground + 1.0 + 0.7 * $k}]; incr k }
set start [expr {$lane(preb) + 1.4}]

# the lower tier starts far enough right for the middle tier's left end to fit under its
# vrep line
proc span {names} {
    set w 0
    foreach name $names { set w [expr {$w + 2 * [ring $name] + 0.47}] }
    return $w
}
set need [expr {[span {xmvr xmvi xmq4 xmq5}] + [ring xmq1] - 0.395}]
set have [expr {([ring xmy1n] + [span {xmy1n xmg5 xmdg1}] + [ring xmg1a]) / 2.0}]
set begin [expr {$start + max(0.0, $need - $have)}]

# LOWER TIER
# The bias comparator's pair is ABBA with a dummy at each end, its diode and copy stand
# over it, and the pull-up and pull-down follow on its right, so fz and vgb stay within
# the width of the comparator and the switches. vrep arrives from the middle tier on one
# m3 line left of the diode.

set rail(0) 0.3
set low(A) [expr {$rail(0) + 0.9}]
set under(A) [expr {$rail(0) + 1.5}]
set edge(An) [expr {$rail(0) + 2.1}]
set lower {xmy1n xmg5 xmdg1 xmg1a xmg2a xmg2b xmg1b xmdg2 xmr5 xmy2 xmy3 xmpd xmps xmpe}
set right(An) [row {xmy1n xmg5 {xmdg1 bottom} xmg1a xmg2a xmg2b xmg1b {xmdg2 bottom} \
    xmr5 xmy2 xmy3 xmpd xmps xmpe} $edge(An) above top $begin]
set c(A) [expr {($dev(xmg2a,x) + $dev(xmg2b,x)) / 2.0}]
set top(A) [tracks A [expr {$edge(An) + [deepest [concat $lower xmn1n xmn2n]] + 0.55}] \
    {start nbias nrdy vgb vrep enb pre enn fz gd pun}]
set upper(A) {xmy1p xmg3 xmg4 xmfl xmpw xmpu xmpt xmn1p xmn2p}
set edge(Ap) [expr {$top(A) + 0.55 + [deepest $upper(A)]}]
set right(Ap) [row [list [list xmy1p "" $dev(xmy1n,x)] \
    [list xmg3 "" [expr {$c(A) - 0.235 - [ring xmg3]}]] [list xmg4 "" [expr {$c(A) + 0.235 + [ring xmg4]}]] \
    xmfl xmpw xmpu xmpt] $edge(Ap) below bottom $begin]
set x [expr {max($right(An), $right(Ap)) + 0.6}]
set right(Ap) [row {xmn1p xmn2p} $edge(Ap) below bottom $x]
row [list [list xmn1n "" $dev(xmn1p,x)] [list xmn2n "" $dev(xmn2p,x)]] $edge(An) above top $x
set rail(1) [expr {$edge(Ap) + 0.3}]

# lower tier: rails
set west 0.0
set east [expr {$right(Ap) + 0.6}]
foreach name [concat $lower xmn1n xmn2n] { tie $name $rail(0) }
foreach name $upper(A) { tie $name $rail(1) }
foreach name {xmdg1 xmdg2} { shorted $name $rail(0) }
foreach {name k} {xmy3 1 xmy1n 0 xmg5 0 xmr5 0 xmpe 1 xmn2n 1} { lead $name $k $rail(0) 0 }
foreach {name k} {xmy1p 0 xmg3 0 xmg3 2 xmg4 0 xmg4 2 xmpw 1 xmn1p 1 xmn2p 0} { lead $name $k $rail(1) 0 }

# lower tier: comparator tail and series nodes
foreach {name k} {xmg5 1 xmg1a 1 xmg2a 0 xmg2b 1 xmg1b 0} { lead $name $k $under(A) }
hline metal2 $under(A) [strip xmg5 1] [strip xmg1b 0]
strap [base xmps] xmps 1 xmpe 0
# Strips of short devices with a via on the other strip leave on m1 to a line under the
# row, because two vias side by side break the m1 spacing.
foreach {a b} {xmy2 xmy3 xmn1n xmn2n} {
    lead $a 1 $low(A)
    lead $b 0 $low(A)
    hline metal2 $low(A) [strip $a 1] [strip $b 0]
}
strap [base xmfl] xmfl 1 xmpw 0

# gd
foreach {name k} {xmg1a 0 xmg1b 1} { rise $name $k $track(A,gd) }
foreach name {xmg3 xmg4} { bar $name; stub $name $track(A,gd) }
rise xmg3 1 $track(A,gd)
hline metal2 $track(A,gd) [strip xmg1a 0] [strip xmg1b 1]

# fz
# xmpd and xmpu have gate contacts on both sides, so the far bar of each comes to the
# track on m3 between two strips.
strap [base xmg2a] xmg2a 1 xmg2b 0
stack $c(A) [base xmg2a] 2 3
vline metal3 $c(A) [base xmg2a] $track(A,fz)
via 2 $c(A) $track(A,fz)
foreach {name k} {xmy2 0 xmr5 1 xmg4 1} { rise $name $k $track(A,fz) }
stub xmfl $track(A,fz)
# The top contacts are on the odd fingers.
foreach {name near far} {xmpd top bottom xmpu bottom top} {
    foreach side {top bottom} { bar $name $side }
    set j [expr {$near eq "top" ? 1 : 0}]
    stub $name $track(A,fz) [finger $name $j] $near
    set x [finger $name [expr {1 - $j}]]
    stack $x [gatey $name $far] 1 3
    vline metal3 $x [gatey $name $far] $track(A,fz)
    via 2 $x $track(A,fz)
}
hline metal2 $track(A,fz) $c(A) [finger xmpd 1]

# vgb
foreach name {xmg1a xmg1b} { stub $name $track(A,vgb) }
rise xmfl 0 $track(A,vgb)
set x [expr {$dev(xmpd,x) + $dev(xmpd,ring) + 0.235}]
strap [middle xmpd] xmpd 1
hline metal2 [middle xmpd] [strip xmpd 1] $x
riser $x [middle xmpd] $track(A,vgb)
set y [expr {[middle xmpu] + 1.2}]
set x [expr {$dev(xmpu,x) - $dev(xmpu,ring) - 0.235}]
strap $y xmpu {1 3}
hline metal2 $y $x [strip xmpu 1]
riser $x $y $track(A,vgb)
hline metal2 $track(A,vgb) $dev(xmg1a,x) [expr {$dev(xmpd,x) + $dev(xmpd,ring) + 0.235}]

# npd, npu and vdd of xmpt
strap [expr {[middle xmpd] - 0.85}] xmpd {0 2} xmps 0
strap [middle xmpu] xmpu {0 2} xmpt {1 3 5}
set y [expr {[middle xmpt] - 1.2}]
strap $y xmpt {0 2 4 6}
foreach side {-1 1} { via 1 [expr {$dev(xmpt,x) + $side * $dev(xmpt,ring)}] $y }
hline metal2 $y [expr {$dev(xmpt,x) - $dev(xmpt,ring)}] [expr {$dev(xmpt,x) + $dev(xmpt,ring)}]

# vrep, nrdy and pun
foreach name {xmy1n xmy1p xmg2a xmg2b} { stub $name $track(A,vrep) }
hline metal2 $track(A,vrep) $dev(xmy1n,x) $dev(xmg2b,x)
column xmy1n 1 xmy1p 1 $track(A,nrdy)
stub xmy2 $track(A,nrdy)
hline metal2 $track(A,nrdy) [strip xmy1n 1] $dev(xmy2,x)
column xmn1n 0 xmn1p 0 $track(A,pun)
rise xmn2p 1 $track(A,pun)
foreach side {top bottom} { bar xmpt $side }
stub xmpt $track(A,pun) [finger xmpt 2] bottom
set x [finger xmpt 3]
stack $x [gatey xmpt top] 1 3
vline metal3 $x [gatey xmpt top] $track(A,pun)
via 2 $x $track(A,pun)
hline metal2 $track(A,pun) [finger xmpt 2] [strip xmn2p 1]

# shared gates
stub xmy3 $track(A,start)
stub xmg5 $track(A,nbias)
foreach name {xmr5 xmpw} { stub $name $track(A,enn) }
foreach name {xmps xmn1n xmn1p} { stub $name $track(A,pre) }
foreach name {xmpe xmn2n xmn2p} { stub $name $track(A,enb) }
feed A start $dev(xmy3,x)
feed A nbias $dev(xmg5,x)
feed A enn $dev(xmr5,x)
feed A pre $dev(xmn1n,x)
feed A enb $dev(xmn2n,x)

# MIDDLE TIER
# The current sources of vrep stand over the end of the lower tier's vrep track, so vrep
# runs on one m3 line from that track through the source strap to the replica. The
# threshold's PMOS stand at the left end, next to their resistors, and the quiet timer at
# the right end with its MIM.

set edge(Bp) [expr {$rail(1) + 0.3}]
set x [expr {($dev(xmy1n,x) + $dev(xmg1a,x)) / 2.0 + 0.395}]
set right(Bp) [row [list xmvr xmvi xmq4 xmq5 [list xmq1 "" $x] xmq3 xmq2 xmtq] $edge(Bp) above top \
    [expr {$x - [ring xmq1] - [span {xmvr xmvi xmq4 xmq5}]}]]
set lane(vrep) [strip xmq1 0]
set top(B) [tracks B [expr {$edge(Bp) + [deepest {xmvr xmvi xmq4 xmq5 xmq1 xmq3 xmq2 xmtq xmq1p xmq2p}] + 0.55}] \
    {pb preb startb vbpd qramp quietb vrep vth nstart vdet nbias start}]
set middle {xmc1 xmfa xmfb xmft xmf3 xmha xmhb xmht xmhs}
set edge(Bn) [expr {$top(B) + 0.55 + [deepest [concat $middle xmtr xmq1n xmq2n]]}]
set right(Bn) [row [list [list xmc1 "" [expr {$lane(vrep) - 0.22}]] xmfa xmfb xmft xmf3 0.6 xmha xmhb xmht xmhs] \
    $edge(Bn) below bottom 0]
set rail(2) [expr {$edge(Bn) + 2.1}]
resistor xrc [expr {$dev(xmc1,x) - $dev(xmc1,ring) - 0.47 - 0.83}] [expr {[base xmc1] - $resistor(xrc) / 2.0 - 1.0}]
set x [expr {max($right(Bp), $right(Bn)) + 0.6}]
set right(Bp) [row {xmq1p xmq2p} $edge(Bp) above top [expr {$x + [span xmtr]}]]
row [list xmtr [list xmq1n "" $dev(xmq1p,x)] [list xmq2n "" $dev(xmq2p,x)]] $edge(Bn) below bottom $x

# firing threshold resistors
set vz [expr {$edge(Bp) + 1.2}]
resistor xrvt $column(xrvt) [expr {$rail(0) + 0.3 + [reach xrvt]}]
resistor xrvz $column(xrvz) [expr {$vz - $resistor(xrvz) / 2.0 - 1.0}]

# middle tier: rails
# The n-wells of the PMOS rows on either side of the vdd rail join under it.
lassign [well $upper(A)] x1
lassign [well {xmq4 xmq5 xmq1 xmq3 xmq2 xmvi xmvr xmtq}] x x2
box ${x1}um [expr {$edge(Ap) - 0.3}]um ${x2}um [expr {$edge(Bp) + 0.3}]um
paint nwell
lassign [well {xmq1p xmq2p}] x1 x2
box ${x1}um [expr {$edge(Ap) - 0.3}]um ${x2}um [expr {$edge(Bp) + 0.3}]um
paint nwell
foreach name {xmq4 xmq5 xmq1 xmq3 xmq2 xmvi xmvr xmtq xmq1p xmq2p} { tie $name $rail(1) }
foreach name [concat $middle xmtr xmq1n xmq2n] { tie $name $rail(2) }
foreach {name k} {xmq4 0 xmq1 1 xmq2 1 xmvi 0 xmvr 0 xmtq 0 xmq1p 0 xmq2p 0} { lead $name $k $rail(1) 0 }
foreach {name k} {xmf3 1 xmhs 1 xmtr 0 xmq1n 0 xmq2n 0} { lead $name $k $rail(2) 0 }
foreach {name a b} [list xrc 1 $rail(2) xrvt -1 $rail(0) xrvz -1 $rail(0)] {
    foreach side {-1 1} {
        set x [expr {$res($name,x) + $side * 0.74}]
        vline metal1 $x [expr {$res($name,y) + $a * ([reach $name] - 0.1)}] $b
    }
}
foreach name {xrc xrvz} {
    set y [head $name -1]
    rect metal1 [expr {$res($name,x) - 0.855}] [expr {$y - 0.15}] [expr {$res($name,x) + 0.855}] [expr {$y + 0.15}]
}

# vrep
# One m3 line at the sources' strap carries vrep down to the lower tier and up to the
# channel, where the replica's drain and gate and the fire pair meet it.
strap [base xmq4] xmq4 1 xmq5 0
strap [base xmq3] xmq3 1 xmq2 0
set y [expr {[base xmq1] + 0.6}]
strap $y xmq5 1 xmq1 0 xmq3 0
via 2 $lane(vrep) $y
vline metal3 $lane(vrep) $track(A,vrep) $track(B,vrep)
via 2 $lane(vrep) $track(A,vrep)
via 2 $lane(vrep) $track(B,vrep)
stack [strip xmc1 1] [middle xmc1] 1 3
vline metal3 [strip xmc1 1] [middle xmc1] $track(B,vrep)
rise xmfa 0 $track(B,vrep)
stub xmc1 $track(B,vrep)
hline metal2 $track(B,vrep) $dev(xmc1,x) [strip xmfa 0]

# replica source
via 1 $res(xrc,x) [base xmc1]
hline metal2 [base xmc1] $res(xrc,x) [strip xmc1 0]
via 1 [strip xmc1 0] [base xmc1]

# fire pair and start-tail pair
strap [base xmfa] xmfa 1 xmfb 0 xmft 0
strap [base xmft] xmft 1 xmf3 0
strap [base xmha] xmha 1 xmhb 0 xmht 0
strap [base xmht] xmht 1 xmhs 0
foreach name {xmfb xmhb} {
    set x [strip $name 1]
    stack $x [middle $name] 1 3
    vline metal3 $x $rail(1) [middle $name]
    stack $x $rail(1) 1 3
}
rise xmha 0 $track(B,nstart)
hline metal2 $track(B,nstart) [strip xmha 0] [expr {$dev(xmhs,x) + 1.0}]

# firing threshold
rise xmvi 1 $track(B,vth)
foreach name {xmfb xmhb} { stub $name $track(B,vth) }
set y [expr {[head xrvt 1] - 0.6}]
stack $column(xrvt) $y 1 3
vline metal3 $column(xrvt) $y $track(B,vth)
via 2 $column(xrvt) $track(B,vth)
hline metal2 $track(B,vth) $column(xrvt) $dev(xmhb,x)
via 1 $column(xrvz) $vz
via 1 [strip xmvr 1] $vz
hline metal2 $vz $column(xrvt) [strip xmvr 1]
set y [expr {[head xrvt -1] + 0.6}]
stack $column(xrvt) $y 1 3
vline metal3 $column(xrvt) $y $vz
via 2 $column(xrvt) $vz

# quiet timer
rise xmtq 1 $track(B,qramp)
rise xmtr 1 $track(B,qramp)
foreach name {xmq1n xmq1p} { stub $name $track(B,qramp) }
column xmq1n 1 xmq1p 1 $track(B,quietb)
foreach name {xmq2n xmq2p} { stub $name $track(B,quietb) }
hline metal2 $track(B,quietb) [strip xmq1n 1] $dev(xmq2n,x)
set y [expr {$track(B,quietb) + 0.6}]
column xmq2n 1 xmq2p 1 $y
hline metal2 $y [strip xmq2n 1] [expr {[strip xmq2n 1] + 1.0}]

place xctq sky130_fd_pr__cap_mim_m3_1 [expr {$dev(xmq2p,x) + $dev(xmq2p,ring) + 3.0 + $mim(xctq) / 2.0 + 0.93}] \
    [expr {$edge(Bp) + 0.5 + $mim(xctq) / 2.0 + 0.2}] w $mim(xctq) l $mim(xctq)
set x [expr {$dev(xmq2p,x) + $dev(xmq2p,ring) + 1.0}]
hline metal2 $track(B,qramp) [strip xmtq 1] $x
stack $x $track(B,qramp) 2 4
hline metal4 $track(B,qramp) $x [expr {$x + 3.0}]

# shared gates
foreach name {xmq4 xmq1 xmq2 xmvi xmtq} { stub $name $track(B,pb) }
stub xmq5 $track(B,preb)
stub xmq3 $track(B,startb)
stub xmvr $track(B,vbpd)
foreach name {xmfa xmha} { stub $name $track(B,vdet) }
foreach name {xmft xmht} { stub $name $track(B,nbias) }
foreach name {xmf3 xmhs xmtr} { stub $name $track(B,start) }
feed B pb $dev(xmtq,x)
feed B preb $dev(xmq5,x)
feed B startb $dev(xmq3,x)
feed B vdet $dev(xmha,x)
feed B nbias $dev(xmht,x)
feed B start $dev(xmtr,x)
hline metal2 $track(B,vbpd) $dev(xmvr,x) [expr {$dev(xmvr,x) - 2.0}]
set east [expr {max($east, $dev(xmq2p,x) + $dev(xmq2p,ring) + 3.0 + $mim(xctq) + 1.86 + 4.0)}]

# UPPER TIER
# The handover comparator's pair is ABBA with a dummy at each end under its mirror. Each
# stage after it, from the full-swing inverters through the latch to the preset hold,
# stands in a column of its own, NMOS under PMOS, so that over, overf, start and startb
# each take one m3 line and a short track.

set under(C) [expr {$rail(2) + 1.5}]
set edge(Cn) [expr {$rail(2) + 2.1}]
set pairs {xmo1n xmo1p xmo2n xmo2p xmln xmlp xmk2 xmk1 xmk4 xmk3 xmhr xmhq xmh1n xmh1p xmh2n xmh2p \
    xmh3n xmh3p xmh4n xmh4p}
set right(Cn) [row {{xmdc1 bottom} xmcaa xmcba xmcbb xmcab {xmdc2 bottom} 0.4 xmct xmcr} $edge(Cn) above top $start]
set c(C) [expr {($dev(xmcba,x) + $dev(xmcbb,x)) / 2.0}]

# A PMOS whose strips are wider apart than its NMOS's moves over by the difference, so
# that the two drains line up.
set x [expr {$right(Cn) + 0.6}]
foreach {n p} $pairs {
    set shift [expr {([lindex $size($n) 2] - [lindex $size($p) 2]) / 2.0}]
    set r [expr {max([ring $n], [ring $p] + abs($shift))}]
    set at($n) [expr {$x + $r}]
    set at($p) [expr {$x + $r + $shift}]
    set x [expr {$x + 2 * $r + 0.47}]
}
set items {}
foreach {n p} $pairs { lappend items [list $n "" $at($n)] }
row $items $edge(Cn) above top 0
set top(C) [tracks C [expr {$edge(Cn) + [deepest [concat xmcaa xmcba xmct xmcr [dict keys $pairs]]] + 0.55}] \
    {vdet vref nbias enn overf over overb start startb qhold holdb preb pre cx enb pb}]
set edge(Cp) [expr {$top(C) + 0.55 + [deepest [concat xmcc xmcd [dict values $pairs]]]}]
set items [list [list xmcc "" [expr {$c(C) - 0.235 - [ring xmcc]}]] [list xmcd "" [expr {$c(C) + 0.235 + [ring xmcd]}]]]
foreach {n p} $pairs { lappend items [list $p "" $at($p)] }
set right(Cp) [row $items $edge(Cp) below bottom 0]
set rail(3) [expr {$edge(Cp) + 2.1}]
set low(Cp) [expr {$rail(3) - 0.9}]

# upper tier: rails
well [concat xmcc xmcd [dict values $pairs]]
foreach name {xmdc1 xmcaa xmcba xmcbb xmcab xmdc2 xmct xmcr} { tie $name $rail(2) }
foreach {n p} $pairs { tie $n $rail(2); tie $p $rail(3) }
foreach name {xmcc xmcd} { tie $name $rail(3) }
foreach name {xmdc1 xmdc2} { shorted $name $rail(2) }
foreach {name k} {xmct 0 xmcr 1 xmo1n 0 xmo2n 0 xmln 0 xmk2 0 xmk4 0 xmhr 0 xmh1n 0 xmh2n 0 xmh3n 0 xmh4n 0} {
    lead $name $k $rail(2) 0
}
foreach {name k} {xmcc 0 xmcd 1 xmo1p 0 xmo2p 0 xmlp 0 xmk1 0 xmk3 0 xmhq 0 xmh1p 0 xmh2p 0 xmh4p 0} {
    lead $name $k $rail(3) 0
}

# comparator
foreach {name k} {xmcaa 1 xmcba 0 xmcbb 1 xmcab 0 xmct 1} { lead $name $k $under(C) }
hline metal2 $under(C) [strip xmcaa 1] [strip xmct 1]
strap [base xmcba] xmcba 1 xmcbb 0
stack $c(C) [base xmcba] 2 3
vline metal3 $c(C) [base xmcba] $track(C,over)
via 2 $c(C) $track(C,over)
rise xmcr 0 $track(C,over)
rise xmcd 0 $track(C,over)
stub xmo1p $track(C,over)
hline metal2 $track(C,over) $c(C) $dev(xmo1p,x)
foreach {name k} {xmcaa 0 xmcab 1 xmcc 1} { rise $name $k $track(C,cx) }
foreach name {xmcc xmcd} { stub $name $track(C,cx) }
hline metal2 $track(C,cx) [strip xmcaa 0] [strip xmcab 1]
foreach name {xmcaa xmcab} { stub $name $track(C,vdet) }
foreach name {xmcba xmcbb} { stub $name $track(C,vref) }
hline metal2 $track(C,vref) [expr {$lane(preb) + 0.6}] $dev(xmcbb,x)
stub xmct $track(C,nbias)
stub xmo1n $track(C,nbias)
stub xmcr $track(C,enn)

# full-swing stage and latch
column xmo1n 1 xmo1p 1 $track(C,overb)
foreach name {xmo2n xmo2p} { stub $name $track(C,overb) }
hline metal2 $track(C,overb) [strip xmo1n 1] $dev(xmo2n,x)
column xmo2n 1 xmo2p 1 $track(C,overf)
stub xmln $track(C,overf)
hline metal2 $track(C,overf) [strip xmo2n 1] $dev(xmln,x)
column xmln 1 xmlp 1 $track(C,start)
column xmk4 1 xmk3 1 $track(C,start)
foreach name {xmk2 xmk1 xmhr xmh2n xmh2p} { stub $name $track(C,start) }
column xmk2 1 xmk1 1 $track(C,startb)
foreach name {xmk4 xmk3} { stub $name $track(C,startb) }
hline metal2 $track(C,startb) [strip xmk2 1] $dev(xmk4,x)
stub xmlp $track(C,enb)

# preset hold
column xmhr 1 xmhq 1 $track(C,qhold)
foreach name {xmh1n xmh1p} { stub $name $track(C,qhold) }
stub xmhq $track(C,pb)
column xmh1n 1 xmh1p 1 $track(C,holdb)
foreach name {xmh3n xmh3p} { stub $name $track(C,holdb) }
hline metal2 $track(C,holdb) [strip xmh1n 1] $dev(xmh3n,x)
strap [base xmh2n] xmh2n 1 xmh3n 1
column xmh3n 1 xmh3p 1 $track(C,preb)
foreach name {xmh4n xmh4p} { stub $name $track(C,preb) }
lead xmh2p 1 $low(Cp)
lead xmh3p 0 $low(Cp)
hline metal2 $low(Cp) [strip xmh2p 1] [strip xmh3p 0]
column xmh4n 1 xmh4p 1 $track(C,pre)

set x [expr {$dev(xmh4p,x) + $dev(xmh4p,ring) + 3.0}]
place xchq sky130_fd_pr__cap_mim_m3_1 [expr {$x + $mim(xchq) / 2.0 + 0.93}] [expr {($track(C,vdet) + $track(C,pb)) / 2.0}] \
    w $mim(xchq) l $mim(xchq)
set x [expr {$dev(xmh4p,x) + $dev(xmh4p,ring) + 1.0}]
hline metal2 $track(C,qhold) [strip xmhr 1] $x
stack $x $track(C,qhold) 2 4
hline metal4 $track(C,qhold) $x [expr {$x + 3.0}]

# shared nets
feed C vdet $dev(xmcab,x)
feed C nbias $dev(xmo1n,x)
feed C enn $dev(xmcr,x)
feed C start $dev(xmh2n,x)
feed C enb $dev(xmlp,x)
feed C pb $dev(xmhq,x)
feed C preb $dev(xmh4n,x)
feed C pre [strip xmh4n 1]
feed C startb $dev(xmk4,x)
set east [expr {max($east, $x + 3.0 + $mim(xchq) + 1.86 + 4.0)}]

# RAILS AND BUS
# vss rails meet on m4 at the left edge, vdd rails at the right edge.

# The lower vdd rail stops short of the threshold resistors, whose rings are on vss.
foreach k {0 1 2 3} {
    set x [expr {$k == 1 ? $ground - 0.5 : $west}]
    rect metal1 $x [expr {$rail($k) - 0.3}] $east [expr {$rail($k) + 0.3}]
}
foreach {x a b} [list $ground 0 2 [expr {$east - 0.6}] 1 3] {
    stack $x $rail($a) 1 4
    stack $x $rail($b) 1 4
    vline metal4 $x $rail($a) $rail($b)
}
foreach net $bus {
    set ys [lsort -real $fed($net)]
    vline metal3 $lane($net) [lindex $ys 0] [lindex $ys end]
}

# MIM BOTTOM PLATES

# Both bottom plates leave on m4 from the contact column at their right edge and meet the
# vss rail beyond the larger MIM, which reaches up close to the rail.
set far [expr {$dev(xmq2p,x) + $dev(xmq2p,ring) + 3.0 + $mim(xctq) + 1.86 + 1.5}]
foreach {name left y} [list xctq [expr {$dev(xmq2p,x) + $dev(xmq2p,ring) + 3.0}] [expr {$edge(Bp) + 0.5 + $mim(xctq) / 2.0 + 0.2}] \
        xchq [expr {$dev(xmh4p,x) + $dev(xmh4p,ring) + 3.0}] [expr {($track(C,vdet) + $track(C,pb)) / 2.0}]] {
    set x [expr {$left + $mim($name) + 1.86 - 0.63}]
    vline metal4 $x $rail(2) $y
    hline metal4 $rail(2) $x $far
}
stack $far $rail(2) 1 4

# PINS

foreach net {nbias pb vdet enb enn start startb} {
    pin $net metal3 $lane($net) [lindex [lsort -real $fed($net)] 0]
}
pin vref metal2 [expr {$lane(preb) + 0.8}] $track(C,vref)
pin vgb metal2 [expr {$dev(xmpd,x) + $dev(xmpd,ring) + 0.235}] $track(A,vgb)
pin vbpd metal2 [expr {$dev(xmvr,x) - 1.8}] $track(B,vbpd)
pin nstart metal2 [expr {$dev(xmhs,x) + 0.9}] $track(B,nstart)
pin quietb metal2 $dev(xmq2n,x) $track(B,quietb)
pin quiet metal2 [expr {[strip xmq2n 1] + 0.9}] [expr {$track(B,quietb) + 0.6}]
pin vdd metal1 [expr {$east - 1.5}] $rail(1)
pin vss metal1 [expr {$east - 1.5}] $rail(0)


# INNER NETS

foreach {net layer x y} [list \
    fz metal2 $c(A) $track(A,fz) gd metal2 [strip xmg1a 0] $track(A,gd) \
    ngs metal2 [strip xmg5 1] $under(A) nry metal2 [strip xmy2 1] $low(A) nun metal2 [strip xmn1n 1] $low(A) \
    nrdy metal2 $dev(xmy2,x) $track(A,nrdy) npd metal2 [strip xmpd 0] [expr {[middle xmpd] - 0.85}] \
    npe metal2 [strip xmps 1] [base xmps] npu metal2 [strip xmpu 0] [middle xmpu] npw metal2 [strip xmfl 1] [base xmfl] \
    pun metal2 [strip xmn2p 1] $track(A,pun) vrep metal2 $dev(xmy1n,x) $track(A,vrep) pre metal2 $dev(xmps,x) $track(A,pre) \
    csrc metal2 [strip xmc1 0] [base xmc1] nqh metal2 [strip xmq4 1] [base xmq4] nq metal2 [strip xmq3 1] [base xmq3] \
    nfs metal2 [strip xmfa 1] [base xmfa] nsr metal2 [strip xmft 1] [base xmft] nhs metal2 [strip xmha 1] [base xmha] \
    nhr metal2 [strip xmht 1] [base xmht] vth metal2 $dev(xmfb,x) $track(B,vth) vz metal2 [strip xmvr 1] $vz \
    qramp metal2 [strip xmtr 1] $track(B,qramp) cx metal2 [strip xmcaa 0] $track(C,cx) over metal2 $c(C) $track(C,over) \
    overb metal2 $dev(xmo2n,x) $track(C,overb) overf metal2 $dev(xmln,x) $track(C,overf) ncs metal2 [strip xmct 1] $under(C) \
    qhold metal2 [strip xmhr 1] $track(C,qhold) holdb metal2 $dev(xmh3n,x) $track(C,holdb) \
    nh1 metal2 [strip xmh2p 1] $low(Cp) preb metal2 $dev(xmh4n,x) $track(C,preb)] {
    name $net $layer $x $y
}

select top cell
gds write build/layout/resco_handover.gds
quit -noprompt
