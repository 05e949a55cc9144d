# RESCO datasheet

RESCO is a 2.4 GHz local-oscillator source for a duty-cycled ISM transceiver on SKY130. A class-C LC VCO near 810 MHz is tripled to 2400 to 2483.5 MHz by a single-balanced mixer and driven off chip by a differential buffer. The core starts in class AB and an amplitude loop hands it over to class C, so the carrier is usable within 400 ns of enable and the radio can sleep between packets. A band-select search picks one of eight bands from a count of fo/8 against the reference clock, once after reset and by one step at most at each later wake.

Each figure on this page names the run that made it and whether it comes from the model, the schematic or the extracted layout. "Whole circuit" means every block as transistors, with the core, varactor, band bank, detector, OTA and start controller (resco_handover) simulated from their extracted layouts and the mixer, buffer, bias, divider and inductors from their schematics.

## Pins

The analog macro is `resco_top`, and the band-select logic `resco_band_search` is a synthesised block beside it.

| Pin | Block | Direction | Range | Function |
|---|---|---|---|---|
| vdd, vss | resco_top | supply | 1.62 to 1.98 V | one supply for both blocks |
| en | both | input | CMOS | high runs, low cuts every current of the macro |
| vtune | resco_top | input | 0.2 to 1.6 V | varactor control, held at 0.9 V while the logic counts |
| band0 to band2 | resco_top | input | CMOS | band code from the logic's code[2:0]; each set bit adds capacitance, so code 0 is the highest band |
| vref | resco_top | input | 0.9 V, up through sleep | amplitude reference, and through two copies the varactor and band bank bias; carries about 57 pF in sleep and through the start, while the varactor copy's bypass is closed |
| iref | resco_top | input | 20 uA into the pin | bias reference, may stay connected in sleep |
| outp, outn | resco_top | output | vdd ± 0.45 V | tripled carrier into 200 fF a side |
| fdiv | resco_top | output | CMOS | fo/8 from the transistor-level divider, low in sleep, to the logic's div |
| clk_ref | resco_band_search | input | 32 MHz | reference clock |
| rst_n | resco_band_search | input | CMOS | asynchronous reset, active low |
| target | resco_band_search | input | 10 bits | expected count of the channel in one window |
| code[2:0] | resco_band_search | output | CMOS | stored band code, to band0 to band2 |
| done | resco_band_search | output | CMOS | code found by the search after reset |

## Modes

| Mode | en | What runs |
|---|---|---|
| Sleep | low | leakage only; the band code stays in its register |
| Wake-up | rising | kick, class-AB start on the stored code, handover to class C, loop settling |
| Carrier | high | class C at the swing set by vref; the logic counts once and never changes the code |
| Search after reset | high, first wake after rst_n | three-trial SAR over the band code, then done rises |

## Wake-up timing

When en rises, a kick of about 20 mV starts the core in class AB on the stored band code, with a start tail at two to three times the class-C current and vgb preset from a replica. A handover comparator ends the start once vdet reaches vref, the preset holds vgb on the replica's class-C level for about 25 ns, and from then on the amplitude loop alone holds the swing in class C. About 250 ns after the handover the quiet timer opens the bypass of the varactor's bias copy; the carrier has settled well before. wake_ns is the latest of three times after enable: the core envelope within 1 dB of its final value, vgb within 10%, and the output frequency (a mean over 8 core cycles) within 100 ppm of its final value.

| Time after enable | tt | ss_cold | ff_hot |
|---|---|---|---|
| envelope within 1 dB | 28.4 ns | 31.4 ns | 64.9 ns |
| vgb within 10% | 24.6 ns | 22.3 ns | 41.2 ns |
| frequency within 100 ppm, so wake_ns | 94.0 ns | 89.9 ns | 97.2 ns |
| vgb 20 ns after the handover, less its final value (design target 30 mV) | 78 mV | 29 mV | 138 mV |
| envelope overshoot (design target 3 dB, no row) | 5.8 dB | 6.1 dB | 4.8 dB |
| varactor bias copy from vref at the end (budget 20 ppm of fo) | -0.17 mV, 7 ppm | -0.26 mV, 8 ppm | -0.15 mV, 8 ppm |

