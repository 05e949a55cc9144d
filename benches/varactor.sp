varactor: differential tank capacitance swing at 810 MHz, vtune 0.2 to 1.6 V

* SUPPLY
vdd vdd 0 {vdd}

* CONTROL PINS
* vtune and the gate bias (vref in resco_top) come through 1 kohm, as in the
* whole-circuit benches.
.param vtune_set=0.2
vtn vtp 0 dc {vtune_set}
rtn vtp vtune 1k
vrf vrp 0 dc 0.9
rrf vrp vref 1k

* TANK DRIVE
* The tank sits at vdd, where the inductor centre tap holds it, and is driven with 1 V
* differential.
vta ta 0 dc {vdd} ac 0.5
vtb tb 0 dc {vdd} ac 0.5 180

xdut ta tb vtune vref 0 resco_varactor

.control
option numdgt=8
save vta#branch
ac lin 1 810meg 810meg
let cmax = imag(-vta#branch)/(2*pi*810e6)
alterparam vtune_set=1.6
reset
ac lin 1 810meg 810meg
let cmin = imag(-vta#branch)/(2*pi*810e6)
let swing_ff = (ac1.cmax - cmin)*1e15
echo "swing_ff = $&swing_ff"
.endc
.end
