# RESCO

RESCO is a 2.4 GHz local-oscillator IP for a duty-cycled ISM radio on SKY130. A class-C LC VCO near 810 MHz is tripled to 2400 to 2483.5 MHz by a single-balanced mixer: the fundamental on the tank switches the mixer's LO pair, and the second harmonic at the cross-coupled pair's common node drives its RF device. The radio sleeps between packets, so the figure the design is built around is wake-up: the carrier is usable within 400 ns of enable.

The core starts in class AB with its gate bias vgb at vdd. A replica-biased peak detector and a five-transistor OTA close an amplitude loop that pulls vgb down into class C as the swing builds, then holds the swing at the level that vref sets. A timer holds a boost for the first 100 ns, which adds a start tail to the core and pulls vgb down onto a floor, so the handover does not wait for the OTA to slew. The start-up scheme follows the class-C VCO with a class-AB start and a 2fo-driven tripler in *Design of a class-C VCO using a frequency tripler to reach 17.8 to 19.19 GHz* (Tabriz Journal of Electrical Engineering, vol. 48, no. 4), abstract.

Everything is hand-written SPICE in the kit's 1.8 V MOS, its MOS varactor, cap_mim_m3_1 and res_high_po, one cell a file under `spice/`. The inductors are lumped models. The detector, the varactor, the band bank and the core are drawn, and the other cells are not drawn yet.

## Block diagram

```
                 vtune        band[2:0]
                   |              |
   L_lo 10 nH  +---+----------+---+-------+
   tap at vdd  | varactor     band bank   |    ta / tb  (fo, differential)
               +------------+-------------+
                            |
   en --> bias --> core  (cross-coupled NMOS, AC-coupled gates)
           |  boost  |  gates <- vgb           tail node (2fo, Ctail)
           |         |                               |
           |   ta/tb +--> detector --> vdet          |
           |         |                  |            |
           |         |  vref --> OTA <--+            |
           |         |            |                  |
           |         |            +--> vgb (floor)   |
           |         +--> mixer LO pair    mixer RF device
           |                    mp / mn (3fo, L_hi 10 nH, Q 8)
           +------------------> buffer --> outp / outn (3fo, L_hi 10 nH, 200 fF a side)
```

## Results

All figures come from the schematic, in the sign-off run `signoff run signoff/resco.toml` (the spec table in `build/signoff/resco/spec/table.md`). resco.toml does not take the drawn cells yet, so no figure here comes from an extracted layout, and the Verilog-A model does not exist yet. The phase-noise figures are estimates.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| output over core frequency (main_typical, main_function) | 2.997 to 3.003 | 3.0000 | 3.0069, missed | 3.0000 |
| lowest output frequency (tuning_low) | 2.4 GHz or less | 2.258 GHz | not measured | 2.369 GHz |
| highest output frequency (tuning_high) | 2.4835 GHz or more | 2.626 GHz | not measured | 2.768 GHz |
| least band overlap (tuning_overlap) | 10 MHz or more | 47 MHz | not measured | 72 MHz |
| wake-up (wake_up; stretch 200 ns) | 400 ns or less | 1038 ns, missed | not measured | 911 ns, missed |
| start current over class C (start_current) | 2 or more | 4.48 | not measured | 4.72 |
| phase noise at 1 MHz, estimate (phase_noise; stretch -115 at tt) | -108 dBc/Hz or less | -117.4 | -117.7 | -117.5 |
| fo spur (spur_fo) | -30 dBc or less | -37.1 | -39.0 | -37.6 |
| 2fo spur (spur_2fo) | -30 dBc or less | -55.9 | -52.0 | -56.2 |
| fo spur, 8 mismatch samples at tt (spur_fo_mismatch) | -30 dBc or less | -36.3 worst | | |
| 2fo spur, 8 mismatch samples at tt (spur_2fo_mismatch) | -30 dBc or less | -55.1 worst | | |
| output swing (swing) | 250 mV or more | 652 mV | 12 mV, missed | 891 mV |
| supply current (supply_current) | 9 mA or less | 4.97 mA | | |
| sleep current at 85 C (sleep_current) | 2000 nA or less | 44 nA | 21 nA | 294 nA |
| gate-bias overshoot after a vref step (loop_overshoot) | 20% or less | 1.0% | 4.1% | 1.8% |
| envelope collapses after a vref step (loop_squegging) | 0 | 0 | 0 | 0 |

