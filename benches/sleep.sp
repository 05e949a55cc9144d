sleep: supply and reference current with enable low, after a wake
.include harness.sp

.param vtune_set=0.9 band0_set=1 band1_set=1 band2_set=0

* STIMULUS
ven enp 0 pwl(0 0 10n 0 10.2n {vdd} 400n {vdd} 400.2n 0)
vtn vtp 0 {vtune_set}
vrf vrp 0 0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save vdd#branch viref#branch
tran 1n 20400n 0 1n
let idd = -vdd#branch + viref#branch
wrdata sleep.txt idd
.endc
.end
