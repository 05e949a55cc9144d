# RESCO

RESCO is a 2.4 GHz local-oscillator IP for a duty-cycled ISM radio on SKY130. A class-C LC VCO near 810 MHz is tripled to 2400 to 2483.5 MHz by a single-balanced mixer. The fundamental on the tank switches the mixer's LO pair, and the second harmonic at the cross-coupled pair's common node drives its RF device. The radio sleeps between packets, so the figure the design is built around is wake-up: the carrier is usable within 400 ns of enable.

The start-up scheme follows the class-C VCO with a class-AB start and a 2fo-driven tripler in *Design of a class-C VCO using a frequency tripler to reach 17.8 to 19.19 GHz* (Tabriz Journal of Electrical Engineering, vol. 48, no. 4), abstract.

Everything is hand-written SPICE in the kit's 1.8 V MOS, its MOS varactor, cap_mim_m3_1 and res_high_po, one cell a file under `spice/`. The inductors are lumped models. The core, the varactor, the band bank, the detector, the OTA and the start controller (resco_handover) are drawn, and the whole-circuit benches simulate them from their extracted netlists.

A band-select search picks one of eight bands. A transistor-level divider gives fo/8, and synthesisable SystemVerilog counts it against a 32 MHz reference clock, runs a three-trial SAR once after reset and then moves the stored band code by one step at most between wakes. A Verilog-A baseband model, fitted to the whole circuit at each corner, runs the long duty-cycled sequences and the logic's bench.

## Operation

In sleep, en is low. The iref switch in resco_bias is open, every mirror gate is grounded, the OTA holds vgb at vref, and the band switches sit at their static levels, so only leakage flows. The bench's reference stays connected through sleep, and so do the two copies of vref that bias the varactor and the band bank.

When en rises, a 75 fF kick puts about 20 mV across the tank and the core starts in class AB. resco_handover runs the start:

- A start tail of 66 mirror units carries two to three times the class-C current while the resistive class-C tail is switched off. The class-C current grows by about 3% of code 3's with each step of the band code, so the start diode takes 84 uA (tt) plus 2.6 uA for each step, from units that the band pins switch, and the ratio holds on every band. The diode and every other PMOS source hang on pb, whose master runs at 100 uA so that they are at their currents within a few ns of enable at every corner.
- A comparator against a diode-connected replica of one pair finger presets vgb. The replica carries 90 uA through the start (a start level above class C), 60 uA once vdet has made about two thirds of its rise (the class-C level), and 25 uA after the preset (the floor). At 60 uA it lies within about 15 mV of the class-C gate bias at tt, ss_cold and ff_hot. The comparator's pull-down waits until the replica has come up.
- At the same threshold a second pair takes three quarters of the start diode's current, so the last part of the rise is slower and the envelope overshoots less.
- A handover comparator trips when vdet first reaches vref. A PMOS against a mirror sink squares its output, so the latch trips at the comparator's balance point. The latch cuts the start tail at its gate and joins the 200 ohm class-C tail.
- The preset holds vgb on the class-C level for about 25 ns after the handover, then only the five-transistor OTA and a floor pull-up act on vgb.
- About 250 ns after the handover a quiet timer opens the bypasses of the varactor's bias copy (below). en falling clears it, so every wake starts with the bypasses closed.

No timer decides the handover, and it happens once per wake. The floor sits between the sustain level and the class-C level at every corner and is not reached in normal operation. The amplitude loop then holds the swing where vdet equals vref, with vgb below the pair's effective threshold, so each device conducts for about 170 degrees of the cycle.

The detector's PMOS gates are AC-coupled and biased from a replica at the same current density, so vdet rises from zero swing and vref sets the swing. The varactor gates take their bias through 4 kohm from vrefq, a copy of vref through 133 kohm into 40 pF, so that vref's noise reaches them filtered near 30 kHz. The start pumps about 0.25 pC into the varactor gates as the swing builds, far more than the copy could take within 20 ppm, so a low-threshold transmission gate bypasses the 133 kohm in sleep and through the start, until the quiet timer opens it. The off band switches take their bias through 36 kohm from vrefb, a 1 kohm, 2 pF copy of vref of their own, so a band cell switching never touches vrefq. An on band switch has its drain and source on vlo, a rail at 8% of vdd, so that its gate stays under 1.95 V at the top of the supply range.

