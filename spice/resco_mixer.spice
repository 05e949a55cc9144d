.subckt resco_mixer ta tb tail mp mn vbrf vss

* LO PAIR
xlo1 mp ta common vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ fully switched by 0.5 V per side, about 17 fF differential on ta-tb
xlo2 mn tb common vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ matches xlo1

* RF DEVICE
* The tail 2fo peaks shortly after the LO peaks, so the commutated 2fo partly cancels the
* commutated DC at 3fo and adds to it at fo. Against an inverted drive this costs about 6 dB
* of 3fo at mp-mn and 16 dB of fo rejection at the output.
xrf common rfgate vss vss sky130_fd_pr__nfet_01v8 w=152 l=0.15 nf=38 ad=22.04 as=23.2 pd=163 ps=171.6   $ 38 copies of the vbrf replica finger (w=4 l=0.15 at 20 uA), near threshold
xcc tail rfgate sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF, passes 94% of the tail 2fo to the gate
xrb rfgate vbrf vss sky130_fd_pr__res_high_po w=0.35 l=10   $ about 10 kohm, gate recovers in about 20 ns after a tail step

* LOAD TRIM
xtp mp vss sky130_fd_pr__cap_mim_m3_1 w=18.83 l=18.83   $ centres the mp-mn tank at 2.44 GHz with resco_ind_hi
xtn mn vss sky130_fd_pr__cap_mim_m3_1 w=18.83 l=18.83   $ matches xtp

* WIRE ESTIMATES
cwmp mp vss 10f   $ wire estimate
cwmn mn vss 10f   $ wire estimate
.ends resco_mixer
