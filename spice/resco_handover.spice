.subckt resco_handover vdet vref vgb nbias pb vbpd enb enn start startb quiet quietb vdd vss

* GATE-BIAS REPLICA
* Ten fingers of the core pair, diode-connected over 9 kohm, give vrep, and the comparator
* below holds vgb there. The pair's class-C gate bias sits below threshold, where a finger
* carries about 0.5 uA. At 50 uA the replica runs at ten times that density, about 85 mV
* higher, and its source sits as much below the 0.48 V class-C tail, so vrep lies within
* 30 mV of the class-C level at every corner. While start is high the replica carries 60 uA
* (start level) until vdet passes vth, then 50 uA (class-C level). After the handover it
* carries 25 uA, which puts vrep between the level at which the core stops sustaining and
* the class-C level, and only the floor pull-up is left.
xmc1 vrep vrep csrc vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8 pd=53 ps=59.5   $ class-C replica
xrc csrc vss vss sky130_fd_pr__res_high_po w=0.35 l=8.06   $ 9 kohm
xmq1 vrep pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 25 uA, floor
xmq2 nq pb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ 35 uA more while start is high
xmq3 vrep startb nq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRE PAIR
* Once vdet passes vth the pair takes 10 uA back out of vrep.
xmfa vrep vdet nfs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfb vdd vth nfs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmft nfs nbias nsr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 10 uA
xmf3 nsr start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS COMPARATOR
* fz rises when vgb is above vrep. Narrow long inputs under wide loads keep the input pair
* in saturation with vgb near vdd at the start.
xmg1 gd vgb ngs vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg2 fz vrep ngs vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg3 gd gd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmg4 fz gd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmg5 ngs nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA
xmr5 fz enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ fz starts low at enable, so the preset only pulls up

* PULL-UP AND PULL-DOWN
* The strong pull-up serves the preset alone and leaves with start, because fz needs some
* 20 ns to rise after the handover. The weak one holds the floor against the OTA.
xmpw npw enn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48   $ cuts both pull-ups in sleep
xmpu vgb fz npu vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32   $ about 1.4 mA at full drive, small gate so fz turns it off quickly
xmpt npu startb npw vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmfl vgb fz npw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 80 uA, four times the OTA's pull
xmpd vgb fz npd vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ about 1.5 mA at full drive, vgb from vdd to vrep in a few ns
xmps npd start npe vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ start is high in sleep too, so enb cuts it there
xmpe npe enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRING THRESHOLD
* vth sits 0.26 V above a replica of vdet at zero swing, about 65% of vdet's rise to vref.
xmvr vz vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ both detector devices at zero swing, 25 uA
xmvi vth pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 uA
xrvt vth vz vss sky130_fd_pr__res_high_po w=0.35 l=25.6   $ 26 kohm
xrvz vz vss vss sky130_fd_pr__res_high_po w=0.35 l=13.4   $ 14.3 kohm, 0.5 V at 35 uA like the detector's 20 kohm at 25 uA

* HANDOVER COMPARATOR
xmca cx vdet ncs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb over vref ncs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcc cx cx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ short, for a fast mirror node
xmcd over cx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct ncs nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 40 uA, trips within about 0.5 ns
xmcr over enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FULL-SWING STAGE
* over cannot fall much below 0.4 V, where the latch's pull-down would already conduct, so
* two inverters square it first and the latch sees the comparator's balance point.
xmo1p overb over vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo1n overb over vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo2p overf overb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2n overf overb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HANDOVER LATCH
* start is set in sleep and cleared the first time vdet passes vref.
xmlp start enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln start overf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ clears start and the start-tail switch gate within 0.5 ns
xmk1 startb start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the class-C tail switch
xmk2 startb start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk3 start startb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak keeper
xmk4 start startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* QUIET TIMER
* About 200 ns after the handover quiet rises and the varactor's bias copy leaves its bypass.
* start holds the ramp at ground in sleep and through the start, so en clears quiet.
xmtq qramp pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about 2 uA
xmtr qramp start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctq qramp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 0.47 pF, half the supply in about 200 ns
xmq1p quietb qramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmq1n quietb qramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq2p quiet quietb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmq2n quiet quietb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends resco_handover