The figures come from the wake bench of the same CI run, whole circuit with the drawn cells extracted and the band-select logic in d_cosim on a stored code (3). The frequency is the last of the three conditions at every corner. During the preset's hold vgb rings about the replica's level by some 60 mV, so where the hold leaves it sets the distance 20 ns after the handover, and the loop (a time constant near 30 ns) takes the rest. The code stayed at 3 through every run (code_held).

The varactor's gates take their bias from vrefq, a copy of vref filtered near 30 kHz. Its charge budget:

- the start pumps about 0.25 pC into the varactor gates as the swing builds, which would move the 57 pF of copy and gates by over 4 mV (about 170 ppm), so a bypass holds the copy on vref until the quiet timer opens it, and the copy then ends within 8 ppm of vref (table above);
- a band cell switching moves vrefb, the bank's own copy, and never vrefq;
- a vtune step moves vrefq by about 5% of the step, which relaxes over about 7 us. A vtune step that moves the carrier by 400 ppm (about 1 MHz at the output) moves vrefq by under 20 ppm of fo.

### Start current on every band

The class-C current that holds the regulated swing grows with the tank's capacitance: by about 3% of code 3's for each step of the band code, and most at the low end of vtune. Each set band bit therefore adds its binary weight of units to the start diode, so the start tail follows the band. The start ratio (mean core current from 5 ns after enable until the handover, over the class-C mean; limit 2 or more) on every code, from `make bands` (wake bench, whole circuit with the drawn cells extracted, logic in d_cosim on the code):

| Band code | tt, vtune 0.2 V | ss_cold, 0.2 V | ss_cold, 1.6 V | ff_hot, 0.2 V | ff_hot, 0.9 V | ff_hot, 1.6 V |
|---|---|---|---|---|---|---|
| 0 | 2.51 | 2.07 | 2.28 | 2.41 | 2.65 | 2.72 |
| 1 | 2.49 | 2.08 | | 2.46 | 2.61 | 2.66 |
| 2 | 2.53 | 2.07 | | 2.44 | | |
| 3 | 2.53 | 2.12 | | 2.42 | 2.51 | |
| 4 | 2.48 | 2.10 | | 2.36 | | |
| 5 | 2.44 | 2.07 | | 2.32 | | |
| 6 | 2.41 | 2.06 | | 2.29 | | |
| 7 | 2.40 | 2.07 | 2.15 | 2.29 | | |

Code 3 at vtune 0.9 V gives 2.67 at tt and 2.23 at ss_cold in the same run. The least ratio is 2.056, at ss_cold on code 6 at vtune 0.2 V. The ratio rises with vtune on every code run at both ends, so vtune 0.2 V bounds it from below. The core pair's gate-to-drain peak during the start at ff_hot, against a 2.3 V row, is 2.17 to 2.22 V over the codes at vtune 0.2 V, 2.268 and 2.254 V on codes 0 and 1 at 0.9 V (2.257 V on code 3), and 2.301 and 2.292 V at 1.6 V. On code 0 at vtune 1.6 V it is 1 mV over the row, where the envelope overshoots most (5.0 dB, against 4.4 dB at 0.2 V); that point stands in `signoff/pending`. Every other start peak of these runs is under 2.3 V.

## Band search timing

The logic runs on clk_ref (32 MHz) and counts fdiv over a window of 128 cycles (4 us), which gives about 406 counts at 2.436 GHz. The target of a channel at output frequency f is f / 24 x 128 / 32 MHz, rounded. The times below are from the RTL (`doc/logic.md`).

| Event | clk_ref cycles after en rises | Time |
|---|---|---|
| en seen by the logic | 2 | 63 ns |
| first count starts | 19 | 0.59 us |
| each SAR trial | 149 | 4.66 us |
| SAR after reset over, done high | 450 | 14.1 us |
| decision of a later wake | 152 | 4.75 us |
| new code on band0 to band2 after en falls | 2 to 3 | 63 to 94 ns |

