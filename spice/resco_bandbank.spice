.subckt resco_bandbank ta tb band0 band1 band2 vref vlo vdd vss

* BAND DRIVERS
* The switch gate follows its pin through two inverters. The drain and source bias comes
* from a third inverter between the vref rail and vlo, so an off switch sits at mid-rail: its
* gate-drain voltage stays near 1.4 V at the tank swing, with its junctions reverse-biased.
* An on switch sits at vlo, about 8% of vdd, so that its gate-source and gate-drain voltages
* stay under 1.95 V at the 1.98 V supply.
* The drivers use l=0.5 because at l=0.15 their leakage is about 110 nA at ff_hot.
xpi0 bandx0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ static, minimum width
xni0 bandx0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg0 gate0 bandx0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xng0 gate0 bandx0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb0 bandn0 gate0 vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ a few kohm from 0.9 V, small against the bias resistors
xnb0 bandn0 gate0 vlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1 bandx1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni1 bandx1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg1 gate1 bandx1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xng1 gate1 bandx1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1 bandn1 gate1 vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 bandn1 gate1 vlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2 bandx2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni2 bandx2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg2 gate2 bandx2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xng2 gate2 bandx2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2 bandn2 gate2 vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 bandn2 gate2 vlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CELL 1X
xc0a1 d0 ta sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ 0.267 pF unit, repeated for binary matching
xc0b1 s0 tb sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xm0 d0 gate0 s0 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   $ a quarter of xm2, keeps the steps binary
xrd0 d0 bandn0 vss sky130_fd_pr__res_high_po w=0.35 l=35.2   $ 36 kohm, 40 ns against the 4X cell, about 2% of the tank loss
xrs0 s0 bandn0 vss sky130_fd_pr__res_high_po w=0.35 l=35.2   $ as xrd0

* CELL 2X
xc1a1 d1 ta sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc1a2 d1 ta sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc1b1 s1 tb sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xc1b2 s1 tb sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4   $ unit
xm1 d1 gate1 s1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06   $ half of xm2, keeps the steps binary
xrd1 d1 bandn1 vss sky130_fd_pr__res_high_po w=0.35 l=35.2   $ as xrd0
xrs1 s1 bandn1 vss sky130_fd_pr__res_high_po w=0.35 l=35.2   $ as xrd0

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
xrd2 d2 bandn2 vss sky130_fd_pr__res_high_po w=0.35 l=35.2   $ as xrd0
xrs2 s2 bandn2 vss sky130_fd_pr__res_high_po w=0.35 l=35.2   $ as xrd0

* FIXED TANK CAPACITANCE
xcfa ta tb sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9   $ 1.16 pF, centres the band set with the other blocks' extracted loads
xcfb tb ta sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9   $ as xcfa, plates swapped for symmetry
.ends resco_bandbank