Wake-up waits for the output frequency as well as the envelope and vgb, and the frequency sets it. The envelope settles 181 ns after enable at tt and 222 ns at ff_hot, while the frequency approaches its final value with a time constant near 190 ns at tt and is within 100 ppm only after about 1 us. The ss_cold misses share one cause, a collapse of the swing in the handover, described in `doc/failures.md`. After the late restart the output frequency still moves by 42 ppm across the last 100 ns of the wake run, so the wake bench refuses the record and wake_up and start_current are not measured there. The tune figures at ss_cold are not measured because the tune bench refuses a window whose output is not three times the core frequency.

The supply current includes the iref pin. Device stress has no row, and the benches print it: in steady class C at tt the core devices see up to 2.07 V drain to source and the varactors 0.49 V, while during the class-AB start they see up to 3.08 V gate to drain at tt and 3.34 V at ff_hot, with the varactors at 1.95 V and 2.08 V and the band switches at 3.16 V and 3.52 V gate to drain.

![Core and output waveforms at tt](doc/lo_waveforms.png)

![Output spectrum at tt](doc/lo_spectrum.png)

The two plots come from `make plots`, the lo bench at tt on the schematic, over its last 200 ns.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| en | input | CMOS | high runs, low cuts every current; its rising edge kicks the tank and starts the boost timer |
| vtune | input | 0.2 to 1.6 V | varactor wells |
| band0 to band2 | input | CMOS, static | band code, binary; each set bit adds capacitance, so code 0 is the highest band |
| vref | input | 0.9 V | amplitude reference, and the bias of the varactor gates, so it must stay up through sleep and its noise reaches the frequency at about 30 MHz/V |
| iref | input | 20 uA into the pin | bias reference, opened in sleep |
| outp, outn | output | vdd +- 0.45 V | tripled carrier into 200 fF a side |

## Cells

| Cell | Contents |
|---|---|
| resco_core | cross-coupled NMOS pair with capacitive gate dividers and 3 kohm bias resistors to vgb, 200 ohm poly class-C tail with its switch on startb, start tail on nstart, 2.9 pF Ctail, kick capacitor from enb to ta |
| resco_varactor | cap_var_hvt pair, AC-coupled through 7.3 pF a side, gates biased from vref, wells on vtune |
| resco_bandbank | three binary MIM-switch-MIM cells with their band drivers, and the fixed tank MIM |
| resco_detector | two PMOS peak detector with AC-coupled gates biased at vbpd, 20 kohm and 75 fF load |
| resco_ota | five-transistor OTA with 3.5 pF compensation, sleep hold at vref, replica-referenced gate-bias comparator with pull-up and pull-down, fire pair, firing threshold, handover comparator and latch |
| resco_mixer | LO pair on ta and tb, RF device AC-coupled from the tail and biased from vbrf, trim MIM at mp and mn |
| resco_buffer | differential pair from mp and mn, 1.5 mA mirrored tail, trim MIM at outp and outn |
| resco_bias | enable buffer, boost timer, iref master with its sleep switch, detector and RF-device replicas |
| resco_ind_lo, resco_ind_hi | lumped centre-tapped inductors, 10 nH differential, Q 10 at 810 MHz and Q 8 at 2.44 GHz |
| resco_top | wiring only |

## Running it

The project needs these tools on the PATH: ngspice 45, Magic 8.3 with the sky130A PDK under `$PDK_ROOT`, make, Python 3.11 with venv, and `signoff`, the project's sign-off command. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine, each of these two commands does all of its own set-up (a virtual environment in `build/venv` with the packages in `requirements.txt`):

- `make plots` runs the whole-circuit lo bench at tt and writes `doc/lo_waveforms.png` and `doc/lo_spectrum.png`.
- `make test` runs the Python tests of the measurement code, then `signoff run signoff/resco.toml`, then builds the drawn cells and runs each one's own configuration.
- `make layout` builds the GDS of every drawn cell into `build/layout/`.

`make sim BENCH=wake CORNER=ss_cold` runs one bench at one corner. CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.

## Benches