A later wake moves the stored code by one at most, and only after en has fallen, so the carrier never sees a code change. Sleep must therefore last three clk_ref cycles (94 ns) or more. A wake that ends before its decision leaves the code as it was, and a SAR cut short by en falling starts again at the next wake. The first wake after reset carries no packet, because its SAR takes 14.1 us.

The SAR after reset was also run on the whole circuit at transistor level, with the logic in d_cosim, the drawn cells extracted and a target of 406 counts (2.436 GHz), by `make sar` (configuration `crossings/resco_sar.toml`, outside CI). Each run also tunes the corner, and the right band is one whose range at vtune 0.2 to 1.6 V holds the target.

| Corner | Code found | Its range | done after enable | Right band |
|---|---|---|---|---|
| tt | 3 | 2.386 to 2.487 GHz | 14.06 us | yes |
| ss_cold | 1 | 2.374 to 2.463 GHz | 14.06 us | yes |
| ff_hot | 6 | 2.380 to 2.487 GHz | 14.06 us | yes |

At tt the search command was run by hand against a tune of the same circuit, and at ss_cold and ff_hot by `make sar` itself. The search at tt took 26.5 minutes of one thread. These runs were made on the previous circuit, before the start controller, the OTA and the bias changed, and have not been run again.

## Phase noise and sensitivities

The phase noise at 1 MHz is an estimate: Leeson's term from .noise and .ac, plus one modulation term for each low-frequency source that moves the tank, (3 K S)^2 / (2 fm^2), with K from steps in the pn bench's own transient and S from .noise. The figures below come from the pn bench of the CI run, whole circuit with the drawn cells extracted and the noise fixtures from the same cells.

| Term, dBc/Hz at 1 MHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| Leeson, pair and tank near fo | -118.2 | -118.1 | -118.5 |
| amplitude loop, OTA input noise | -122.3 | -129.0 | -121.8 |
| amplitude loop, detector (upper bound) | -100.5 | -106.4 | -101.8 |
| reference into the loop, the bench's 1 kohm | -139.0 | -146.1 | -138.9 |
| varactor gate resistors | -128.1 | -133.2 | -125.5 |
| varactor bias copy vrefq | -136.5 | -141.3 | -134.0 |
| vtune pin resistor | -129.8 | -135.2 | -126.9 |
| core tail and pair, flicker included | -138.9 | -141.5 | -141.7 |
| **total, pn_1mhz_dbc** | **-100.4** | **-106.1** | **-101.7** |

