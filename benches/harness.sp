.include ../spice/resco_top.spice

* SUPPLY
vdd vdd 0 {vdd}

* CONTROL PINS
* Each deck drives enp, vtp and vrp and sets band0_set to band2_set. The static pins
* and the references are up from the start, as in a radio that powers up long before a wake.
ren enp en 50
rtn vtp vtune 1k
vb0 b0p 0 {band0_set*vdd}
rb0 b0p band0 1k
vb1 b1p 0 {band1_set*vdd}
rb1 b1p band1 1k
vb2 b2p 0 {band2_set*vdd}
rb2 b2p band2 1k

* REFERENCES
* iref comes from a bench mirror on its own supply, so it opens when the pin is cut.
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

* OPERATING POINT
* The varactor gates start the operating-point search at vref. From a zero guess, Newton's
* first step can throw them far enough that the kit varactor's log(cosh()) overflows and
* ngspice prints an error before gmin stepping recovers (seen at ff with res and cap high).
.nodeset v(xdut.xvar.ga)=0.9 v(xdut.xvar.gb)=0.9
