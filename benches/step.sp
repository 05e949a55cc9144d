step: amplitude loop after a reference step down and back up
.include harness.sp

.param vref_low=0.735 vtune_set=0.9 band0_set=1 band1_set=1 band2_set=0

* STIMULUS
* vref steps down at 400 ns, after the quiet timer has opened the varactor copy's bypass (at
* most about 320 ns after enable), because until then the pin carries the copy's 57 pF and
* its edge would take some 60 ns. Each step then holds for 450 ns, which leaves the slow
* tail of vgb under 1% of its move at the end.
ven enp 0 pwl(0 0 10n 0 10.2n {vdd})
vtn vtp 0 {vtune_set}
vrf vrp 0 pwl(0 0.9 400n 0.9 401n {vref_low} 850n {vref_low} 851n 0.9)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vref) v(xdut.vgb) v(xdut.ta) v(xdut.tb)

* A 20 ps step moves the overshoot by under 0.1% against a 5 ps step, and the envelope that
* the squegging count reads keeps over 60 points a core cycle.
tran 5p 1300n 300n 20p
let vref = v(vref)
let vgb = v(xdut.vgb)
let cored = v(xdut.ta) - v(xdut.tb)
wrdata step.txt vref vgb cored
.endc
.end
