tune: output frequency at every band code, vtune 0.2 and 1.6 V
.include harness.sp

.param band0_set=0 band1_set=0 band2_set=0

* STIMULUS
ven enp 0 pwl(0 0 10n 0 10.2n {vdd})
vtn vtp 0 pwl(0 0.2 270n 0.2 271n 1.6)
vrf vrp 0 0.9

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=8
save v(outp) v(outn) v(xdut.ta) v(xdut.tb)

* One wake-up for each band code, vtune 0.2 V then 1.6 V. Each record is shifted by
* 420 ns a code and appended to tune.txt, so benches/tune_windows.txt reads it as one run.
let code = 0
while code < 8
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  alterparam band0_set = $&bit0
  alterparam band1_set = $&bit1
  alterparam band2_set = $&bit2
  reset
  tran 5p 420n 200n 5p
  let outd = v(outp) - v(outn)
  let cored = v(xdut.ta) - v(xdut.tb)
  let shifted = time + 420n * const.code
  set record = $curplot
  setplot new
  let time = {$record}.shifted
  let outd = {$record}.outd
  let cored = {$record}.cored
  setscale time
  wrdata tune.txt outd cored
  unset wr_vecnames
  destroy $record
  setplot const
  let code = code + 1
end
.endc
.end