The mixer's RF device is a common-gate stage whose source is AC-coupled from the tail, so its 2fo drive is in anti-phase with the LO peaks. The fo terms of the commutated DC and of the commutated 2fo then cancel and the 3fo terms add.

The divider takes ta through a small MIM into a self-biased inverter, with an equal dummy on tb, and divides by 8 in three TSPC stages behind an enable header. The band-select logic counts its output over 128 reference cycles (4 us) with vtune at 0.9 V. After reset its SAR tries code 4, then the next bits, rounding towards the higher band, and is done 14.1 us after enable. At every later wake it counts once at the stored code and, where the count shows the target outside the band's reach, moves the code by one after en falls, so the carrier never sees a code change.

## Block diagram

```
                 vtune        band[2:0]
                   |              |
   L_lo 10 nH  +---+----------+---+-------+
   tap at vdd  | varactor     band bank   |    ta / tb  (fo, differential)
               +------------+-------------+
                            |
   en --> bias --> core  (cross-coupled NMOS, AC-coupled gates)
   iref    |  nstart |  gates <- vgb           tail node (2fo, Ctail)
   vref    |  startb |                               |
           |   ta/tb +--> detector --> vdet          |
           |         |                  |            |
           |         |  vref --> OTA <--+ (preset, handover latch)
           |         |            |                  |
           |         |            +--> vgb           |
           |         +--> mixer LO pair    mixer RF device (common gate)
           |                    mp / mn (3fo, L_hi 10 nH, Q 8)
           +------------------> buffer --> outp / outn (3fo, L_hi 10 nH, 200 fF a side)

   ta --> divider /8 --> fdiv --> band-select logic <-- clk_ref 32 MHz, rst_n, en, target
                                        |
                                        +--> code[2:0] --> band0..band2
```

## Results

The datasheet, `doc/datasheet.md`, holds every figure of the specification at each corner, each naming its run and whether it comes from the model, the schematic or the extracted layout, with the timing of a wake-up and of the band search, the phase-noise estimate term by term, the sensitivities and the main curves. The table below is a summary of the same CI run (`bash .ci/run` on a clean clone of commit d119153, `signoff run signoff/resco.toml`), with the tune bench at tt from `signoff sim signoff/resco.toml tune --corner tt` on the same circuit: in that CI run the tune run at tt reached the bench's former 30-minute time-out while `make bands` and `make crossings` shared the machine. The whole-circuit benches simulate the core, varactor, band bank, detector, OTA and start controller from their extracted layouts (wiring capacitance, no wire resistance) and the mixer, buffer, bias, divider and inductors from their schematics, so signoff labels their rows "on the schematic". Phase noise is an estimate.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| tuning: lowest and highest output frequency, least overlap | 2.4 GHz or less, 2.4835 GHz or more, 10 MHz or more | 2.252 to 2.622 GHz, 54.1 MHz | 2.160 to 2.510 GHz, 35.4 MHz | 2.351 to 2.743 GHz, 74.8 MHz | met |
| wake-up, band-select logic active (wake_up; stretch 200 ns) | 400 ns or less | 94 ns | 90 ns | 97 ns | met, stretch met |
| start current over class C, code 3 at vtune 0.9 V (start_current) | 2 or more | 2.67 | 2.23 | 2.51 | met |
| start current over class C, code 7 at vtune 0.2 V (start_current_bottom, own row) | 2 or more | 2.40 | 2.07 | 2.29 | met |
| phase noise at 1 MHz, estimate (stretch -115 at tt) | -108 dBc/Hz or less | -100.4 | -106.1 | -101.7 | **missed, pending**; stretch missed |
| fo and 2fo spurs, worse band edge | -30 dBc or less | -43.6, -55.8 | -34.8, -48.7 | -44.0, -56.2 | met; 8 mismatch samples at tt: -43.2, -54.0 worst |
| output swing, lower band edge | 250 mV or more | 817 mV | 418 mV | 752 mV | met |
| supply current (tt) and sleep current at 85 C | 9 mA, 2000 nA or less | 5.57 mA, 112 nA | 44 nA | 1056 nA | met |
| loop overshoot after a vref step, squegging | 20% or less, none | 1.1%, 0 | 0.9%, 0 | 1.8%, 0 | met |
| Verilog-A model against transistors, at four compared points (codes 1, 2, 3 and 6) (model_agreement) | 0.3% or less | 0.167% | 0.165% | 0.164% | met |
| logic bench failures, unknown outputs after reset (RTL) | 0 | 0, 0 | | | met |
| flow: setup and hold slack at slow and fast with 5% derate, routing violations | 0 or more, 0 | 1.24 ns, 0.110 ns, 0 | | | met |
| own rows: conduction angle, start and steady stress, divider ratio, code held, model band set | see the datasheet | met | met | met | met |

