.subckt resco_detector ta tb vdet vbpd vdd vss

* PEAK DETECTOR
xmda vdet gda vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ 12.5 uA at zero swing, set by the replica
xmdb vdet gdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* GATE COUPLING
xcda ta gda sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ 28 fF against about 13 fF of gate, sets the swing at 1 V
xcdb tb gdb sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xrda gda vbpd vss sky130_fd_pr__res_high_po w=0.35 l=29.2   $ 30 kohm, gates settle within 5 ns of enable, corner near 130 MHz
xrdb gdb vbpd vss sky130_fd_pr__res_high_po w=0.35 l=29.2

* LOAD
xcdet vdet vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ 75 fF, with rbleed a 50 MHz pole
xrbl vdet vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6   $ 20 kohm, 0.5 V at zero swing
.ends resco_detector
