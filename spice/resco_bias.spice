.subckt resco_bias en iref vref band0 band1 band2 quiet quietb enb enn startb nbias pb nstart nbuf vbpd vrefq vrefb vlo vdd vss

* ENABLE BUFFER
xmi1p enn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ first stage, light load
xmi1n enn en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi2p enb enn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ drives the tail gate and the kick in about 1 ns
xmi2n enb enn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* MIRROR MASTER
* The iref switch is a transmission gate with a low-threshold NMOS because nbias sits near
* 0.85 V at ss and 1.62 V, where a regular NMOS alone has no overdrive left and the pin rises
* into the bench source's headroom.
xmsw iref enb nbias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32   $ opens iref in sleep, long to keep its leakage small at 85 C
xmsq iref enn nbias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit, 20 uA
xmcn nbias enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ grounds nbias in sleep

* BIAS KICKS
* 20 uA alone takes tens of ns to bring the mirror gates up at ss and 1.62 V. The enable
* edges lift nbias and nstart, and pull pb down, to about 0.6 V from their sleep level, just
* short of their working points at every corner, so that the diodes finish without overshoot.
xkn nbias enb sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6   $ 0.12 pF against about 0.3 pF
xkp enn pb sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 0.1 pF against about 0.25 pF
xks nstart enb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2   $ 0.3 pF against about 0.85 pF, more raises the start peak at ff_hot

* PMOS MIRROR
xmpn pb nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.58 ps=23.16   $ 100 uA, so pb settles within a few ns of enable at ss and 1.62 V
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ five units, each copy keeps its ratio to a 4 um unit
xmpc pb enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pulls pb to vdd in sleep

* START DIODE
* The start tail has l=0.3, as this diode has, so its gate holds under 1 pF and the start
* current is up within a few ns of enable, while it still holds its current down to 0.3 V.
xmsp nsp pb vdd vdd sky130_fd_pr__pfet_01v8 w=15.3 l=0.5 nf=4 ad=2.2185 as=3.32775 pd=16.46 ps=24.69   $ 84 uA at tt on code 0, 5.5 mA in the start tail
xmss nstart startb nsp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cut by the handover latch, on the drain side to keep the mirror exact
xmsd nstart nstart vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ one 5 um finger of the start tail's 66
xmsc nstart startb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ turns the start tail off within 0.5 ns of the handover
xmsn nstart enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ grounds nstart in sleep

* START CURRENT BY BAND
* The class-C current grows by about 3% of code 3's for each step of the band code, because
* the tank's loss grows with its capacitance, while the start tail's current is set here. Each
* set bit adds its weight of 2.6 uA units to the diode, so the start keeps its ratio to class C
* on every band, and code 3 keeps the 92 uA (tt) that the start was sized on. The units are
* 1 um long because narrow copies of pb at l=0.5 carry up to twice their share of width.
xmb0p band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb0n band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1p band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb1n band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2p band2b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb2n band2b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsg0 nsb0 band0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ supply side, where the gate has the whole supply
xmsb0 nsp pb nsb0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ one unit
xmsg1 nsb1 band1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb1a nsp pb nsb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsb1b nsp pb nsb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsg2 nsb2 band2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb2a nsp pb nsb2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsb2b nsp pb nsb2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsb2c nsp pb nsb2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsb2d nsp pb nsb2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT-PATH MASTER
* The buffer's tail and the mixer's sink, 135 units between them, hang on a master of their
* own, so nbias carries only small gates and settles within a few ns of enable. It runs at
* 100 uA, five units, so that nbuf comes up within about 15 ns.
xmbp nbuf pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ 100 uA
xmbd nbuf nbuf vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.58 ps=23.16   $ five units
xmbc nbuf enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ grounds nbuf in sleep

* BANK BIAS
* The band switches see the tank's common-mode 2fo through their bias resistors. Fed from
* vref directly they put some 30 mV of it on the pin at ff_hot, so they take their bias from
* this filtered copy instead.
xrvf vref vrefb vss sky130_fd_pr__res_high_po w=0.69 l=1.9   $ 1 kohm
xcvf vrefb vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF, 80 MHz with the resistor

* VARACTOR BIAS
* Every volt on the varactor gates moves fo as a volt on vtune does, so their bias is a copy
* of vref filtered at about 30 kHz. The start pumps about 0.25 pC into the gates, far more
* than any capacitor here could absorb within the 20 ppm budget, so the bypass holds the
* copy on vref in sleep and through the start, until the handover's quiet timer opens it.
xrvq vref vrefq vss sky130_fd_pr__res_high_po w=0.35 l=130   $ 133 kohm
xcvq vss vrefq vss vss sky130_fd_pr__nfet_01v8 w=700 l=8 nf=100 ad=103.5 as=103.5 pd=744 ps=744   $ 40 pF of gate in inversion
xmqn vref quietb vrefq vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74   $ bypass, low threshold because the copy sits at mid-rail at 1.62 V
xmqp vref quiet vrefq vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74   $ opposite injection to xmqn

* BAND SWITCH LOW RAIL
* An on band switch has its gate at vdd, so with its drain and source at ground it would see
* the whole supply, 1.98 V at the top of the range, above the 1.95 V its model holds to.
* The bank's bias inverters pull an on switch's drain and source to this rail instead, about
* 8% of vdd, so the gate sees 0.92 vdd. No current flows out of the rail; the divider is
* cut in sleep.
xmvp vlt enn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cuts the divider in sleep, about 18 uA through a few hundred ohms
xrv1 vlt vlo vss sky130_fd_pr__res_high_po w=0.35 l=92   $ about 94 kohm
xrv2 vlo vss vss sky130_fd_pr__res_high_po w=0.35 l=8   $ about 8 kohm, same width so the ratio holds over corners

* DETECTOR REPLICA
xmdn vbpd nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA
xmdr vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ detector PMOS scaled by 1.6, same density
xmdc vbpd enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ detector off in sleep

* WIRE ESTIMATES
cwnb nbias vss 10f   $ wire estimate
.ends resco_bias
