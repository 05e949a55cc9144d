.subckt resco_core ta tb tail vgb enb boost vss

* CROSS-COUPLED PAIR
xm1 ta ga tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22   $ reaches the class-C current with its gates held near threshold
xm2 tb gb tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* GATE DIVIDERS
xcca tb ga sky130_fd_pr__cap_mim_m3_1 w=14 l=14    $ with cga and Cgs, gate swing about half the drain swing
xccb ta gb sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcga ga vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8     $ divider bottom
xcgb gb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrba ga vgb vss sky130_fd_pr__res_high_po w=0.35 l=2.24   $ 3 kohm, gate pole above 60 MHz at ss_cold
xrbb gb vgb vss sky130_fd_pr__res_high_po w=0.35 l=2.24

* TAIL
xmt tail enb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74   $ about 70 ohm in class C, keeps the envelope pole stable
xmts tail boost ntb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ start tail, adds about 4 mA while the boost timer runs
xmte ntb enb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ cuts the start tail in sleep, when boost is high
xct tail vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45   $ 4.1 pF, holds the tail in class C and turns its 2fo towards quadrature with the LO

* KICK
xck ta enb sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ 75 fF, about 20 mV step on the tank when en rises

* WIRE ESTIMATES
cwta ta vss 20f    $ wire estimate
cwtb tb vss 20f    $ wire estimate
cwtail tail vss 10f   $ wire estimate
cwvgb vgb vss 10f  $ wire estimate
.ends resco_core