Every row of the specification is met at the three CI corners except phase_noise, so the verdict is SIGNOFF OPEN, and each drawn cell's own configuration gives SIGNOFF PASS. The phase-noise estimate now carries every term that moves the tank, and the detector's term (-100.5 dBc/Hz at tt, an upper bound) is what misses; the earlier -117.8 was Leeson's term alone.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| en | input | CMOS | high runs, low cuts every current; its rising edge kicks the tank and starts the handover |
| vtune | input | 0.2 to 1.6 V | varactor wells |
| band0 to band2 | input | CMOS, static | band code, binary; each set bit adds capacitance and start current, so code 0 is the highest band |
| vref | input | 0.9 V | amplitude reference, and through a 1 kohm, 2 pF filter the bias of the varactor gates and the off band switches, so it must stay up through sleep; its noise reaches the frequency at about 30 MHz/V |
| iref | input | 20 uA into the pin | bias reference, may stay connected in sleep; an enable-gated switch in resco_bias opens it |
| outp, outn | output | vdd +- 0.45 V | tripled carrier into 200 fF a side |
| fdiv | output | CMOS | fo/8 from the divider for the band-select logic, low in sleep |

## Cells

| Cell | Contents |
|---|---|
| resco_core | cross-coupled 200 um NMOS pair with capacitive gate dividers and 3 kohm bias resistors to vgb, 200 ohm poly class-C tail with its switch on startb, 66-finger start tail on nstart, 2.9 pF Ctail, kick capacitor from enb to ta |
| resco_varactor | two 200-unit cap_var_hvt arrays, AC-coupled through 7.3 pF a side, gates biased from vrefq through 4 kohm, wells on vtune |
| resco_bandbank | three binary MIM-switch-MIM cells with their drivers, switch drain and source biased at vrefb when off and at vlo when on through 36 kohm, and the fixed tank MIM |
| resco_detector | two-PMOS peak detector with AC-coupled gates biased at vbpd through 30 kohm, 20 kohm and 75 fF load |
| resco_ota | five-transistor OTA at 40 uA with 3.5 pF compensation and its sleep hold at vref |
| resco_handover | the start controller: class-C replica with its three current levels, preset comparator with its replica-ready gate, one-switch pull-up, pull-down and floor pull-up, fire pair and start-tail cut on the firing threshold, handover comparator with its full-swing stage, latch, preset hold and quiet timer |
| resco_mixer | LO pair on ta and tb, common-gate RF device AC-coupled from the tail with its own current sink and gate-bias replica, trim MIM at mp and mn |
| resco_buffer | differential pair from mp and mn, 1.5 mA mirrored tail, trim MIM at outp and outn |
| resco_bias | enable buffer, iref master with its transmission-gate switch, enable kicks, PMOS mirror at 100 uA, start diode with its band-weighted units and latch switch, output-path master, the bank's copy of vref (vrefb), the varactor's filtered copy (vrefq) with its bypass, vlo divider, detector replica |
| resco_ind_lo, resco_ind_hi | lumped centre-tapped inductors, 10 nH differential, Q 10 at 810 MHz and Q 8 at 2.44 GHz |
| resco_divider | AC-coupled self-biased inverter on ta with an equal dummy on tb, three TSPC divide-by-2 stages behind an enable header, NOR output held low in sleep (`doc/divider.md`) |
| resco_top | wiring only |
| resco_band_search | the band-select logic, synthesisable SystemVerilog under `rtl/`, counts fdiv against a 32 MHz reference clock and holds the band code through sleep (`doc/logic.md`) |
| resco_model | the Verilog-A baseband model under `model/`, fitted per corner (`doc/model.md`) |

