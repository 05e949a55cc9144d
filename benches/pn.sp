pn: phase-noise estimate at 1 MHz from Leeson's formula, .ac and .noise
.include harness.sp

.param vtune_set=0.9 band0_set=1 band1_set=1 band2_set=0

* STIMULUS
ven enp 0 pwl(0 0 10n 0 10.2n {vdd})
vtn vtp 0 {vtune_set}
vrf vrp 0 0.9

* TANK FIXTURE
* The same cells as in resco_top with the pair held off (vgb at 0 V) and no loop, so .ac
* sees the loaded tank without negative resistance.
xbiasq en iref2 vref enbq ennq vdd nbiasq pbq nstartq nbufq vbpdq vrefvq vloq vdd 0 resco_bias
irf2 vdd iref2 20u
xloq tqa tqb vdd resco_ind_lo
xcoreq tqa tqb tailq 0 enbq vdd 0 0 resco_core
xvarq tqa tqb vtune vref 0 resco_varactor
xbankq tqa tqb band0 band1 band2 vref vloq vdd 0 resco_bandbank
xdetq tqa tqb vdetq vbpdq vdd 0 resco_detector
xmixq tqa tqb tailq mqp mqn nbufq enbq vdd 0 resco_mixer
xlmixq mqp mqn vdd resco_ind_hi
iac tqa tqb dc 0 ac 1

* DEVICE NOISE FIXTURE
* A second core with its drains held at vdd through current sensors and its gates at a
* DC bias that gives the class-C mean current, so .noise gives the pair's and tail's noise.
vsna vdd na 0
vsnb vdd nb 0
hna sna 0 vsna 1
hnb snb 0 vsnb 1
vgn vgn 0 dc 0.8 ac 1
xcoren na nb tailn vgn vdd vdd 0 0 resco_core

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(xdut.ta) v(xdut.tb) l.xdut.xlo.la#branch l.xdut.xlo.lb#branch v(tqa) v(tqb) vsna#branch vsnb#branch v(vgn) v(sna) v(snb)

* swing, frequency and mean core current in steady class C
tran 5p 600n 430n 5p
let cored = v(xdut.ta) - v(xdut.tb)
let icore = -l.xdut.xlo.la#branch - l.xdut.xlo.lb#branch
meas tran period trig cored val=0 rise=2 targ cored val=0 rise=42 > /dev/null
meas tran swing_pp pp cored from=450n to=600n > /dev/null
meas tran icore_avg avg icore from=450n to=600n > /dev/null
let f0 = 40/period
let temp_c = @rrf[temp]
set temp_s = "$&temp_c"
let swing = swing_pp/2
set f0_s = "$&f0"
set swing_s = "$&swing"
set icore_s = "$&icore_avg"
let fn1 = f0*0.99
let fn2 = f0*1.01
set fn1_s = "$&fn1"
set fn2_s = "$&fn2"

* loaded tank
let fstart = f0*0.8
let fstop = f0*1.2
ac lin 401 $&fstart $&fstop
let z = mag(v(tqa) - v(tqb))
meas ac rp max z > /dev/null
let zq = rp/sqrt(2)
meas ac flow when z=zq rise=1 > /dev/null
meas ac fhigh when z=zq fall=1 > /dev/null
meas ac fpeak max_at z > /dev/null
let q = fpeak/(fhigh - flow)
set rp_s = "$&rp"
set q_s = "$&q"

* device noise at the class-C mean current
dc vgn 0.3 1.5 0.01
let idc = vsna#branch + vsnb#branch
meas dc vgb_avg find v(vgn) when idc=$icore_s > /dev/null
alter vgn dc = $&vgb_avg
save onoise_spectrum onoise_total inoise_spectrum inoise_total
noise v(sna, snb) vgn lin 3 $fn1_s $fn2_s
setplot noise1
let in2 = onoise_spectrum[1]^2/4
set in2_s = "$&in2"

echo "f0_hz $f0_s" > pn.txt
echo "q_loaded $q_s" >> pn.txt
echo "rp_ohm $rp_s" >> pn.txt
echo "swing_v $swing_s" >> pn.txt
echo "in2_active $in2_s" >> pn.txt
echo "temp_c $temp_s" >> pn.txt
.endc
.end
