.subckt resco_bias en iref enb nbias boost vbpd vbrf vdd vss

* ENABLE BUFFER
xmi1p enn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ first stage, light load
xmi1n enn en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi2p enb enn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ drives the tail gate and the kick in about 1 ns
xmi2n enb enn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SLEW BOOST TIMER
* boost stays high for about 100 ns after enb rises. The long-channel inverter keeps
* its crowbar current small while the RC node crosses mid-supply.
xrd enb ed vss sky130_fd_pr__res_high_po w=0.35 l=100   $ 94 kohm
xcd ed vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26   $ 1.4 pF, RC about 130 ns
xmbp boost ed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, slow input edge
xmbn boost ed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MIRROR MASTER
xmsw iref enb nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ opens iref in sleep
xmm nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit, 20 uA
xmcn nbias enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ grounds nbias in sleep

* PMOS MIRROR
xmpn pb nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc pb enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pulls pb to vdd in sleep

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
