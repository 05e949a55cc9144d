.subckt resco_handover vdet vref vgb nbias pb vbpd enb enn start startb quiet quietb nstart vdd vss

* GATE-BIAS REPLICA
* One 5 um finger of the core pair over 4.5 kohm gives vrep, and the comparator below holds
* vgb there. At 60 uA its level lies within about 15 mV of the class-C gate bias at tt, ss_cold
* and ff_hot. The replica carries 90 uA through the start, 60 uA once vdet passes vth and
* through the hold after the handover, then 25 uA, which puts vrep between the level at which
* the core stops sustaining and the class-C level, and only the floor pull-up is left.
xmc1 vrep vrep csrc vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ class-C replica
xrc csrc vss vss sky130_fd_pr__res_high_po w=0.35 l=4.03   $ 4.5 kohm
xmq1 vrep pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 25 uA, floor
xmq4 nqh pb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ 35 uA more through the start and the hold
xmq5 vrep preb nqh vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq2 nq pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 30 uA more while start is high
xmq3 vrep startb nq vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRE PAIR
* Once vdet passes vth the pair takes 30 uA back out of vrep.
xmfa vrep vdet nfs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfb vdd vth nfs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmft nfs nbias nsr vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 30 uA, down to the class-C level
xmf3 nsr start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START TAIL CUT
* The same threshold takes 64 uA of the start diode's 85 uA, so the start tail drops to a
* quarter for the last part of the rise and the envelope overshoots less.
xmha nstart vdet nhs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhb vdd vth nhs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmht nhs nbias nhr vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38   $ 64 uA
xmhs nhr start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS COMPARATOR
* fz rises when vgb is above vrep. fz is held low until vrep has come up, or the pull-down
* would take vgb towards a replica that is still rising.
xmg1 gd vgb ngs vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg2 fz vrep ngs vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg3 gd gd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmg4 fz gd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmg5 ngs nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA
xmr5 fz enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmy1p nrdy vrep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmy1n nrdy vrep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmy2 fz nrdy nry vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmy3 nry start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PULL-UP ENABLE
* pun is low only while pre and en are both high.
xmn1p pun pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2p pun enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1n pun pre nun vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2n nun enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULL-UP AND PULL-DOWN
* The strong pull-up and the pull-down serve the preset alone and leave with pre. The weak
* pull-up holds the floor against the OTA.
xmpu vgb fz npu vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=1.74 as=2.61 pd=13.74 ps=20.61   $ about 1 mA at 1.62 V with vgb at 1.3 V
xmpt npu pun vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.35 pd=27.48 ps=34.35   $ one series switch, so the pull-up keeps its headroom at 1.62 V
xmpw npw enn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cuts the floor in sleep
xmfl vgb fz npw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 80 uA, four times the OTA's pull
xmpd vgb fz npd vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ about 1.5 mA at full drive, vgb from vdd to vrep in a few ns
xmps npd pre npe vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pre is high in sleep too, so enb cuts it there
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
* over first drives a PMOS against a 20 uA sink. That PMOS runs at the mirror's density, so
* it switches where over crosses the comparator's balance point rather than at an
* inverter's threshold, which the comparator's gain of about 5 would have moved by 60 mV.
xmo1p overb over vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1n overb nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA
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

* PRESET HOLD
* pre is start stretched by about 25 ns. The preset keeps vgb on the class-C replica
* through that hold, so the landing does not depend on how far the fire pair had come when
* the latch tripped.
xmhq qhold pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about 2 uA
xmhr qhold start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchq qhold vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5   $ 60 fF
xmh1p holdb qhold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh1n holdb qhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh2p nh1 start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh3p preb holdb nh1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh2n preb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh3n preb holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh4p pre preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh4n pre preb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* QUIET TIMER
* About 250 ns after the handover quiet rises and the varactor's bias copy leaves its bypass.
* start holds the ramp at ground in sleep and through the start, so en clears quiet.
xmtq qramp pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about 2 uA
xmtr qramp start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctq qramp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF, half the supply in about 250 ns
xmq1p quietb qramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmq1n quietb qramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq2p quiet quietb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmq2n quiet quietb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends resco_handover