Each bench under `benches/` is a plain ngspice deck around `resco_top`. It drives vdd from `{vdd}`, feeds en, the band pins, vtune and vref through a source impedance with real edges, takes iref from a PMOS mirror on a bench supply, and loads outp and outn with 200 fF each. The Python under `measure/` reads what the deck writes and prints the figures.

| Bench | Figures | What it does |
|---|---|---|
| lo | ratio, fo_dbc, f2o_dbc, swing_mv, idd_ma, stress_* | 800 ns at code 3 and vtune 0.9 V, measured over the last 200 ns. idd includes the iref pin. |
| tune | low_ghz, high_ghz, overlap_mhz | a wake-up at each of the 8 codes, vtune 0.2 V then 1.6 V, each measured over 100 ns |
| wake | wake_ns, env_overshoot_db, start_ratio, conduction_deg, stress_* | enable at 50 ns, run for 1.4 us after it, final values over the last 100 ns |
| step | overshoot_pct, squeg_events | vref 0.9 V, down to 0.735 V at 500 ns, back up at 1000 ns |
| pn | pn_1mhz_dbc | an estimate, from Leeson's formula (see below) |
| sleep | idd_na | a wake, then 20 us of sleep, averaged over the last 10 us at 85 C, iref pin included |

wake_ns is the latest of three times after enable, which the bench also prints: the envelope of cored within 1 dB of its final value (wake_envelope_ns), vgb within 10% (wake_vgb_ns), and the output frequency within 100 ppm (wake_frequency_ns). The frequency is a mean of outd's zero crossings over a sliding window of 8 core cycles. The bench refuses a record whose frequency still moves by 20 ppm or more across the final 100 ns, from a line fitted to those means. start_ratio is the mean core current from 5 ns after enable until vgb falls below 90% of its level at that time, over the final mean.

conduction_deg is the angle of each core cycle over which a core device's drain current exceeds 5% of that cycle's peak, averaged over the final 100 ns, for the wider of the two devices. The currents come from a replica of each device in the deck, whose terminals follow the core's nodes through unity-gain sources, so the figure needs no device names and holds on an extracted netlist. The replicas' sizes must follow resco_core.

The lo bench's stress figures are the peak gate-drain, drain-source and gate-source voltages of the two core devices (stress_m1_*, stress_m2_*) and the peak gate-to-well voltage of each varactor (stress_var_*). The wake bench takes its peaks from enable to the end of the run, by device group, from the device table in `measure/stress.py`. Each figure is the largest magnitude over the group's devices.

| Group | Devices | Figures |
|---|---|---|
| core | xcore.xm1, xcore.xm2 | stress_core_vgd_v, stress_core_vgs_v, stress_core_vds_v |
| switch | xbank.xm0 to xbank.xm2 | stress_switch_vgd_v, stress_switch_vgs_v, stress_switch_vds_v |
| lo | xmix.xlo1, xmix.xlo2 | stress_lo_vgd_v, stress_lo_vgs_v, stress_lo_vds_v |
| buffer | xbuf.xm1, xbuf.xm2 | stress_buffer_vgd_v, stress_buffer_vgs_v, stress_buffer_vds_v |
| var | xvar.xva, xvar.xvb | stress_var_v, gate to well |

The phase-noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The pn bench takes the swing and frequency from a transient, the loaded Q and parallel resistance from an .ac of the tank with the pair held off, and the pair's and tail's noise from a .noise of a second core biased at the class-C mean current. It applies Leeson's formula with no flicker corner and adds 20 log 3 for the tripling.

## Layout

Each drawn cell is placed and wired by its own Tcl script under `layout/`, which drives Magic's device generators and writes `build/layout/CELL.gds`. The GDS is never committed. Each drawn cell also has a configuration of kind analog, `signoff/CELL.toml`, with the three corners of resco.limits.toml and one row on its own bench, simulated on the netlist that signoff extracts.

