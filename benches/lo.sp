lo: steady-state carrier, spurs, swing and supply current
.include harness.sp

.param vtune_set=0.9 band0_set=1 band1_set=1 band2_set=0

* STIMULUS
ven enp 0 pwl(0 0 10n 0 10.2n {vdd})
vtn vtp 0 {vtune_set}
vrf vrp 0 0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(outp) v(outn) v(xdut.ta) v(xdut.tb) v(xdut.tail) v(xdut.xcore.ga) v(xdut.xcore.gb) v(xdut.xvar.ga) v(xdut.xvar.gb) v(vtune) vdd#branch viref#branch
tran 5p 800n 580n 5p
let outd = v(outp) - v(outn)
let cored = v(xdut.ta) - v(xdut.tb)
let idd = -vdd#branch + viref#branch
let stress_m1_vds = v(xdut.ta) - v(xdut.tail)
let stress_m1_vgd = v(xdut.xcore.ga) - v(xdut.ta)
let stress_m1_vgs = v(xdut.xcore.ga) - v(xdut.tail)
let stress_m2_vds = v(xdut.tb) - v(xdut.tail)
let stress_m2_vgd = v(xdut.xcore.gb) - v(xdut.tb)
let stress_m2_vgs = v(xdut.xcore.gb) - v(xdut.tail)
let stress_var_a = v(xdut.xvar.ga) - v(vtune)
let stress_var_b = v(xdut.xvar.gb) - v(vtune)
wrdata lo.txt outd cored idd stress_m1_vds stress_m1_vgd stress_m1_vgs stress_m2_vds stress_m2_vgd stress_m2_vgs stress_var_a stress_var_b
.endc
.end
