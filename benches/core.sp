core: differential small-signal conductance of the pair at the class-C gate bias

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* The class-C tail is switched in and the start tail is off, as after the handover. The
* gate bias is held at 1.1 V, about where the amplitude loop settles in class C.
.param vgb_set=1.1
vgb vgb 0 {vgb_set}
vsb startb 0 {vdd}
vns nstart 0 0
ven enb 0 0

* TANK DRIVE
* The inductor centre tap holds both tank nodes at vdd. 1 V differential at 810 MHz.
vta ta 0 dc {vdd} ac 0.5
vtb tb 0 dc {vdd} ac 0.5 180

xdut ta tb tail vgb enb startb nstart 0 resco_core

.control
option numdgt=8
save vta#branch vtb#branch v(tail)
op
let idc_ma = -(vta#branch + vtb#branch)*1000
let vtail_v = v(tail)
ac lin 1 810meg 810meg
let idiff = (vtb#branch - vta#branch)/2
let gneg_ms = -real(idiff)*1000
echo "idc_ma = $&op1.idc_ma"
echo "vtail_v = $&op1.vtail_v"
echo "gneg_ms = $&gneg_ms"
.endc
.end
