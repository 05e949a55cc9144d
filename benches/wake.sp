wake: enable to steady class C, start-up current, conduction angle and stress
.include harness.sp

.param vtune_set=0.9 band0_set=0 band1_set=0 band2_set=0 stored_code=3
.csparam stored_code={stored_code}

* STIMULUS
ven enp 0 pwl(0 0 50n 0 50.2n {vdd})
* vtune steps by 20 mV once the final window has passed, for Kvco at the operating point
vtn vtp 0 pwl(0 {vtune_set} 700n {vtune_set} 701n {vtune_set+0.02})
vrf vrp 0 0.9

* BAND-SELECT LOGIC
* The logic runs in Icarus through d_cosim, compiled into the run folder at the start of the
* control block. Its wrapper starts it on stored_code, left by an earlier wake, with no reset,
* so no SAR runs. This wake's count ends after the run.
vclk clkp 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aadc [clkp en fdiv] [clk_d en_d div_d] to_logic
.model search d_cosim simulation="ivlng" sim_args=["wake_logic.vvp"] delay=10p
asearch [clk_d en_d div_d] [done_d code2_d code1_d code0_d] search
.model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
adac [code0_d code1_d code2_d done_d] [b0l b1l b2l donep] to_pins
rdone donep 0 100k

* CORE PAIR REPLICAS
* Each replica follows a core device's drain, gate and source through ideal buffers, so its
* channel current comes from the model on an extracted netlist too, and nothing in the IP is
* loaded. The channel current is read, not the terminal current, because at 810 MHz the
* junction and overlap capacitance of a 200 um device carries about a tenth of the peak.
* Sizes must follow xm1 and xm2 in resco_core. The bodies sit on vss, which is ground here.
* Under mismatch sampling a replica draws its own mismatch and tracks its device only in the mean.
erg1 rg1 0 xdut.xcore.ga 0 1
erd1 rd1 0 xdut.ta 0 1
ers1 rs1 0 xdut.tail 0 1
xrm1 rd1 rg1 rs1 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=32 pd=212 ps=238
erg2 rg2 0 xdut.xcore.gb 0 1
erd2 rd2 0 xdut.tb 0 1
ers2 rs2 0 xdut.tail 0 1
xrm2 rd2 rg2 rs2 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=32 pd=212 ps=238

.control
shell iverilog -g2012 -Pwake_logic.STORED=$&stored_code -o wake_logic.vvp $ROOT/benches/wake_logic.sv $ROOT/rtl/resco_band_search.sv
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(en) v(xdut.ta) v(xdut.tb) v(xdut.vgb) v(xdut.tail) v(xdut.xcore.ga) v(xdut.xcore.gb) v(outp) v(outn) l.xdut.xlo.la#branch l.xdut.xlo.lb#branch v(xdut.start) @m.xrm1.msky130_fd_pr__nfet_01v8[id] @m.xrm2.msky130_fd_pr__nfet_01v8[id]
save v(xdut.xbank.d0) v(xdut.xbank.d1) v(xdut.xbank.d2) v(xdut.xbank.gate0) v(xdut.xbank.gate1) v(xdut.xbank.gate2) v(xdut.xbank.s0) v(xdut.xbank.s1) v(xdut.xbank.s2)
save v(xdut.mp) v(xdut.mn) v(xdut.xmix.common) v(xdut.xbuf.common) v(xdut.xvar.ga) v(xdut.xvar.gb) v(vtune)
save v(band0) v(band1) v(band2) v(donep) v(fdiv) v(vdd) v(vref) v(xdut.vrefq)

* The final window ends 650 ns after enable, well after the quiet timer has opened the varactor
* bias copy's bypass (at most about 320 ns after enable), and the vtune step follows it.
tran 5p 800n 0 5p

* WAKE AND CONDUCTION
let en = v(en)
let cored = v(xdut.ta) - v(xdut.tb)
let outd = v(outp) - v(outn)
let vgb = v(xdut.vgb)
let icore = -l.xdut.xlo.la#branch - l.xdut.xlo.lb#branch
let start = v(xdut.start)
let m1_id = @m.xrm1.msky130_fd_pr__nfet_01v8[id]
let m2_id = @m.xrm2.msky130_fd_pr__nfet_01v8[id]

* STRESS NODES
let ta = v(xdut.ta)
let tb = v(xdut.tb)
let tail = v(xdut.tail)
let core_ga = v(xdut.xcore.ga)
let core_gb = v(xdut.xcore.gb)
let bank_d0 = v(xdut.xbank.d0)
let bank_d1 = v(xdut.xbank.d1)
let bank_d2 = v(xdut.xbank.d2)
let bank_gate0 = v(xdut.xbank.gate0)
let bank_gate1 = v(xdut.xbank.gate1)
let bank_gate2 = v(xdut.xbank.gate2)
let bank_s0 = v(xdut.xbank.s0)
let bank_s1 = v(xdut.xbank.s1)
let bank_s2 = v(xdut.xbank.s2)
let mp = v(xdut.mp)
let mn = v(xdut.mn)
let mix_common = v(xdut.xmix.common)
let outp = v(outp)
let outn = v(outn)
let buffer_common = v(xdut.xbuf.common)
let var_ga = v(xdut.xvar.ga)
let var_gb = v(xdut.xvar.gb)
let vtune = v(vtune)
let vref = v(vref)
let vrefq = v(xdut.vrefq)

* BAND CODE
* The code is read from the pins from 10 ns on, after the bridges' first edges. A pin that
* moves by more than half the supply after that counts as a move.
meas tran band0_low min v(band0) from=10n
meas tran band0_high max v(band0) from=10n
meas tran band1_low min v(band1) from=10n
meas tran band1_high max v(band1) from=10n
meas tran band2_low min v(band2) from=10n
meas tran band2_high max v(band2) from=10n
meas tran done_low min v(donep) from=10n
let half = 0.5 * mean(v(vdd))
let logic_code = (band0_high gt half) + 2 * (band1_high gt half) + 4 * (band2_high gt half)
let code_moves = ((band0_high - band0_low) gt half) + ((band1_high - band1_low) gt half) + ((band2_high - band2_low) gt half)
let logic_done = done_low gt half
echo "logic_code = $&logic_code"
echo "logic_code_moves = $&code_moves"
echo "logic_done = $&logic_done"

* FO/8 AT THE LOGIC
* 20 periods of fdiv and 160 of the core from 450 ns, both in steady class C.
meas tran div_first when v(fdiv)=$&half rise=1 from=450n
meas tran div_last when v(fdiv)=$&half rise=21 from=450n
meas tran core_first when cored=0 rise=1 from=450n
meas tran core_last when cored=0 rise=161 from=450n
let div_mhz = 20 / (div_last - div_first) / 1e6
let div_ratio = (div_last - div_first) / 20 / ((core_last - core_first) / 160)
echo "div_mhz = $&div_mhz"
echo "div_ratio = $&div_ratio"

wrdata wake.txt en start cored outd vgb icore m1_id m2_id ta tb tail core_ga core_gb bank_d0 bank_d1 bank_d2 bank_gate0 bank_gate1 bank_gate2 bank_s0 bank_s1 bank_s2 mp mn mix_common outp outn buffer_common var_ga var_gb vtune vref vrefq
.endc
.end
