.subckt resco_ota vdet vref vgb nbias enn vdd vss

* ERROR AMPLIFIER
xm1 nx vref ns vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2 vgb vdet ns vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm3 nx nx vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4 vgb nx vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5 ns nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ 40 uA, a loop time constant near 30 ns with the compensation

* COMPENSATION
xcc vgb vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42   $ 3.5 pF, the loop's dominant pole

* SLEEP HOLD
* vgb waits at vref in sleep, below every start level, so the preset pulls it up. At vdd
* the tail node would float near 1.4 V in sleep and its fall at enable would kick the
* mixer's RF node below ground.
xm8 vgb enn vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends resco_ota
