.subckt resco_ota vdet vref vgb nbias pb vbpd enb enn start startb vdd vss

* ERROR AMPLIFIER
xm1 nx vref ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong inversion, low gm for its current
xm2 vgb vdet ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 nx nx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 vgb nx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 ns nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA

* COMPENSATION
xcc vgb vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42   $ 3.5 pF, with the gate networks a 3 MHz crossover

* SLEEP HOLD
* vgb waits at vref in sleep, below every start level, so the preset only pulls it up.
xm8 vgb enn vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE-BIAS REPLICA
* One finger of the core pair over its share of the class-C tail. The loop below holds vgb
* where the finger carries the reference current into fz: the start level while armed and
* vdet is below vth, the class-C level once vdet passes vth, and only the floor after the
* handover, when the pull-down is off and the pull-up alone keeps vgb off the floor.
xmr1 rd vgb rs vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.8 pd=5.3 ps=5.95   $ one of the pair's 80 fingers
xrr rs rsw vss sky130_fd_pr__res_high_po w=0.35 l=15.08   $ 16 kohm, the 200 ohm tail times 80
xmr2 rsw enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr3 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr4 fz rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr5 fz enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeps the pull-up off in sleep

* REFERENCE CURRENTS
xmf1 fz nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 15 uA, floor, 1.2 mA in the pair
xmf2 fz nbias nsr vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38   $ 24 uA more, class-C level, 3.1 mA at zero swing
xmf3 nsr start vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRE PAIR
* Below vth the pair adds 12.5 uA to the reference, which sets the start level.
xmfa vdd vdet nfs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfb fz vth nfs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmft nfs nbias nsr vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08   $ 12.5 uA, start level, 3.6 mA

* PULL-UP AND PULL-DOWN
* The strong pull-up serves the preset alone and leaves with start, because fz needs some
* 20 ns to rise after the handover. The weak one holds the floor against the OTA.
xmpu vgb fz npu vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74   $ about 600 uA at full drive
xmpt npu startb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmfl vgb fz vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 80 uA, four times the OTA's pull
xmpd vgb nbias npd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ 200 uA while armed
xmps npd start vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRING THRESHOLD
* vth sits 0.26 V above a replica of vdet at zero swing, about 65% of vdet's rise to vref.
xmvr vz vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ both detector devices at zero swing, 25 uA
xmvi vth pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 uA
xrvt vth vz vss sky130_fd_pr__res_high_po w=0.35 l=25.6   $ 26 kohm
xrvz vz vss vss sky130_fd_pr__res_high_po w=0.35 l=13.4   $ 14.3 kohm, 0.5 V at 35 uA like the detector's 20 kohm at 25 uA

* HANDOVER COMPARATOR
xmca cx vdet ncs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb over vref ncs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcc cx cx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcd over cx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmct ncs nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA
xmcr over enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HANDOVER LATCH
* start is set in sleep and cleared the first time vdet passes vref.
xmlp start enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln start over vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk1 startb start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the class-C tail switch
xmk2 startb start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk3 start startb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak keeper
xmk4 start startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends resco_ota
