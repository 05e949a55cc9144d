ota: error amplifier offset at a class-C gate bias

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* nbias from an NMOS diode at 20 uA, as the master of resco_bias gives it
ibn vdd nbias 20u
xmm nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AWAKE
venn enn 0 0

* INPUTS
.param vref_set=0.9
vrf vref 0 {vref_set}
vdt vdet 0 {vref_set}

* GATE BIAS
* vgb is held at a class-C level, so the sleep hold is off and the current into vgb is the
* amplifier's alone.
.param vgb_set=1.0
vgb vgb 0 {vgb_set}

xdut vdet vref vgb nbias enn vdd 0 resco_ota

.control
option numdgt=8
dc vdt 0.8 1.0 0.1m
meas dc vbal when i(vgb)=0 cross=1 > /dev/null
let below = vbal - 5m
let above = vbal + 5m
meas dc ib find i(vgb) at=$&below > /dev/null
meas dc ia find i(vgb) at=$&above > /dev/null
let offset_mv = (vbal - v(vref)[0])*1000
let gm_us = abs(ia - ib)/10e-3*1e6
echo "offset_mv = $&offset_mv"
echo "gm_us = $&gm_us"
.endc
.end
