step: amplitude loop after a reference step down and back up
.include ../spice/resco_top.spice

.param vref_low=0.735 vtune_set=0.9 band0_set=1 band1_set=1 band2_set=0

* SUPPLY
vdd vdd 0 {vdd}

* CONTROL PINS
ven enp 0 pwl(0 0 10n 0 10.2n {vdd})
ren enp en 50
vtn vtp 0 pwl(0 0 2n {vtune_set})
rtn vtp vtune 1k
vb0 b0p 0 pwl(0 0 2n {band0_set*vdd})
rb0 b0p band0 1k
vb1 b1p 0 pwl(0 0 2n {band1_set*vdd})
rb1 b1p band1 1k
vb2 b2p 0 pwl(0 0 2n {band2_set*vdd})
rb2 b2p band2 1k

* REFERENCES
* iref comes from a bench mirror on its own supply, so it opens when the pin is cut.
vrf vrp 0 pwl(0 0 2n 0.9 500n 0.9 501n {vref_low} 1000n {vref_low} 1001n 0.9)
rrf vrp vref 1k
vbs vbs 0 {vdd}
ibs pgate 0 20u
xpd pgate pgate vbs vbs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc irs pgate vbs vbs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
viref irs iref 0

* LOAD
clp outp 0 200f
cln outn 0 200f

xdut vdd 0 en vtune band0 band1 band2 vref iref outp outn resco_top

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vref) v(xdut.vgb) v(xdut.ta) v(xdut.tb)
tran 5p 1500n 300n 5p
let vref = v(vref)
let vgb = v(xdut.vgb)
let cored = v(xdut.ta) - v(xdut.tb)
wrdata step.txt vref vgb cored
.endc
.end
