pn: phase-noise estimate at 1 MHz from Leeson's formula and the low-frequency modulation terms
.include harness.sp

.param vtune_set=0.9 band0_set=1 band1_set=1 band2_set=0

* STIMULUS
* The control block turns vtp, vrp and the supply into steps after the carrier has settled.
ven enp 0 pwl(0 0 10n 0 10.2n {vdd})
vtn vtp 0 {vtune_set}
vrf vrp 0 0.9

* FIXTURES
* The fixtures run on a supply of their own, so the supply step of the transient leaves them
* alone, and each is set from the transient's operating point before its .ac or .noise.
vddf vddf 0 {vdd}
vnz nz 0 dc 0 ac 1   $ input of the .noise runs whose input-referred figure is not used
rnz nz 0 1k

* BIAS FIXTURE
* resco_bias in class C with the quiet timer done, from copies of the bench's iref mirror,
* its 1 kohm vref source and vtune's 1 kohm pin resistor.
ibsf pgf 0 20u
xpdf pgf pgf vddf vddf sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcf iref_f pgf vddf vddf sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrff vrpf 0 0.9
rrff vrpf vref_f 1k
vtnf vtpf 0 {vtune_set}
rtnf vtpf vtune_f 1k
xbiasf vddf iref_f vref_f band0 band1 band2 vddf 0 enb_f enn_f vddf nbias_f pb_f nstart_f nbuf_f vbpd_f vrefq_f vrefb_f vlo_f vddf 0 resco_bias

* TANK FIXTURE
* The cells of resco_top around the tank with the pair held off (vgb at 0 V) and no loop, so
* .ac sees the loaded tank without negative resistance. Its varactor is also the fixture of
* the gate resistors' noise: at 1 MHz the inductor holds the tank nodes at ground.
xloq tqa tqb vddf resco_ind_lo
xcoreq tqa tqb tailq 0 enb_f vddf 0 0 resco_core
xvarq tqa tqb vtune_f vrefq_f 0 resco_varactor
xbankq tqa tqb band0 band1 band2 vrefb_f vlo_f vddf 0 resco_bandbank
xdetq tqa tqb vdetq vbpd_f vddf 0 resco_detector
xmixq tqa tqb tailq mqp mqn nbuf_f enb_f vddf 0 resco_mixer
xlmixq mqp mqn vddf resco_ind_hi
iac tqa tqb dc 0 ac 1

* DEVICE NOISE FIXTURE
* A second core with its drains held at the supply through current sensors and its gates at
* the DC bias that gives the class-C mean current. The difference of the drain currents near
* fo gives Leeson's noise factor, their sum at 1 MHz the tail's and pair's low-frequency
* noise, referred to vgn.
vsna vddf na 0
vsnb vddf nb 0
hna sna 0 vsna 1
hnb snb 0 vsnb 1
hcm scm 0 poly(2) vsna vsnb 0 1 1
vgn vgn 0 dc 0.8 ac 1
xcoren na nb tailn vgn vddf vddf 0 0 resco_core

* OTA FIXTURE
* vgb held at the transient's value through a current sensor, vdet at the point of zero output
* current, so .noise referred to vdo is the input noise at the loop's operating point.
vdo vdo 0 dc 0.9 ac 1
vro vro 0 0.9
vgo vgo 0 1.1
vso vgo gbo 0
hso so 0 vso 1
xotan vdo vro gbo nbias_f 0 vddf 0 resco_ota

