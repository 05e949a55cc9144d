handover: trip point of the handover comparator and latch, vdet rising slowly through vref

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* The masters of resco_bias: nbias from an NMOS diode at 20 uA, pb from five 4 um PMOS units
* at 100 uA, vbpd from the detector replica's PMOS diode at 20 uA, and nstart from the start
* diode at 80 uA.
ibn vdd nbias 20u
xmm nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp pb 0 100u
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
ibd vbpd 0 20u
xmdr vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibs vdd nstart 80u
xmsd nstart nstart 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ENABLE
* Asleep for the first 200 ns, so that the latch sets start, then awake.
venb enb 0 pwl(0 0 200n 0 201n {vdd})
venn enn 0 pwl(0 {vdd} 200n {vdd} 201n 0)

* REFERENCE
vrp vrp 0 0.9
rrf vrp vref 1k

* DETECTOR OUTPUT
* vdet waits below the firing threshold, then rises at 0.1 V/us through vref, slowly enough
* that the comparator's delay adds well under 1 mV.
vdt vdet 0 pwl(0 0.6 300n 0.6 4.3u 1.0)

* GATE BIAS
* the OTA's compensation MIM, which the preset drives
cgb vgb 0 3.5p

xdut vdet vref vgb nbias pb vbpd enb enn start startb quiet quietb nstart vdd 0 resco_handover

.control
option numdgt=8
save v(vdet) v(vref) v(start) v(vdd)
tran 1n 4.3u 0 1n
let half = v(vdd)[0]/2
meas tran set find v(start) at=250n > /dev/null
meas tran fall when v(start)=$&half fall=1 from=300n > /dev/null
meas tran vtrip find v(vdet) at=$&fall > /dev/null
meas tran vr find v(vref) at=$&fall > /dev/null
let set_v = set
let trip_mv = (vtrip - vr)*1000
echo "start_set_v = $&set_v"
echo "trip_mv = $&trip_mv"
.endc
.end
