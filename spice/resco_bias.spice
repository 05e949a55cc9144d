.subckt resco_bias en iref enb enn nbias pb nstart vbpd vbrf vdd vss

* ENABLE BUFFER
xmi1p enn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ first stage, light load
xmi1n enn en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi2p enb enn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ drives the tail gate and the kick in about 1 ns
xmi2n enb enn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* MIRROR MASTER
xmsw iref enb nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ opens iref in sleep
xmm nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit, 20 uA
xmcn nbias enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ grounds nbias in sleep
* The mirror gates hold about 1 pF, which 20 uA alone would take some 30 ns to charge, so the
* enable edge lifts nbias most of the way and the master diode settles the rest.
xckn nbias enb sky130_fd_pr__cap_mim_m3_1 w=18 l=18   $ 0.66 pF kick

* PMOS MIRROR
xmpn pb nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc pb enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pulls pb to vdd in sleep

* START DIODE
* The start tail is short-channel, as this diode is, so its gate holds a third of a pF and
* the start current is up within a few ns of enable.
xmsp nstart pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 40 uA
xmsd nstart nstart vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one 5 um finger in 2.5 of the start tail
xmsc nstart enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ grounds nstart in sleep

* DETECTOR REPLICA
xmdn vbpd nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA
xmdr vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ detector PMOS scaled by 1.6, same density
xmdc vbpd enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ detector off in sleep

* RF DEVICE REPLICA
xmrp vbrf pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 uA
xmrr vbrf vbrf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one finger of the mixer RF device, 1 to 38
xmrc vbrf enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ grounds vbrf in sleep

* WIRE ESTIMATES
cwnb nbias vss 10f   $ wire estimate
.ends resco_bias
