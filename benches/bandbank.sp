bandbank: binary weighting of the band bank at 810 MHz

* SUPPLY
vdd vdd 0 {vdd}

* CONTROL PINS
* The band pins and vref come through 1 kohm, as in the whole-circuit benches.
.param band0_set=0 band1_set=0 band2_set=0
vb0 b0p 0 {band0_set*vdd}
rb0 b0p band0 1k
vb1 b1p 0 {band1_set*vdd}
rb1 b1p band1 1k
vb2 b2p 0 {band2_set*vdd}
rb2 b2p band2 1k
vrf vrp 0 dc 0.9
rrf vrp vref 1k
* The low rail, as resco_bias makes it: 8% of vdd.
vlo vlo 0 {0.08*vdd}

* TANK DRIVE
* The tank sits at vdd, where the inductor centre tap holds it, and is driven with 1 V
* differential.
vta ta 0 dc {vdd} ac 0.5
vtb tb 0 dc {vdd} ac 0.5 180

xdut ta tb band0 band1 band2 vref vlo vdd 0 resco_bandbank

.control
option numdgt=8
save vta#branch

* Codes 0, 1, 2 and 4, in that order.
ac lin 1 810meg 810meg
let cband = imag(-vta#branch)/(2*pi*810e6)
alterparam band0_set=1
reset
ac lin 1 810meg 810meg
let cband = imag(-vta#branch)/(2*pi*810e6)
alterparam band0_set=0
alterparam band1_set=1
reset
ac lin 1 810meg 810meg
let cband = imag(-vta#branch)/(2*pi*810e6)
alterparam band1_set=0
alterparam band2_set=1
reset
ac lin 1 810meg 810meg
let cband = imag(-vta#branch)/(2*pi*810e6)

let step1_ff = (ac2.cband - ac1.cband)*1e15
let step2_ff = (ac3.cband - ac1.cband)*1e15
let step4_ff = (ac4.cband - ac1.cband)*1e15
let code0_pf = ac1.cband*1e12
let step_ratio = step4_ff/step1_ff
echo "code0_pf = $&code0_pf"
echo "step1_ff = $&step1_ff"
echo "step2_ff = $&step2_ff"
echo "step4_ff = $&step4_ff"
echo "step_ratio = $&step_ratio"
.endc
.end