The total misses the -108 dBc/Hz row at every corner (signoff/pending). The detector's term is a power average of .noise over 16 operating points across the core cycle, which overstates the sources at its gates (its 30 kohm resistors and its bias vbpd, whose mirror flicker dominates). The estimate leaves out the supply's noise (the bench's supply is ideal), the pair's mismatch flicker, and the mixer's, buffer's and divider's own noise, estimated under -150 dBc/Hz.

| Sensitivity at fo, from steps in the pn bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| Kvco at vtune 0.9 V, code 3 | 37.3 MHz/V | 22.8 MHz/V | 48.1 MHz/V |
| vref to fo at 1 MHz, through the loop | 13.2 MHz/V | 6.6 MHz/V | 12.1 MHz/V |
| pushing at 1 MHz (vdd to fo) | 9.2 MHz/V | 6.4 MHz/V | 11.0 MHz/V |
| OTA input noise at 1 MHz | 27.7 nV/rtHz | 25.4 nV/rtHz | 31.9 nV/rtHz |
| reference noise at 1 MHz that adds 1 dB to the total | 175 nV/rtHz | 181 nV/rtHz | 164 nV/rtHz |
| supply noise at 1 MHz that adds 1 dB to the total | 249 nV/rtHz | 186 nV/rtHz | 180 nV/rtHz |

`make tone` checks these sensitivities with small tones on vref, vtune and vdd at 1 to 1.7 MHz; they agree within 0.4 dB at every corner (`doc/tone.md`). The reference and supply tolerances are large only because the estimate's total is dominated by the detector; against a total of -116 dBc/Hz at tt they would be about 29 and 41 nV/rtHz.

## Figures

The table is generated from the sign-off run named in its first line. Rows of the specification come first, then the project's own rows. Phase noise is an estimate (section above), because ngspice has no periodic noise analysis.

<!-- figures: begin -->
Generated by `python3 -m measure.datasheet` from spec/values.csv of `signoff run signoff/resco.toml` in `bash .ci/run` on a clean clone of commit d119153, 2026-12-25; the tune rows at tt come from `signoff sim signoff/resco.toml tune --corner tt` on the same circuit, and at ss_cold and ff_hot from the CI run's tune records, since its tune at tt reached the former 30-minute time-out. Do not edit by hand.

| Figure | Limit | tt | ss_cold | ff_hot | Mismatch, worst | Source |
|---|---|---|---|---|---|---|
| output zero-crossing frequency over core frequency, typical corner | 2.997 to 3.003 | 3 |  |  |  | whole circuit, drawn cells extracted |
| output zero-crossing frequency over core frequency | 2.997 to 3.003 | 3 | 3 | 3 |  | whole circuit, drawn cells extracted |
| lowest output frequency of the band set, Vtune 0.2 to 1.6 V | ≤ 2.4 GHz | 2.252 | 2.16 | 2.351 |  | whole circuit, drawn cells extracted |
| highest output frequency of the band set, Vtune 0.2 to 1.6 V | ≥ 2.4835 GHz | 2.622 | 2.51 | 2.743 |  | whole circuit, drawn cells extracted |
| least overlap of adjacent bands at the output | ≥ 10 MHz | 54.08 | 35.38 | 74.8 |  | whole circuit, drawn cells extracted |
| enable to steady class C, amplitude within 1 dB and gate bias within 10% of final | ≤ 400 ns | 93.95 | 89.92 | 97.17 |  | whole circuit with logic, drawn cells extracted |
| wake-up, stretch goal (stretch) | ≤ 200 ns | 93.95 | 89.92 | 97.17 |  | whole circuit with logic, drawn cells extracted |
| core current during start-up over its class-C value | ≥ 2 | 2.674 | 2.225 | 2.514 |  | whole circuit with logic, drawn cells extracted |
| tripled output at 1 MHz offset, estimate | ≤ -108 dBc/Hz | -100.4 | -106.1 | -101.7 |  | estimate from .noise, drawn cells extracted |
| tripled output at 1 MHz offset, estimate, stretch goal at typical (stretch) | ≤ -115 dBc/Hz | -100.4 |  |  |  | estimate from .noise, drawn cells extracted |
| spur at fo in the differential output | ≤ -30 dBc | -43.59 | -34.79 | -44.02 |  | whole circuit, drawn cells extracted |
| spur at 2fo in the differential output | ≤ -30 dBc | -55.82 | -48.72 | -56.19 |  | whole circuit, drawn cells extracted |
| spur at fo, fixed-seed mismatch samples | ≤ -30 dBc |  |  |  | -43.17 (8 samples) | whole circuit, drawn cells extracted |
| spur at 2fo, fixed-seed mismatch samples | ≤ -30 dBc |  |  |  | -53.98 (8 samples) | whole circuit, drawn cells extracted |
| peak differential output swing into 200 fF per side | ≥ 250 mV | 817.4 | 417.9 | 751.9 |  | whole circuit, drawn cells extracted |
| supply current in steady class C, typical | ≤ 9 mA | 5.571 |  |  |  | whole circuit, drawn cells extracted |
| supply current with enable low, at 85 C | ≤ 2000 nA | 112.4 | 43.61 | 1056 |  | whole circuit, drawn cells extracted |
| gate-bias overshoot after a reference step | ≤ 20 % | 1.136 | 0.8934 | 1.808 |  | whole circuit, drawn cells extracted |
| envelope collapses after a reference step | ≤ 0 | 0 | 0 | 0 |  | whole circuit, drawn cells extracted |
| Verilog-A tuned frequency against transistors, worst of the compared points | ≤ 0.3 % | 0.167 | 0.1653 | 0.164 |  | model, fitted to the whole circuit |
| self-checking bench of the band-select logic around the model | ≤ 0 | 0 |  |  |  | RTL around the model |
| outputs unknown after reset, Icarus | ≤ 0 | 0 |  |  |  | RTL around the model |
| worst setup slack, slow and fast corners, 5% derate | ≥ 0 ns | 1.24 |  |  |  | routed layout, OpenSTA |
| worst hold slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.1102 |  |  |  | routed layout, OpenSTA |
| routing violations after detailed routing | ≤ 0 | 0 |  |  |  | routed layout, OpenSTA |
| conduction angle of the worse core device in steady state, drain current above 5% of its cycle peak | ≤ 180 deg | 171.6 | 168.8 | 172.2 |  | whole circuit with logic, drawn cells extracted |
| largest gate to drain voltage of the core pair from enable on | ≤ 2.3 V | 1.903 | 1.475 | 2.257 |  | whole circuit with logic, drawn cells extracted |
| largest gate to source voltage of the core pair from enable on | ≤ 2.3 V | 1.097 | 1.16 | 1.024 |  | whole circuit with logic, drawn cells extracted |
| largest drain to source voltage of the core pair from enable on | ≤ 2.3 V | 1.875 | 1.636 | 2.128 |  | whole circuit with logic, drawn cells extracted |
| largest gate to drain voltage of the band switches from enable on | ≤ 2.3 V | 1.678 | 1.538 | 1.866 |  | whole circuit with logic, drawn cells extracted |
| largest gate to source voltage of the band switches from enable on | ≤ 2.3 V | 1.678 | 1.538 | 1.871 |  | whole circuit with logic, drawn cells extracted |
| largest drain to source voltage of the band switches from enable on | ≤ 2.3 V | 1.5 | 1.323 | 1.603 |  | whole circuit with logic, drawn cells extracted |
| largest gate to drain voltage of the mixer LO pair from enable on | ≤ 2.3 V | 0.9973 | 0.8798 | 1.071 |  | whole circuit with logic, drawn cells extracted |
| largest gate to source voltage of the mixer LO pair from enable on | ≤ 2.3 V | 1.043 | 1.065 | 1.019 |  | whole circuit with logic, drawn cells extracted |
| largest drain to source voltage of the mixer LO pair from enable on | ≤ 2.3 V | 1.03 | 1.046 | 1.008 |  | whole circuit with logic, drawn cells extracted |
| largest gate to drain voltage of the buffer pair from enable on | ≤ 2.3 V | 0.6405 | 0.5058 | 0.7784 |  | whole circuit with logic, drawn cells extracted |
| largest gate to source voltage of the buffer pair from enable on | ≤ 2.3 V | 1.046 | 1.063 | 1.032 |  | whole circuit with logic, drawn cells extracted |
| largest drain to source voltage of the buffer pair from enable on | ≤ 2.3 V | 1.356 | 1.31 | 1.394 |  | whole circuit with logic, drawn cells extracted |
| largest varactor gate to well voltage from enable on | ≤ 2.3 V | 0.9031 | 0.7903 | 0.9621 |  | whole circuit with logic, drawn cells extracted |
| largest gate to drain voltage of the core pair in steady class C, worse band edge | ≤ 1.95 V | 1.417 | 1.082 | 1.777 |  | whole circuit, drawn cells extracted |
| largest gate to source voltage of the core pair in steady class C, worse band edge | ≤ 1.95 V | 0.8983 | 0.9481 | 0.8518 |  | whole circuit, drawn cells extracted |
| largest drain to source voltage of the core pair in steady class C, worse band edge | ≤ 2.3 V | 1.729 | 1.527 | 1.944 |  | whole circuit, drawn cells extracted |
| largest gate to drain voltage of the band switches in steady class C, worse band edge | ≤ 1.95 V | 1.699 | 1.514 | 1.868 |  | whole circuit, drawn cells extracted |
| largest gate to source voltage of the band switches in steady class C, worse band edge | ≤ 1.95 V | 1.699 | 1.514 | 1.868 |  | whole circuit, drawn cells extracted |
| largest drain to source voltage of the band switches in steady class C, worse band edge | ≤ 2.3 V | 0.7769 | 0.6611 | 0.8967 |  | whole circuit, drawn cells extracted |
| largest gate to drain voltage of the mixer LO pair in steady class C, worse band edge | ≤ 1.95 V | 0.6003 | 0.5077 | 0.6476 |  | whole circuit, drawn cells extracted |
| largest gate to source voltage of the mixer LO pair in steady class C, worse band edge | ≤ 1.95 V | 1.033 | 1.059 | 0.9971 |  | whole circuit, drawn cells extracted |
| largest drain to source voltage of the mixer LO pair in steady class C, worse band edge | ≤ 2.3 V | 1.072 | 1.022 | 1.04 |  | whole circuit, drawn cells extracted |
| largest gate to drain voltage of the buffer pair in steady class C, worse band edge | ≤ 1.95 V | 0.6726 | 0.427 | 0.7376 |  | whole circuit, drawn cells extracted |
| largest gate to source voltage of the buffer pair in steady class C, worse band edge | ≤ 1.95 V | 1.053 | 1.054 | 1.028 |  | whole circuit, drawn cells extracted |
| largest drain to source voltage of the buffer pair in steady class C, worse band edge | ≤ 2.3 V | 1.37 | 1.267 | 1.368 |  | whole circuit, drawn cells extracted |
| largest varactor gate to well voltage in steady class C, worse band edge | ≤ 1.95 V | 0.5236 | 0.4332 | 0.5662 |  | whole circuit, drawn cells extracted |
| core current during start-up over its class-C value, band code 7 at vtune 0.2 V | ≥ 2 | 2.401 | 2.07 | 2.288 |  | whole circuit with logic, drawn cells extracted |
| input over output frequency of resco_divider, 700 and 930 MHz at 0.7 and 1.0 V peak differential | 7.99 to 8.01 | 8 | 8 | 8 |  | divider schematic |
| changes of the band code during a wake on a stored code, logic in d_cosim | ≤ 0 | 0 | 0 | 0 |  | whole circuit with logic, drawn cells extracted |
| lowest output frequency of the fitted model's band set, vtune 0.2 to 1.6 V | ≤ 2.4 GHz | 2.246 | 2.154 | 2.345 |  | model, fitted to the whole circuit |
| highest output frequency of the fitted model's band set, vtune 0.2 to 1.6 V | ≥ 2.4835 GHz | 2.623 | 2.51 | 2.744 |  | model, fitted to the whole circuit |
| least overlap of adjacent bands of the fitted model's band set | ≥ 10 MHz | 52.38 | 33.82 | 72.31 |  | model, fitted to the whole circuit |
<!-- figures: end -->

## Curves

![Output frequency against vtune for every band code, from the fitted model at three corners](tuning.png)

The tuning curves are model figures: the compiled Verilog-A model swept with the committed card of each corner (`make plots`, `python3 -m measure.tuning_plot`). Each card is fitted by the model bench to the whole circuit at that corner, and agrees with the transistors within the model_agreement figure at the four compared points, and its band set sits up to 0.3% below theirs at code 7 and vtune 0.2 V (the band-set rows above).

![Wake-up at tt: envelope, vgb and frequency error](wake.png)

![Core and output waveforms at tt, 2.400 GHz edge](lo_waveforms.png)

![Output spectrum at tt, 2.400 GHz edge](lo_spectrum.png)

The wake-up, waveform and spectrum plots come from the wake and lo benches at tt, whole circuit with the drawn cells extracted (`make plots` on commit 0174a8a, the circuit of the CI run).

![The drawn core](core_layout.png)

![1000 wake-ups of the model at tt](model_sequence.png)

The last plot is a model figure: 1000 wake-ups of the tt card with sleep between (`make model-sequence`).
