detector: differential tank swing at which vdet reaches the 0.9 V reference

* SUPPLY
vdd vdd 0 {vdd}

* DETECTOR BIAS
* The detector replica of resco_bias: a diode-connected PMOS fed with 20 uA.
ibp vbpd 0 20u
xmdr vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TANK DRIVE
* Each side swings about vdd, where the inductor centre tap holds the tank, with a peak
* that grows by 1.5 V/us. That is slow against the 3 ns detector and gate-coupling poles.
.param ramp=1.5e6 fo=810e6
bta sa 0 v = {vdd} + 0.5*{ramp}*time*sin(6.283185307*{fo}*time)
btb sb 0 v = {vdd} - 0.5*{ramp}*time*sin(6.283185307*{fo}*time)
rta sa ta 50
rtb sb tb 50

* LOAD
* The OTA input device on vdet, in saturation at half the OTA tail current.
xin vdd vdet ns 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
iin ns 0 10u

xdut ta tb vdet vbpd vdd 0 resco_detector

.control
option numdgt=8
save v(ta) v(tb) v(vdet)
tran 10p 1.2u 0 10p
meas tran cross when v(vdet)=0.9 rise=1 > /dev/null
let from = cross - 1.25n
let tank = v(ta) - v(tb)
meas tran peak max tank from=$&from to=$&cross > /dev/null
let swing_mv = peak*1000
echo "swing_mv = $&swing_mv"
.endc
.end