## Running it

The project needs these tools on the PATH: ngspice 45 with its XSPICE code models, OpenVAF (the model), Icarus Verilog 13 (the logic's benches, also inside ngspice through d_cosim), Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's flow), Magic 8.3 with the sky130A PDK under `$PDK_ROOT`, KLayout with its Python module in `$PYTHON_EXE` (the flow and the layout picture), make, Python 3.11 with venv, and `signoff`, the project's sign-off command. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine two commands set the project up: `make setup` (a virtual environment in `build/venv` with the packages in `requirements.txt`) and `make extracted model` (the drawn cells' GDS and extracted netlists, and the compiled model). Every command below also does its own set-up.

- `make test` runs the Python tests of the measurement code, builds and extracts the drawn cells, runs `signoff run signoff/resco.toml`, then each drawn cell's own configuration. CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.
- `make sim BENCH=wake CORNER=ss_cold` runs one bench at one corner.
- `make layout` builds the GDS of every drawn cell into `build/layout/`, and `make extracted` the folded netlists that the benches use.
- `make crossings` runs the supply, temperature and passives crossings (see below).
- `make bands` runs the wake bench on every band code, outside CI (33 runs, about 10 CPU hours), for the start ratio and the start peaks on every band: every code at vtune 0.2 V at tt, ss_cold and ff_hot, where class C needs the most current, codes 0 and 7 at 1.6 V at ss_cold, and codes 0 and 1 at 0.9 and 1.6 V at ff_hot (`crossings/resco_bands.toml`).
- `make plots` runs the lo and wake benches at tt and writes the PNGs in `doc/`, with the model's tuning curves from the committed cards.
- `make model` compiles the Verilog-A model, `make model-cards` fits the cards in `model/cards/` again (about 11 CPU minutes a corner), and `make model-sequence` runs 1000 wake-ups on the model and plots a few.
- `make flow` takes the band-select logic through OpenROAD-flow-scripts on sky130hd into `build/flow/` and prints its slack and violations.
- `make sar CORNER=tt` runs the SAR after reset on the whole circuit at one corner, outside CI (about 45 minutes).
- `make tone` runs the tone bench and the pn bench at tt, ss_cold and ff_hot, outside CI (about 15 CPU minutes a corner), and writes `doc/tone.md`.

The CI run behind the figures (commit d119153) shared this 8-core machine with `make bands` and `make crossings`, so its times are no clean measure: `signoff run signoff/resco.toml` spent 77 minutes on the rows. On this machine one whole-circuit run takes, in ngspice's processor time, about 17 minutes for wake, 21 for tune and 20 for pn, so those three benches carry a time-out of an hour in `signoff/resco.toml`. Each lo mismatch sample takes about as long as lo at tt.

## Benches

Each bench under `benches/` is a plain ngspice deck around `resco_top`, sharing `benches/harness.sp`. It drives vdd from `{vdd}`, feeds en, the band pins, vtune and vref through a source impedance with real edges, takes iref from a PMOS mirror on a bench supply that stays connected in sleep, and loads outp and outn with 200 fF each. The Python under `measure/` reads what the deck writes and prints the figures.

