.subckt resco_ota vdet vref vgb nbias boost enb vdd vss

* INPUT PAIR
xm1 nx vref ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong inversion, low gm for its current
xm2 vgb vdet ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOAD
xm3 nx nx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 vgb nx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
xm5 ns nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA

* SLEW BOOST
* While the timer runs, 240 uA pulls vgb straight down onto the floor, so the handover
* does not wait for the OTA to slew the compensation capacitor.
xm6 vgb boost nboost vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ switch, small drop at 240 uA
xm7 nboost nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06   $ 240 uA while the timer runs

* COMPENSATION
xcc vgb vss sky130_fd_pr__cap_mim_m3_1 w=77 l=77   $ 11.9 pF, dominant pole of the amplitude loop

* SLEEP HOLD
xm8 vgb enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ vgb at vdd while en is low

* FLOOR ON VGB
* A finger of the core pair over a scaled tail device senses vgb. Below the level at which
* that finger carries 20 uA, the pull-up turns on and holds vgb there.
xmf1 fs vgb ft vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ one finger of the core pair
xmf2 ft enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ core tail scaled to one finger
xmf3 fs fs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf4 fz fs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf5 fz nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA threshold
xmf6 vgb fz vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ outpulls the 240 uA boost
.ends resco_ota