| Cell | Layout | Bench | Row | Limit | tt | ss_cold | ff_hot | Verdict |
|---|---|---|---|---|---|---|---|---|
| resco_detector | pair side by side in one orientation, gate side symmetric, 533 um2 | detector: slow amplitude ramp on ta and tb, vbpd from a replica | regulated_swing, peak differential swing at which vdet reaches 0.9 V | 600 to 1200 mV | 865 mV | 705 mV | 1059 mV | SIGNOFF PASS |
| resco_varactor | two 200-unit arrays mirrored about the tank axis, 15277 um2 | varactor: .ac at 810 MHz, vtune 0.2 and 1.6 V | tuning_swing, differential capacitance swing | 290 fF or more | 331 fF | 298 fF | 358 fF | SIGNOFF PASS |
| resco_bandbank | unit MIMs in one column a side inside a ring of dummies, fixed MIMs stacked on the axis, switches, bias resistors and drivers below, 14779 um2 | bandbank: .ac at 810 MHz, codes 0, 1, 2 and 4 | binary_weighting, capacitance step of code 4 over that of code 1 | 3.6 to 4.4 | 4.077 | 4.070 | 4.085 | SIGNOFF PASS |
| resco_core | pair as a cross-quad, coupling MIMs stacked on the axis, tail stack below, 7644 um2 | core: .ac at 810 MHz into ta and tb held at vdd, vgb 1.1 V, class-C tail on | negative_conductance, differential small-signal conductance of the core | 3.75 mS or more | 4.68 mS | 4.35 mS | 5.19 mS | SIGNOFF PASS |

The band bank's 14 unit MIMs stand in two columns mirrored about the tank axis, the 4X cell nearest the switches and the 1X cell farthest, inside a ring of 22 dummy units. Every dummy has both plates on vss, so LVS drops it and the schematic lists none. The tank nodes run on m5 buses 2.8 um wide over the outer edge of each column, and the cell wires run on m4 down the gap between the columns, with a vss shield on the axis.

The extracted bank adds capacitance on the tank. At code 0 and tt it presents 3.117 pF across ta and tb, against 2.894 pF on the schematic, mostly from the 0.1 fF/um2 that Magic adds between the plates of the two fixed MIMs. The 1X step is 124.8 fF (125.6 fF on the schematic). To keep the schematic's code-0 capacitance once resco.toml takes the drawn bank, xcfa and xcfb would shrink from 26.5 um to about 25.5 um a side.

The core's pair is a cross-quad of 20-finger halves, xm1 at top left and bottom right, xm2 at the other two corners, with the sources of both rows facing a shared tail plate in the middle. The upper row's drains run straight out to the tank buses, m5 strips at the outer edges of the cell, and the lower row's drains cross once in two m4 lanes below the quad. The gate halves meet across the middle on m2, with one crossing on m1 at the axis. The coupling MIMs are stacked on the axis, so each tank node reaches one top plate and each gate one bottom plate from its own side. Below the quad follow the start tail, Ctail as two columns of two 19 um units, and the class-C resistors with their switch.

The core's schematic no longer carries its four ideal wire estimates (20 fF on ta and tb, 10 fF on tail and vgb), because LVS cannot match ideal elements. Until resco.toml takes the drawn core, the whole-circuit runs on the schematic therefore see the core without wire loads. The extracted core adds the following wiring capacitance at tt (sums over every coupling that Magic reports, with the part to vss).

| Net | Total | To vss | Main part |
|---|---|---|---|
| ta | 120.2 fF | 20.1 fF | 39.8 fF to gb across xccb, 46.4 fF to tail, 4.6 fF to enb across xck |
| tb | 115.2 fF | 19.0 fF | 39.9 fF to ga across xcca, 46.3 fF to tail |
| tail | 343.4 fF | 221.4 fF | mostly across the plates of Ctail |
| vgb | 11.3 fF | 6.0 fF | 2.6 fF to each gate |

Without the kick capacitor's 4.6 fF, ta and tb differ by 0.4 fF. The 0.1 fF/um2 that Magic adds between the plates of xcca and xccb raises each coupling capacitor by about 4%, and the negative conductance at vgb 1.1 V is about 3% below the schematic's (4.84, 4.52 and 5.37 mS). Ctail is one variable at the top of `layout/resco_core.tcl`, drawn as four units of half its side, so it can grow up to 60 um a side without other changes.

## Status

This is the first circuit. The cells are first cuts on the schematic, with junction areas and estimated wire loads. Every row but wake_up is met at tt, and the sign-off verdict is SIGNOFF OPEN. `signoff/pending` lists every row that is not met yet with its best figure, and every part of the specification not built yet: the Verilog-A model, the band-select logic with its bench and flow, the drawn OTA and the four planted faults. Design failures met so far are in `doc/failures.md`, and the design review's findings with their tests in `doc/design_review.rst`.
