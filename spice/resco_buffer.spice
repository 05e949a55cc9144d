.subckt resco_buffer mp mn outp outn nbias vss

* PAIR
xm1 outp mp common vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ about 0.7 mA of 3fo drive from 250 mV on mp-mn
xm2 outn mn common vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ matches xm1

* TAIL
xmt common nbias vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=75 ad=22.04 as=22.04 pd=174 ps=174   $ 75 mirror units of 20 uA, 1.5 mA

* LOAD TRIM
xtp outp vss sky130_fd_pr__cap_mim_m3_1 w=17.33 l=17.33   $ centres the outp-outn tank at 2.44 GHz with resco_ind_hi and 200 fF per side
xtn outn vss sky130_fd_pr__cap_mim_m3_1 w=17.33 l=17.33   $ matches xtp

* WIRE ESTIMATES
cwop outp vss 10f   $ wire estimate
cwon outn vss 10f   $ wire estimate
.ends resco_buffer
