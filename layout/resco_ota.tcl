drc off
snap internal
load resco_ota

source layout/common.tcl

# SIZES

size xm1 nlvt 2.5 1
size xm2 nlvt 2.5 1
size xm3 pfet 5 1
size xm4 pfet 5 1
size xm5 nfet 4 0.5 2   ;# two fingers, so the row keeps the pair's height
size xm8 nfet 1 0.15
set mim 42

foreach name {xm1 xm2 xm3 xm4} { halves $name }
foreach name {xmdn1 xmdn2} { dummy $name xm1a }
foreach name {xmdp1 xmdp2} { dummy $name xm3a }

# FLOOR PLAN
# The amplifier is one tier under the MIM: the NMOS row on the vss rail with its gates up,
# the PMOS row under the vdd rail with its gates down, and the gate tracks between them.
# The pair and the mirror are ABBA with a dummy at each end, and each mirror half stands
# over the pair half that it loads, so every drain reaches its partner on one m3 riser.

set rail(0) 0.3
set under 1.2
set source 1.8
set edge(n) 2.4
foreach {k net} {0 vdet 1 vref 2 enn 3 nbias 4 nx} { set track($net) [expr {4.9 + 0.6 * $k}] }
set edge(p) 10.8
set rail(1) 11.5

# DEVICES

set right [row {xm8 1.0 {xmdn1 bottom} xm1a xm2a xm2b xm1b {xmdn2 bottom} 0.4 xm5} $edge(n) above top 0.8]
row {{xmdp1 top} xm3a xm4a xm4b xm3b {xmdp2 top}} $edge(p) below bottom [expr {$dev(xmdn1,x) - [ring xmdn1]}]
set centre [expr {($dev(xm2a,x) + $dev(xm2b,x)) / 2.0}]
set right [expr {$right + 0.8}]

# RAILS

rect metal1 0.0 [expr {$rail(0) - 0.3}] $right [expr {$rail(0) + 0.3}]
rect metal1 0.0 [expr {$rail(1) - 0.3}] $right [expr {$rail(1) + 0.3}]
foreach name {xm8 xmdn1 xm1a xm2a xm2b xm1b xmdn2 xm5} { tie $name $rail(0) }
foreach name {xmdp1 xm3a xm4a xm4b xm3b xmdp2} { tie $name $rail(1) }
foreach name {xmdn1 xmdn2} { shorted $name $rail(0) }
foreach name {xmdp1 xmdp2} { shorted $name $rail(1) }
foreach k {0 2} { lead xm5 $k $rail(0) 0 }
foreach {name k} {xm3a 1 xm4a 0 xm4b 1 xm3b 0} { lead $name $k $rail(1) 0 }

# TAIL

foreach {name k} {xm1a 1 xm2a 0 xm2b 1 xm1b 0 xm5 1} { lead $name $k $source }
hline metal2 $source [strip xm1a 1] [strip xm5 1]

# INPUTS

foreach name {xm1a xm1b} { stub $name $track(vref) }
foreach name {xm2a xm2b} { stub $name $track(vdet) }
bar xm5
stub xm5 $track(nbias)
stub xm8 $track(enn)
hline metal2 $track(vdet) $dev(xm2a,x) $right
hline metal2 $track(vref) [expr {$dev(xm8,x) + 1.1}] $right
hline metal2 $track(enn) $dev(xm8,x) $right
hline metal2 $track(nbias) $dev(xm5,x) $right

# MIRROR NODE

foreach {n p k} {xm1a xm3a 0 xm1b xm3b 1} {
    set x [strip $n $k]
    stack $x [middle $n] 1 3
    stack $x [middle $p] 1 3
    vline metal3 $x [middle $n] [middle $p]
    via 2 $x $track(nx)
}
foreach name {xm3a xm4a xm4b xm3b} { stub $name $track(nx) }
hline metal2 $track(nx) [strip xm1a 0] [strip xm1b 1]

# OUTPUT
# vgb leaves the B drains on one m3 riser on the centre line and goes up to the MIM on m4.

strap [middle xm2a] xm2a 1 xm2b 0
strap [middle xm4a] xm4a 1 xm4b 0
via 2 $centre [middle xm2a]
via 2 $centre [middle xm4a]
vline metal3 $centre [middle xm2a] [middle xm4a]
via 3 $centre [middle xm2a]

# SLEEP HOLD
# Its drain goes straight up to m4 and along to the output riser, its source down and
# round to the vref track.

stack [strip xm8 0] [middle xm8] 1 4
hline metal4 [middle xm8] [strip xm8 0] $centre
lead xm8 1 $under
set x [expr {$dev(xm8,x) + 1.1}]
hline metal2 $under [strip xm8 1] $x
riser $x $under $track(vref)

# COMPENSATION
# The bottom plate is tied to the vss rail on m3 down the left edge.

set bottom [expr {$rail(1) + 0.9}]
place xcc sky130_fd_pr__cap_mim_m3_1 [expr {$mim / 2.0 + 0.93}] [expr {$bottom + $mim / 2.0 + 0.2}] \
    w $mim l $mim wmax $mim lmax $mim
set top [expr {$bottom + $mim + 0.4}]
vline metal4 $centre [middle xm2a] [expr {$bottom + 1.0}]
rect metal3 0.0 0.0 0.6 [expr {$bottom + 1.0}]
stack 0.3 $rail(0) 1 3

# PINS

pin vdet metal2 [expr {$right - 0.2}] $track(vdet)
pin vref metal2 [expr {$right - 0.2}] $track(vref)
pin enn metal2 [expr {$right - 0.2}] $track(enn)
pin nbias metal2 [expr {$right - 0.2}] $track(nbias)
pin vgb metal4 $centre [expr {$rail(1) - 1.0}]
pin vdd metal1 [expr {$right - 0.5}] $rail(1)
pin vss metal1 [expr {$right - 0.5}] $rail(0)

select top cell
gds write build/layout/resco_ota.gds
quit -noprompt