* DETECTOR FIXTURE
* vdet held at the transient's value through a current sensor. Each gate sits at vbpd plus its
* coupled swing at one phase of the core cycle, set through an inductor that is a short at DC
* and open at 1 MHz, so .noise still sees the 30 kohm resistors and the gate capacitance.
xdetn vddf vddf dtn vbpd_f vddf 0 resco_detector
vdn dnh 0 dc 0.9 ac 1
vsd dnh dtn 0
hsd sd 0 vsd 1
vpa pha 0 0
vpb phb 0 0
ega gha vbpd_f pha 0 1
egb ghb vbpd_f phb 0 1
lga gha xdetn.gda 1meg
lgb ghb xdetn.gdb 1meg

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* STEPS
* vref steps first, because its response is the smallest and the loop is still settling from
* the wake at ff_hot, and by 5 mV to keep that settling small against it. The loop answers
* within about 250 ns. vtune follows, whose frequency settles within about 60 ns, then the
* supply, whose slow part measure/pn.py continues past the end of the run.
let t_enable = 10n
let t_vref = 350n
let t_vtune = 650n
let t_vdd = 760n
let t_stop = 910n
let edge = 1n
let vtune0 = @vtn[dc]
let vref0 = @vrf[dc]
let vdd0 = @vdd[dc]
let vtune1 = vtune0 + 10m
let vref1 = vref0 + 5m
let vdd1 = vdd0 + 10m
let vtune_end = t_vtune + edge
let vref_end = t_vref + edge
let vdd_end = t_vdd + edge
alter @vtn[pwl] = [ 0 $&vtune0 $&t_vtune $&vtune0 $&vtune_end $&vtune1 ]
alter @vrf[pwl] = [ 0 $&vref0 $&t_vref $&vref0 $&vref_end $&vref1 ]
alter @vdd[pwl] = [ 0 $&vdd0 $&t_vdd $&vdd0 $&vdd_end $&vdd1 ]

save v(xdut.ta) v(xdut.tb) v(xdut.vgb) v(xdut.vdet) v(vref) v(vtune) v(vdd) v(xdut.vrefq) v(xdut.xvar.ga) v(xdut.xvar.gb) v(xdut.xdet.gda) v(xdut.xdet.gdb) l.xdut.xlo.la#branch l.xdut.xlo.lb#branch
* A 10 ps step halves the cost against 5 ps. Every figure of the estimate then agrees with a
* 5 ps run within 0.5%, while the carrier itself runs about 190 ppm low.
tran 10p $&t_stop 0 10p

* OPERATING POINT
* Swing, frequency, core current and loop state over the 30 whole cycles before the first step.
let cored = v(xdut.ta) - v(xdut.tb)
let icore = -l.xdut.xlo.la#branch - l.xdut.xlo.lb#branch
let window = t_vref - 50n
meas tran cycle_first when cored=0 rise=1 from=$&window > /dev/null
meas tran cycle_last when cored=0 rise=31 from=$&window > /dev/null
let period = (cycle_last - cycle_first) / 30
let f0 = 1 / period
meas tran swing_pp pp cored from=$&cycle_first to=$&cycle_last > /dev/null
meas tran icore_avg avg icore from=$&cycle_first to=$&cycle_last > /dev/null
meas tran vgb_avg avg v(xdut.vgb) from=$&cycle_first to=$&cycle_last > /dev/null
meas tran vdet_avg avg v(xdut.vdet) from=$&cycle_first to=$&cycle_last > /dev/null
meas tran gda_avg avg v(xdut.xdet.gda) from=$&cycle_first to=$&cycle_last > /dev/null
meas tran gdb_avg avg v(xdut.xdet.gdb) from=$&cycle_first to=$&cycle_last > /dev/null
let swing = swing_pp / 2
let temp_c = @rrf[temp]

* detector gate swing at 16 phases of the last cycle before the first step
let phases = 16
let swing_a = vector(phases)
let swing_b = vector(phases)
let k = 0
while k < phases
  let at_phase = cycle_last - period + k * period / phases
  meas tran gate_a find v(xdut.xdet.gda) at=$&at_phase > /dev/null
  meas tran gate_b find v(xdut.xdet.gdb) at=$&at_phase > /dev/null
  let swing_a[k] = gate_a - gda_avg
  let swing_b[k] = gate_b - gdb_avg
  let k = k + 1
end

let vgb = v(xdut.vgb)
let vdet = v(xdut.vdet)
let vref = v(vref)
let vtune = v(vtune)
let vdd = v(vdd)
let vrefq = v(xdut.vrefq)
let gate = (v(xdut.xvar.ga) + v(xdut.xvar.gb)) / 2
wrdata pn_tran.txt cored vgb vdet vref vtune vdd vrefq gate

