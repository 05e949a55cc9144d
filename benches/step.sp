step: amplitude loop after a reference step down and back up
.include harness.sp

.param vref_low=0.735 vtune_set=0.9 band0_set=1 band1_set=1 band2_set=0

* STIMULUS
ven enp 0 pwl(0 0 10n 0 10.2n {vdd})
vtn vtp 0 {vtune_set}
vrf vrp 0 pwl(0 0.9 500n 0.9 501n {vref_low} 1000n {vref_low} 1001n 0.9)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vref) v(xdut.vgb) v(xdut.ta) v(xdut.tb)
tran 5p 1500n 300n 5p
let vref = v(vref)
let vgb = v(xdut.vgb)
let cored = v(xdut.ta) - v(xdut.tb)
wrdata step.txt vref vgb cored
.endc
.end
