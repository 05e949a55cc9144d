.subckt resco_core ta tb tail vgb enb startb nstart vss

* CROSS-COUPLED PAIR
* Wide fingers keep the peak overdrive small, so the current pulses stay near 140 degrees
* for a gate swing of about 0.7 of the drain swing.
xm1 ta ga tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=32 pd=212 ps=238   $ 5 um fingers
xm2 tb gb tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=32 pd=212 ps=238

* GATE DIVIDERS
xcca tb ga sky130_fd_pr__cap_mim_m3_1 w=21 l=21    $ with cga and Cgs, gate swing about 0.7 of the drain swing
xccb ta gb sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcga ga vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8     $ divider bottom
xcgb gb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrba ga vgb vss sky130_fd_pr__res_high_po w=0.35 l=2.24   $ 3 kohm, gate pole near 45 MHz
xrbb gb vgb vss sky130_fd_pr__res_high_po w=0.35 l=2.24

* CLASS-C TAIL
* About 200 ohm lifts the tail node to 0.5 V in class C, which lowers the gate-drain
* voltage by as much, and keeps the envelope pole in the left half plane. It joins when the
* handover latch clears start, so that the start current is the start tail's alone.
xrt1 tail ts vss sky130_fd_pr__res_high_po w=5.73 l=5.77   $ 400 ohm, two in parallel halve the current density
xrt2 tail ts vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xmt ts startb vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=9.6 pd=63.5 ps=71.4   $ about 8 ohm on
xct tail vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38   $ 2.9 pF

* START TAIL
* 66 copies of the start diode in resco_bias give 5.5 mA on code 0 to 6.8 mA on code 7 at
* tt. At ss and 1.62 V the tail node is still low in the first ns of the start, so this much
* is needed there to keep the start current above twice the class-C current. The latch turns it off at its gate, in resco_bias,
* because a source switch would take some 50 mV of its gate drive.
xmts tail nstart vss vss sky130_fd_pr__nfet_01v8 w=330 l=0.3 nf=66 ad=47.85 as=50.75 pd=348.7 ps=368.8   $ 5 um fingers as the diode

* KICK
xck ta enb sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ 75 fF, about 20 mV step on the tank when en rises

.ends resco_core