echo "f0_hz $&f0" > pn.txt
echo "swing_v $&swing" >> pn.txt
echo "temp_c $&temp_c" >> pn.txt
echo "enable_s $&t_enable" >> pn.txt
echo "vref_step_s $&t_vref" >> pn.txt
echo "vtune_step_s $&t_vtune" >> pn.txt
echo "vdd_step_s $&t_vdd" >> pn.txt
set icore_s = "$&icore_avg"
set vgb_s = "$&vgb_avg"
set vdet_s = "$&vdet_avg"
let fstart = f0 * 0.8
let fstop = f0 * 1.2
let fn1 = f0 * 0.99
let fn2 = f0 * 1.01
set fstart_s = "$&fstart"
set fstop_s = "$&fstop"
set fn1_s = "$&fn1"
set fn2_s = "$&fn2"

save v(tqa) v(tqb) v(vgn) vsna#branch vsnb#branch v(vdo) vso#branch
save onoise_spectrum inoise_spectrum onoise_total inoise_total

* LOADED TANK
ac lin 401 $fstart_s $fstop_s
let z = mag(v(tqa) - v(tqb))
meas ac rp max z > /dev/null
let zq = rp / sqrt(2)
meas ac flow when z=zq rise=1 > /dev/null
meas ac fhigh when z=zq fall=1 > /dev/null
meas ac fpeak max_at z > /dev/null
let q = fpeak / (fhigh - flow)
echo "q_loaded $&q" >> pn.txt
echo "rp_ohm $&rp" >> pn.txt

* PAIR AND TAIL AT THE CLASS-C MEAN CURRENT
dc vgn 0.3 1.5 0.02
let idc = vsna#branch + vsnb#branch
meas dc vgn_mean find v(vgn) when idc=$icore_s > /dev/null
alter vgn dc = $&vgn_mean
noise v(sna, snb) vgn lin 3 $fn1_s $fn2_s
setplot previous
let in2 = onoise_spectrum[1]^2 / 4
echo "in2_active $&in2" >> pn.txt
noise v(scm) vgn lin 3 0.99meg 1.01meg
setplot previous
let s_tail = inoise_spectrum[1]
echo "s_tail $&s_tail" >> pn.txt

* OTA INPUT NOISE
alter vgo dc = $vgb_s
dc vdo 0.85 0.95 1m
meas dc vdo_zero find v(vdo) when vso#branch=0 > /dev/null
alter vdo dc = $&vdo_zero
noise v(so) vdo lin 3 0.99meg 1.01meg
setplot previous
let s_ota = inoise_spectrum[1]
echo "s_ota $&s_ota" >> pn.txt

* VARACTOR GATES, BIAS COPY, VTUNE AND VREF NODES
noise v(xvarq.ga) vnz lin 3 0.99meg 1.01meg
setplot previous
let s_gate_a = onoise_spectrum[1]
echo "s_gate_a $&s_gate_a" >> pn.txt
noise v(xvarq.gb) vnz lin 3 0.99meg 1.01meg
setplot previous
let s_gate_b = onoise_spectrum[1]
echo "s_gate_b $&s_gate_b" >> pn.txt
noise v(vrefq_f) vnz lin 3 0.99meg 1.01meg
setplot previous
let s_vrefq = onoise_spectrum[1]
echo "s_vrefq $&s_vrefq" >> pn.txt
noise v(vtune_f) vnz lin 3 0.99meg 1.01meg
setplot previous
let s_vtune = onoise_spectrum[1]
echo "s_vtune $&s_vtune" >> pn.txt
noise v(vref_f) vnz lin 3 0.99meg 1.01meg
setplot previous
let s_ref = onoise_spectrum[1]
echo "s_ref $&s_ref" >> pn.txt

* DETECTOR OVER THE CYCLE
* The short-circuit current noise and the output admittance of each phase, for a power
* average in measure/pn.py.
alter vdn dc = $vdet_s
echo "phase current_noise admittance" > pn_detector.txt
setplot tran1
let k = 0
while k < phases
  let offset_a = swing_a[k]
  let offset_b = swing_b[k]
  alter vpa dc = $&offset_a
  alter vpb dc = $&offset_b
  noise v(sd) vdn lin 3 0.99meg 1.01meg
  setplot previous
  let current_noise = onoise_spectrum[1]
  let admittance = onoise_spectrum[1] / inoise_spectrum[1]
  set row = "$&current_noise $&admittance"
  setplot tran1
  echo "$&k $row" >> pn_detector.txt
  let k = k + 1
end
.endc
.end