| Bench | Figures | What it does |
|---|---|---|
| lo | ratio, fo_dbc, f2o_dbc, swing_mv, idd_ma, stress_*, code and vtune per edge | a command bench (`python3 -m measure.lo_search`): short survey wakes find the band code and vtune that put the output within 5 MHz of 2.400 GHz and of 2.4835 GHz, then one 250 ns run per edge, measured over its last 100 ns; it reports the lower swing, the worse spurs and stress, and the higher current |
| tune | low_ghz, high_ghz, overlap_mhz, vrefq_mv, vrefq_ppm | eight runs, each from an operating point at vtune 0.2 or 1.6 V, turning bank bits on only (see doc/failures.md), measured over the windows in `benches/tune_windows.txt`; it prints the varactor bias copy's distance from vref at the end of each run |
| wake | wake_ns, env_overshoot_db, start_ratio, conduction_deg, preset_mv, copy_mv, copy_ppm, kvco_ppm_v, stress_*, logic_code_moves, div_ratio | enable at 50 ns, final values over the 100 ns before a 20 mV vtune step at 700 ns, which gives Kvco; the band-select logic runs in Icarus through d_cosim on a code stored by an earlier wake and drives the band pins; code 3 at vtune 0.9 V, and code 7 at vtune 0.2 V for the start_current_bottom row |
| model | freq_error_pct, low_ghz, high_ghz, overlap_mhz | a command bench (`python3 -m measure.model`): runs at held vtune that turn bank bits on, a fit of the model's parameters, then the compiled model against the transistors at other codes and vtune (`doc/model.md`) |
| divider | ratio | the divider alone, driven from a sine through 100 ohm a side at 700 and 930 MHz and 0.7 and 1.0 V |
| logic | failures, unknown_outputs | RTL only, at tt: the Icarus reset test, then the logic in d_cosim around the compiled model with the tt card (`doc/logic.md`) |
| flow | setup_slack_ns, hold_slack_ns, violations | OpenROAD-flow-scripts on sky130hd, then OpenSTA at the slow and fast Liberty corners with a 5% derate |
| step | overshoot_pct, squeg_events | vref 0.9 V, down to 0.735 V at 400 ns, after the quiet timer, back up at 850 ns |
| pn | pn_1mhz_dbc, pn_leeson_dbc, one figure per modulation term, the sensitivities and densities | an estimate (see below) |
| sleep | idd_na | a wake, then 20 us of sleep, averaged over the last 10 us, iref pin included |

wake_ns is the latest of three times after enable, which the bench also prints: the envelope of the core within 1 dB of its final value, vgb within 10%, and the output frequency within 100 ppm. The frequency is a mean of the output's zero crossings over a sliding window of 8 core cycles. The bench refuses a record whose frequency still moves by 20 ppm or more across the final 100 ns. start_ratio is the mean core current from 5 ns after enable (past the kick and the charging of Ctail) until the handover latch turns the start tail off, over the final mean.

conduction_deg is the angle of each core cycle over which a core device's channel current exceeds 5% of that cycle's peak, averaged over the final 100 ns, for the wider of the two devices. The currents come from a replica of each device in the deck, whose terminals follow the core's nodes through unity-gain sources, so the figure needs no device names and holds on an extracted netlist. The replicas' sizes must follow resco_core.

The stress figures are peaks by device group, from the device table in `measure/stress.py`: the wake bench from enable to the end of the run, the lo bench over its final window at both band edges. Each figure is the largest magnitude over the group's devices.

