ota: error amplifier offset at a class-C gate bias, after the handover

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* The masters of resco_bias: nbias from an NMOS diode, pb and vbpd from PMOS diodes, each
* at 20 uA.
ibn vdd nbias 20u
xmm nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp pb 0 20u
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibd vbpd 0 20u
xmdr vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ENABLE
* Asleep for the first 200 ns, so that the latch sets start, then awake.
venb enb 0 pwl(0 0 200n 0 201n {vdd})
venn enn 0 pwl(0 {vdd} 200n {vdd} 201n 0)

* REFERENCE
vrp vrp 0 0.9
rrf vrp vref 1k

* DETECTOR OUTPUT
* vdet first climbs at 0.1 V/us through vref, so that the handover latch clears start and
* cuts the preset pull-up and pull-down, then sweeps 0.85 to 0.95 V at 10 mV/us.
vdt vdet 0 pwl(0 0.75 500n 0.75 3u 1.0 3.2u 0.85 4u 0.85 14u 0.95)

* GATE BIAS
* vgb is held at 1.0 V, within the class-C range and above the floor at every corner, so
* the bias comparator keeps the floor pull-up off and the current into vgb is the
* amplifier's alone.
vgb vgb 0 1.0

xdut vdet vref vgb nbias pb vbpd enb enn start startb vdd 0 resco_ota

.control
option numdgt=8
save v(vdet) v(vref) v(start) v(vdd) i(vgb)
tran 2n 14u 0 10n
let half = v(vdd)[0]/2
meas tran fall when v(start)=$&half fall=1 from=500n > /dev/null
meas tran vtrip find v(vdet) at=$&fall > /dev/null
meas tran balance when i(vgb)=0 cross=1 from=4u > /dev/null
meas tran vbal find v(vdet) at=$&balance > /dev/null
meas tran vr find v(vref) at=$&balance > /dev/null
let before = balance - 0.5u
let after = balance + 0.5u
meas tran ib find i(vgb) at=$&before > /dev/null
meas tran ia find i(vgb) at=$&after > /dev/null
let offset_mv = (vbal - vr)*1000
let gm_us = (ib - ia)/10e-3*1e6
let trip_mv = (vtrip - vr)*1000
echo "offset_mv = $&offset_mv"
echo "gm_us = $&gm_us"
echo "trip_mv = $&trip_mv"
.endc
.end
