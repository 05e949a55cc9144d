.subckt resco_bandbank ta tb band0 band1 band2 vdd vss

* BAND DRIVERS
* Each bit is inverted once to give the switch bias level (bandn) and again for the switch
* gate, so that an off switch sits at vdd with reverse-biased junctions and low Coff.
* The drivers use l=0.5 because at l=0.15 their leakage is about 110 nA at ff_hot.
xpi0 bandn0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ static, minimum width
xni0 bandn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static, minimum width
xpg0 gate0 bandn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as xpi0
xng0 gate0 bandn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xni0
xpi1 bandn1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as xpi0
xni1 bandn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xni0
xpg1 gate1 bandn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as xpi0
xng1 gate1 bandn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xni0
xpi2 bandn2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as xpi0
xni2 bandn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xni0
xpg2 gate2 bandn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as xpi0
xng2 gate2 bandn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xni0

* CELL 1X
xc0a1 d0 ta sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ 0.267 pF unit, repeated for binary matching
xc0b1 s0 tb sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xm0 d0 gate0 s0 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   $ a quarter of xm2, keeps the steps binary
xrd0 d0 bandn0 vss sky130_fd_pr__res_high_po w=0.35 l=107   $ 100 kohm, light load on the tank when off
xrs0 s0 bandn0 vss sky130_fd_pr__res_high_po w=0.35 l=107   $ as xrd0

* CELL 2X
xc1a1 d1 ta sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc1a2 d1 ta sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc1b1 s1 tb sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc1b2 s1 tb sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xm1 d1 gate1 s1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06   $ half of xm2, keeps the steps binary
xrd1 d1 bandn1 vss sky130_fd_pr__res_high_po w=0.35 l=107   $ as xrd0
xrs1 s1 bandn1 vss sky130_fd_pr__res_high_po w=0.35 l=107   $ as xrd0

* CELL 4X
xc2a1 d2 ta sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc2a2 d2 ta sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc2a3 d2 ta sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc2a4 d2 ta sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc2b1 s2 tb sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc2b2 s2 tb sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc2b3 s2 tb sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc2b4 s2 tb sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xm2 d2 gate2 s2 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5   $ about 5 ohm on, cell Q near 60 at 810 MHz
xrd2 d2 bandn2 vss sky130_fd_pr__res_high_po w=0.35 l=107   $ as xrd0
xrs2 s2 bandn2 vss sky130_fd_pr__res_high_po w=0.35 l=107   $ as xrd0

* FIXED TANK CAPACITANCE
xcfa ta tb sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5   $ 1.42 pF, centres the band set near 815 MHz with the other blocks' loads
xcfb tb ta sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5   $ as xcfa, plates swapped for symmetry
.ends resco_bandbank
