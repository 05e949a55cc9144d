tune: output frequency at every band code, vtune 0.2 and 1.6 V
.include ../spice/resco_top.spice

* SUPPLY
vdd vdd 0 {vdd}

* CONTROL PINS
ven enp 0 pwl(0 0 10n 0 10.2n {vdd})
ren enp en 50
.param bit0=0 bit1=0 bit2=0
vtn vtp 0 pwl(0 0.2 401.7n 0.2 411.7n 1.6)
rtn vtp vtune 1k
vb0 b0p 0 pwl(0 0 2n {bit0*vdd})
rb0 b0p band0 1k
vb1 b1p 0 pwl(0 0 2n {bit1*vdd})
rb1 b1p band1 1k
vb2 b2p 0 pwl(0 0 2n {bit2*vdd})
rb2 b2p band2 1k

* REFERENCES
* iref comes from a bench mirror on its own supply, so it opens when the pin is cut.
vrf vrp 0 pwl(0 0 2n 0.9)
rrf vrp vref 1k
vbs vbs 0 {vdd}
ibs pgate 0 20u
xpd pgate pgate vbs vbs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc irs pgate vbs vbs sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
viref irs iref 0

* LOAD
clp outp 0 200f
cln outn 0 200f

xdut vdd 0 en vtune band0 band1 band2 vref iref outp outn resco_top

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=8
save v(outp) v(outn) v(xdut.ta) v(xdut.tb)

* One wake-up for each band code, vtune 0.2 V then 1.6 V. Each record is shifted by
* 700 ns a code and appended to tune.txt, so benches/tune_windows.txt reads it as one run.

alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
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

alterparam bit0=1
alterparam bit1=0
alterparam bit2=0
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

alterparam bit0=0
alterparam bit1=1
alterparam bit2=0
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

alterparam bit0=1
alterparam bit1=1
alterparam bit2=0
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

alterparam bit0=0
alterparam bit1=0
alterparam bit2=1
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

alterparam bit0=1
alterparam bit1=0
alterparam bit2=1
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

alterparam bit0=0
alterparam bit1=1
alterparam bit2=1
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

alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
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