| Group | Devices | Figures |
|---|---|---|
| core | xcore.xm1, xcore.xm2 | stress_core_vgd_v, stress_core_vgs_v, stress_core_vds_v |
| switch | xbank.xm0 to xbank.xm2 | stress_switch_vgd_v, stress_switch_vgs_v, stress_switch_vds_v |
| lo | xmix.xlo1, xmix.xlo2 | stress_lo_vgd_v, stress_lo_vgs_v, stress_lo_vds_v |
| buffer | xbuf.xm1, xbuf.xm2 | stress_buffer_vgd_v, stress_buffer_vgs_v, stress_buffer_vds_v |
| var | xvar.xva, xvar.xvb | stress_var_v, gate to well |

The phase-noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The pn bench adds two kinds of terms at 1 MHz:

- Leeson's term: the swing and frequency from a transient, the loaded Q and parallel resistance from an .ac of the tank with the pair held off, and the pair's and tail's noise from a .noise of a second core at the class-C mean current, with no flicker corner, plus 20 log 3 for the tripling.
- One modulation term for each low-frequency source that moves the tank, (3 K S)^2 / (2 fm^2), with K from a step in the bench's own transient (vref +5 mV, vtune +10 mV, vdd +10 mV after the carrier has settled, the transfer at 1 MHz from each step response) and S from .noise: the OTA's input noise, the detector's output noise (a power average over 16 operating points across the core cycle, an upper bound for the sources at its gates), the bench's reference source, each varactor gate's bias resistor, the varactor's bias copy, vtune's pin resistor, and the core's tail and pair at 1 MHz with flicker.

It leaves out the supply's noise (the bench's supply is ideal, so the datasheet gives the supply noise that adds 1 dB), the pair's mismatch flicker, and the mixer's, buffer's and divider's own noise. `make tone` checks the step-derived sensitivities against small tones on vref, vtune and vdd at tt, ss_cold and ff_hot, and writes `doc/tone.md`.

## Layout

Each drawn cell is placed and wired by its own Tcl script under `layout/`, which drives Magic's device generators and writes `build/layout/CELL.gds`. The GDS is never committed. `signoff extract` gives each cell's netlist with its wiring capacitance, and `layout/merge_parallel.py` folds Magic's per-finger devices back into multi-finger ones, which the whole-circuit transients need to run in minutes. Each drawn cell also has a configuration of kind analog, `signoff/CELL.toml`, with the three corners and one row on its own bench, simulated on its extracted netlist.

| Cell | Layout | Bench | Row | Limit | tt | ss_cold | ff_hot | Verdict |
|---|---|---|---|---|---|---|---|---|
| resco_detector | pair side by side in one orientation, 533 um2 | detector: slow amplitude ramp on ta and tb, vbpd from a replica | regulated_swing, peak differential swing at which vdet reaches 0.9 V | 600 to 1200 mV | 865 mV | 705 mV | 1059 mV | SIGNOFF PASS |
| resco_varactor | two 200-unit arrays mirrored about the tank axis, 15277 um2 | varactor: .ac at 810 MHz, vtune 0.2 and 1.6 V | tuning_swing, differential capacitance swing | 290 fF or more | 331 fF | 298 fF | 358 fF | SIGNOFF PASS |
| resco_bandbank | unit MIMs in two columns inside a ring of dummies, fixed MIMs on the axis, switches, resistors and drivers below, 14494 um2 | bandbank: .ac at 810 MHz, codes 0, 1, 2 and 4 | binary_weighting, code 4 step over code 1 step | 3.6 to 4.4 | 4.077 | 4.070 | 4.085 | SIGNOFF PASS |
| resco_core | pair as a cross-quad, coupling MIMs stacked on the axis, tail stack below, 7644 um2 | core: .ac at 810 MHz into ta and tb held at vdd, vgb 1.1 V, class-C tail on | negative_conductance, differential small-signal conductance | 3.75 mS or more | 4.68 mS | 4.35 mS | 5.19 mS | SIGNOFF PASS |
| resco_ota | amplifier in one tier under its compensation MIM, ABBA input pair and mirror with dummies, 2404 um2 | ota: vgb held at 1.0 V, vdet swept about vref | regulation_offset, vdet over vref at zero output current | -40 to 40 mV | -9.8 mV | -28.1 mV | -4.2 mV | SIGNOFF PASS |
| resco_handover | three tiers on an m3 bus, both comparator pairs ABBA with dummies, each resistor one straight segment, 5347 um2 | handover: vdet ramps at 0.1 V/us through vref after a sleep | handover_trip, vdet less vref when start falls | -10 to 10 mV | -3.7 mV | -6.9 mV | +4.1 mV | SIGNOFF PASS |

