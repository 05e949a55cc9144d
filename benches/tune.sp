tune: output frequency at every band code, vtune 0.2 and 1.6 V
.include harness.sp

.param band0_set=0 band1_set=0 band2_set=0

* STIMULUS
ven enp 0 pwl(0 0 10n 0 10.2n {vdd})
vtn vtp 0 pwl(0 0.2 401.7n 0.2 411.7n 1.6)
vrf vrp 0 0.9

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=8
save v(outp) v(outn) v(xdut.ta) v(xdut.tb)

* One wake-up for each band code, vtune 0.2 V then 1.6 V. Each record is shifted by
* 700 ns a code and appended to tune.txt, so benches/tune_windows.txt reads it as one run.

alterparam band0_set=0
alterparam band1_set=0
alterparam band2_set=0
reset
tran 5p 700n 250n 5p
let outd = v(outp) - v(outn)
let cored = v(xdut.ta) - v(xdut.tb)
let shifted = time + 0n
set record = $curplot
setplot new
let time = {$record}.shifted
let outd = {$record}.outd
let cored = {$record}.cored
setscale time
wrdata tune.txt outd cored
unset wr_vecnames

alterparam band0_set=1
alterparam band1_set=0
alterparam band2_set=0
reset
tran 5p 700n 250n 5p
let outd = v(outp) - v(outn)
let cored = v(xdut.ta) - v(xdut.tb)
let shifted = time + 700n
set record = $curplot
setplot new
let time = {$record}.shifted
let outd = {$record}.outd
let cored = {$record}.cored
setscale time
wrdata tune.txt outd cored
unset wr_vecnames

alterparam band0_set=0
alterparam band1_set=1
alterparam band2_set=0
reset
tran 5p 700n 250n 5p
let outd = v(outp) - v(outn)
let cored = v(xdut.ta) - v(xdut.tb)
let shifted = time + 1400n
set record = $curplot
setplot new
let time = {$record}.shifted
let outd = {$record}.outd
let cored = {$record}.cored
setscale time
wrdata tune.txt outd cored
unset wr_vecnames

alterparam band0_set=1
alterparam band1_set=1
alterparam band2_set=0
reset
tran 5p 700n 250n 5p
let outd = v(outp) - v(outn)
let cored = v(xdut.ta) - v(xdut.tb)
let shifted = time + 2100n
set record = $curplot
setplot new
let time = {$record}.shifted
let outd = {$record}.outd
let cored = {$record}.cored
setscale time
wrdata tune.txt outd cored
unset wr_vecnames

alterparam band0_set=0
alterparam band1_set=0
alterparam band2_set=1
reset
tran 5p 700n 250n 5p
let outd = v(outp) - v(outn)
let cored = v(xdut.ta) - v(xdut.tb)
let shifted = time + 2800n
set record = $curplot
setplot new
let time = {$record}.shifted
let outd = {$record}.outd
let cored = {$record}.cored
setscale time
wrdata tune.txt outd cored
unset wr_vecnames

alterparam band0_set=1
alterparam band1_set=0
alterparam band2_set=1
reset
tran 5p 700n 250n 5p
let outd = v(outp) - v(outn)
let cored = v(xdut.ta) - v(xdut.tb)
let shifted = time + 3500n
set record = $curplot
setplot new
let time = {$record}.shifted
let outd = {$record}.outd
let cored = {$record}.cored
setscale time
wrdata tune.txt outd cored
unset wr_vecnames

alterparam band0_set=0
alterparam band1_set=1
alterparam band2_set=1
reset
tran 5p 700n 250n 5p
let outd = v(outp) - v(outn)
let cored = v(xdut.ta) - v(xdut.tb)
let shifted = time + 4200n
set record = $curplot
setplot new
let time = {$record}.shifted
let outd = {$record}.outd
let cored = {$record}.cored
setscale time
wrdata tune.txt outd cored
unset wr_vecnames

alterparam band0_set=1
alterparam band1_set=1
alterparam band2_set=1
reset
tran 5p 700n 250n 5p
let outd = v(outp) - v(outn)
let cored = v(xdut.ta) - v(xdut.tb)
let shifted = time + 4900n
set record = $curplot
setplot new
let time = {$record}.shifted
let outd = {$record}.outd
let cored = {$record}.cored
setscale time
wrdata tune.txt outd cored
unset wr_vecnames
.endc
.end
