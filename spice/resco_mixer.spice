.subckt resco_mixer ta tb tail mp mn nbias enb vdd vss

* LO PAIR
xlo1 mp ta common vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ fully switched by 0.5 V per side, about 17 fF differential on ta-tb
xlo2 mn tb common vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ matches xlo1

* RF DEVICE
* A common-gate stage fed at its source from the tail, so its current falls while the tail
* 2fo rises. The commutated 2fo then opposes the commutated DC at fo and adds to it at 3fo.
* Keep the device small: its drain junction loads the LO pair's common node, whose 2fo
* swing pushes a capacitive current in quadrature with the LO into the pair.
xrf common vbcg rfs vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38   $ 60 uA a finger, lvt keeps vbcg low enough for the replica PMOS at 1.62 V
xcc tail rfs sky130_fd_pr__cap_mim_m3_1 w=24 l=24   $ 1.15 pF, near 1/gm at 2fo, a larger one adds tail loss and turns the drive towards quadrature
xms rfs nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=60 ad=17.4 as=17.4 pd=137.4 ps=137.4   $ 60 units of the nbuf master, 1.2 mA

* GATE BIAS
* One finger of the RF device at its own current density, over a resistor that sets the
* sink's drain at about 0.44 V.
xrn pr nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA
xrp pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ wide for a small overdrive
xrm vbcg pr vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32   $ 60 uA, saturated down to 1.62 V at ss_cold
xrc pr enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ replica off in sleep
xrr vbcg vbcg rr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one finger of xrf, 1 to 20
xrs rr vss vss sky130_fd_pr__res_high_po w=0.35 l=7   $ about 7.3 kohm
xcd vbcg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF, holds the gate against xrf's Cgs, charged in about 20 ns at enable

* LOAD TRIM
xtp mp vss sky130_fd_pr__cap_mim_m3_1 w=19.09 l=19.09   $ centres the mp-mn tank at 2.44 GHz with resco_ind_hi
xtn mn vss sky130_fd_pr__cap_mim_m3_1 w=19.09 l=19.09   $ matches xtp

* WIRE ESTIMATES
cwmp mp vss 10f   $ wire estimate
cwmn mn vss 10f   $ wire estimate
cwrf rfs vss 10f   $ wire estimate
.ends resco_mixer