The figures are from the same CI run, each on the cell's extracted netlist. Each configuration also checks DRC (without density and antenna rules) and LVS. The band bank's configuration plants a fault in its layout script (a missing via to the fixed MIMs), which LVS must catch, and resco.toml plants one in the circuit (the iref switch's PMOS on the wrong enable phase), which the sleep row must catch. Both are caught.

![The drawn core](doc/core_layout.png)

The core's pair is a cross-quad of 20-finger halves, with the sources of both rows facing a shared tail plate in the middle. The coupling MIMs are stacked on the axis, so each tank node reaches one top plate and each gate one bottom plate from its own side. Below the quad follow the start tail, Ctail as four units, and the class-C resistors with their switch. The band bank's unit MIMs stand in two columns mirrored about the tank axis inside a ring of dummies with both plates on vss, with the switches, bias resistors and drivers below. The varactor's arrays are mirrored about the tank axis, and the detector's pair sits side by side in one orientation. The OTA is one tier under its compensation MIM, with its input pair and mirror as ABBA with a dummy at each end. The start controller stands in three tiers fed from a bus of m3 lines at its left edge, with both comparator pairs ABBA and the nodes that set the preset's speed (vrep, fz, vgb) kept short.

## Crossings

The specification's ranges allow crossings that the three CI corners do not cover. `make crossings` runs the wake, step and lo benches at six of them, and the tune bench at the two passives crossings, on the extracted cells, outside CI. The results, with the misses, are in `doc/crossings.md`. In short, wake-up holds within 200 ns at every crossing, and every row holds except start_current on the slow process at 1.62 V and with the passives low (1.83 to 1.89 on code 3, 1.77 to 1.80 on code 7 at vtune 0.2 V) and class_c on the fast process at 1.62 V and 85 C and with the passives high (184.8 and 182.1 degrees on code 3, 190.4 and 185.2 on code 7). They stand in `signoff/pending`.

`make bands` runs the wake bench on every band code at the three CI corners (`doc/datasheet.md`, start current on every band). The start ratio is 2.056 or more on every code and vtune run, the least at ss_cold at vtune 0.2 V. The core pair's start peak at ff_hot reaches 2.301 V on code 0 at vtune 1.6 V, 1 mV over its 2.3 V row, which stands in `signoff/pending`; the wake bench's own point gives 2.257 V.

## Status

Every part of the specification is built: the five cells of the specification with the bias, the start controller and the divider, the Verilog-A model with its fitting bench, the band-select logic with its bench around the model, reset test and flow, and the four planted faults (iref switch polarity and a quarter-size varactor coupling cap in the circuit, a missing via in the band bank's layout, a swapped SAR compare in the logic). Every row of the specification is met at the three CI corners except phase_noise, whose estimate now carries every modulation term and misses by 2 to 8 dB on the detector's bias noise, and the verdict of `signoff run signoff/resco.toml` is SIGNOFF OPEN. Outside CI, `make bands` holds the start ratio at 2 or more on every band code and vtune run, and finds the start peak at ff_hot on code 0 at vtune 1.6 V 1 mV over its row (pending). The SAR after reset on the whole circuit (`make sar`) landed on a right band at tt, ss_cold and ff_hot on the previous circuit (`doc/datasheet.md`); it has not been run again on the present one. `signoff/pending` lists every row that is not met, with its best figure and its attempts, and the band bank's off bias, which a code move made in sleep meets. Design failures met so far are in `doc/failures.md`, and the design reviews' findings with their tests in `doc/design_review.rst`.
