tone: sensitivities of the core's frequency to small tones on vref, vtune and vdd
.include harness.sp

.param vtune_set=0.9 band0_set=1 band1_set=1 band2_set=0

* STIMULUS
* The control block adds the tones once the carrier has settled, as the pn bench has it.
ven enp 0 pwl(0 0 10n 0 10.2n {vdd})
vtn vtp 0 {vtune_set}
vrf vrp 0 0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* TONES
* Three, four and five cycles in the 3 us fit window, so that the tones are orthogonal over
* it and no sum, difference or second harmonic of two of them lands on the third. The fit
* starts 150 ns after the tones, when the loop's answer to their onset has died down.
let t_tone = 380n
let t_fit = 530n
let t_stop = 3530n
let f_vref = 1meg
let f_vtune = 4meg / 3
let f_vdd = 5meg / 3
let a_vref = 2m
let a_vtune = 5m
let a_vdd = 10m
let vtune0 = @vtn[dc]
let vref0 = @vrf[dc]
let vdd0 = @vdd[dc]
alter @vrf[sin] = [ $&vref0 $&a_vref $&f_vref $&t_tone 0 ]
alter @vtn[sin] = [ $&vtune0 $&a_vtune $&f_vtune $&t_tone 0 ]
alter @vdd[sin] = [ $&vdd0 $&a_vdd $&f_vdd $&t_tone 0 ]

* The 10 ps step of the pn bench, so that both benches see the same carrier.
save v(xdut.ta) v(xdut.tb) v(vref) v(vtune) v(vdd) v(xdut.vrefq) v(xdut.xvar.ga) v(xdut.xvar.gb)
let t_save = t_fit - 20n
tran 10p $&t_stop $&t_save 10p

let cored = v(xdut.ta) - v(xdut.tb)
let vref = v(vref)
let vtune = v(vtune)
let vdd = v(vdd)
let vrefq = v(xdut.vrefq)
let gate = (v(xdut.xvar.ga) + v(xdut.xvar.gb)) / 2
wrdata tone_tran.txt cored vref vtune vdd vrefq gate

echo "vref_hz $&f_vref" > tone.txt
echo "vtune_hz $&f_vtune" >> tone.txt
echo "vdd_hz $&f_vdd" >> tone.txt
echo "fit_start_s $&t_fit" >> tone.txt
echo "fit_stop_s $&t_stop" >> tone.txt
.endc
.end
