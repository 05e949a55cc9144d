tune: output frequency at every band code, vtune 0.2 and 1.6 V
.include harness.sp

.param vtune_set=0.2 band0_set=0 band1_set=0 band2_set=0 on0=1 on1=1

* STIMULUS
ven enp 0 pwl(0 0 10n 0 10.2n {vdd})
vtn vtp 0 {vtune_set}
vrf vrp 0 0.9

* BAND CODE STEPS
* Each run holds vtune and starts from an operating point on one code, which it holds until
* 200 ns after enable. It may then turn bits 0 and 1 on, at on0 and on1, 100 ns apart. A run
* never turns a bit off, because an off cell takes its bias through the PMOS of its bias
* inverter, which passes only nanoamperes, so a cell turned off while the circuit runs keeps
* its drain and source near vlo for tens of microseconds. Nor does it turn bit 2 on, whose
* switch takes some 60 ns to land at ss_cold. Once the quiet timer has opened, a vtune step
* would move the varactors' bias copy, which takes microseconds to return.
vb0 b0l 0 pwl(0 0 {on0} 0 {on0 + 1e-9} {vdd})
vb1 b1l 0 pwl(0 0 {on1} 0 {on1 + 1e-9} {vdd})

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=8
save v(outp) v(outn) v(xdut.ta) v(xdut.tb) v(xdut.vrefq) v(vref)

* RUNS
* Codes 0, 1, 3, then 2, then 4, 5, 7, then 6, at each vtune. Each record is shifted past the
* ones before it and appended to tune.txt, so that benches/tune_windows.txt reads them as one.
compose run_vtune values 0.2 0.2 0.2 0.2 1.6 1.6 1.6 1.6
compose run_code values 0 2 4 6 0 2 4 6
compose run_on0 values 2.1e-7 1 2.1e-7 1 2.1e-7 1 2.1e-7 1
compose run_on1 values 3.1e-7 1 3.1e-7 1 3.1e-7 1 3.1e-7 1
compose run_stop values 4.1e-7 2.1e-7 4.1e-7 2.1e-7 4.1e-7 2.1e-7 4.1e-7 2.1e-7
let offset = 0
let number = 0
while number < 8
  let volts = run_vtune[number]
  let code = run_code[number]
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  let first = run_on0[number]
  let second = run_on1[number]
  let finish = run_stop[number]
  alterparam vtune_set = $&volts
  alterparam band0_set = $&bit0
  alterparam band1_set = $&bit1
  alterparam band2_set = $&bit2
  alterparam on0 = $&first
  alterparam on1 = $&second
  reset
  tran 5p $&finish 150n 10p
  let outd = v(outp) - v(outn)
  let cored = v(xdut.ta) - v(xdut.tb)
  let copy = v(xdut.vrefq) - v(vref)
  let shifted = time + const.offset
  set record = $curplot
  setplot new
  let time = {$record}.shifted
  let outd = {$record}.outd
  let cored = {$record}.cored
  let copy = {$record}.copy
  setscale time
  wrdata tune.txt outd cored copy
  unset wr_vecnames
  destroy $record
  setplot const
  let offset = offset + finish
  let number = number + 1
end
.endc
.end
