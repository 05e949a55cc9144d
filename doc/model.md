# Baseband model

`model/resco_model.va` (module `resco_model`) stands in for RESCO wherever a record is too long for transistors, such as the band search over many wake-ups. It has no carrier. It gives the tuned output frequency, the core's envelope, the core gate bias and the fo/8 divider output, all in continuous time. The states are internal nodes integrated with `ddt`, and no event, timer or delay operator is used. `make model` compiles it with OpenVAF to `build/model/resco_model.osdi`.

| Terminal | Direction | Meaning |
|---|---|---|
| en | input | wake, high above half of V(vdd, vss) |
| vtune | input | varactor wells, V |
| band0 to band2 | input | band code, high above half of V(vdd, vss) |
| freq | output | tuned output carrier, three times fo, in GHz as a voltage |
| env | output | peak differential envelope of the core (ta - tb), V |
| vgb | output | core gate bias, V |
| div | output | fo/8 square wave between vss and vdd |
| vdd, vss | supply | logic levels and the div swing |

In ngspice the model is loaded with `pre_osdi build/model/resco_model.osdi` in the `.control` section and placed as `Nmodel en vtune band0 band1 band2 freq env vgb div vdd 0 resco_tt`, with the card `model/cards/resco_tt.model` included. The cards for the other corners are `resco_ss_cold` and `resco_ff_hot`.

## Tuning

The tank is a differential inductor L across a capacitance C, and

- C_v = var_mid - var_span/2 tanh((vtune - var_centre) / var_width) is each side's varactor,
- C_var = 1/2 C_c C_v / (C_c + C_v) is the pair seen differentially through the coupling caps,
- C = c_fixed + band0 c_bit0 + band1 c_bit1 + band2 c_bit2 + C_var,
- freq = 3 / (2 pi sqrt(L C)).

c_fixed holds everything that does not tune: the fixed MIM, the core, the detector, the mixer's LO pair, the divider input, the off band cells and the wiring. The bank steps are fitted one value per bit. The fit sees the product L C only, so L is kept at its design value.

## Envelope and gate bias

Enable starts a ramp that reaches 1 - 1/e after start_delay, and growth runs from there. In class AB the envelope grows as

de/dt = (e + env_kick)(1 - e/x) / tau_grow,

so that from zero it follows env_kick (exp(t / tau_grow) - 1) and bends over towards x, the level the class AB core heads for (env_ab). When e first reaches handover times env_final, a latch marks the handover to class C. From then on x falls to env_final with the loop's time constant tau_loop, and the envelope follows it down, which gives the overshoot seen on the transistors. The gate bias moves with the time constant tau_vgb towards a target that maps x linearly from env_ab (vgb_ab) to env_final (vgb_final). With enable low, the envelope, the ramp and the latch return to zero within tau_off (0.5 ns), and vgb returns to vgb_sleep.

## Divider

Two states turn on the unit circle at 2 pi f0/16, held there by a radial term, and div is vdd times the gate times 1/2 (1 + tanh(div_sharp 2 i q)). The product 2 i q turns at f0/8. The trapezoidal rule slows a rotation by (w h)^2/12, so the slower pair keeps the phase rate error four times smaller than a pair at f0/8 would. At a step of 1/97 of the div period (100 ps at fo/8 = 102.8 MHz) the div frequency is 0.015% below f0/8, measured over 46 periods. The gate is en and an envelope above div_env (0.2 V), so div stays low in sleep and during the first nanoseconds of start-up. Setting div_on = 0 removes the pair's rotation and holds div low, which lets long sequences take long steps.

## Parameters

| Parameter | Meaning | Source | tt |
|---|---|---|---|
| l_tank | differential tank inductance | design | 10 nH |
| c_couple | coupling cap, each side | design | 7.3 pF |
| var_mid | varactor at the middle of its transition, each side | design | 0.93 pF |
| c_fixed | everything that does not tune, differential | fitted, tuning | 3.083 pF |
| c_bit0, c_bit1, c_bit2 | bank step of each bit, differential | fitted, tuning | 0.1228, 0.2574, 0.5045 pF |
| var_span | varactor swing, each side | fitted, tuning | 0.885 pF |
| var_centre, var_width | centre and width of the C-V transition in vtune | fitted, tuning | 0.640 V, 0.365 V |
| env_kick | envelope left by the enable kick | design | 20 mV |
| handover | fraction of env_final at the handover | design | 0.9 |
| start_delay | enable to the start of growth | fitted, wake-up | 6.34 ns |
| tau_grow | class AB growth | fitted, wake-up | 0.749 ns |
| env_final | settled envelope | fitted, wake-up | 0.873 V |
| env_ab | level the class AB core heads for | fitted, wake-up | 1.735 V |
| tau_loop | class C settling after the handover | fitted, wake-up | 19.2 ns |
| vgb_sleep, vgb_ab, vgb_final | gate bias in sleep, at the handover and settled | fitted, wake-up | 0.900, 1.326, 1.060 V |
| tau_vgb | gate-bias preset | fitted, wake-up | 2.54 ns |
| tau_off | decay with enable low | design | 0.5 ns |
| div_on, div_env, div_sharp | divider on, envelope it needs, edge sharpness | design | 1, 0.2 V, 10 |

The tt column is the card `model/cards/resco_tt.model`.

## Fitting

The model bench (`python3 -m measure.model`, bench `model` in `signoff/resco.toml`) runs the whole circuit through `benches/harness.sp` and `resco_top`, so the core oscillates in closed loop at its own amplitude with every real load on the tank. It uses the drawn cells' extractions and the other cells' schematics, as every whole-circuit bench does. Each run holds one vtune at a 10 ps maximum step, starts from an operating point on its first code and then only turns bank bits on, because after the quiet timer a vtune step moves the varactors' bias copy for microseconds and a cell turned off keeps its switch near vlo (`doc/failures.md`). Enable rises at 10 ns, the first code ends 200 ns after enable and each later one 130 ns after its step (200 ns where bit 2 turns on), with the frequency taken over the last 40 ns. Two runs go side by side. The frequency is counted by zero crossings of ta - tb and multiplied by three.

| Use | vtune (V) and the codes of its run |
|---|---|
| fitted | 0.2: 0, 4; 0.55: 0, 1; 0.9: 0, 2; 1.25: 0; 1.6: 0, 4 |
| compared | 0.375: 2, 6; 1.075: 1, 3 |

- The tuning parameters are fitted by least squares (Levenberg-Marquardt in numpy) on the relative frequency error at the nine fitted points. Codes 1, 2 and 4 show each bit alone, and every compared vtune lies halfway between two fitted ones.
- The envelope parameters are fitted to the wake-up at the start of each fitted run, and the four results are averaged. The growth comes from the envelope peaks between 3% and 60% of final, start_delay from where that growth extrapolates back to env_kick, vgb_ab from vgb at the handover, and tau_vgb from the time vgb takes to cover 63% of its preset swing. env_ab and tau_loop come from a grid search of the model's own envelope against the peaks up to 110 ns.
- env_final and vgb_final are the means over the last 50 ns of each run, because the amplitude loop is still pulling them in at 110 ns.

The bench then writes the card, sweeps the compiled model in ngspice over vtune 0.2 to 1.6 V in 25 mV steps at every code, and prints:

- model.freq_error_pct, the worst error of the compiled model against the transistors at the compared points, held to the specification's 0.3% by model_agreement,
- model.fit_error_pct, the same at the fitted points,
- model.low_ghz, model.high_ghz and model.overlap_mhz, the band set of the compiled model, held by the project rows model_tuning_low, model_tuning_high and model_tuning_overlap.

`make model-cards` runs the bench at each corner and copies the cards into `model/cards/`.

## Results

Each row is the model bench of the CI run of commit 0174a8a (`signoff run signoff/resco.toml`), the same run as the datasheet's. The errors compare the compiled model with the transistors (drawn cells extracted, the rest schematic). The band set comes from the model alone; the transistor band set is the tune bench's of that run. CPU time is that of the bench's job in the run, with two of its ngspice runs side by side.

| Corner | freq_error_pct | fit_error_pct | Model band set | Transistor band set (tune) | Job time |
|---|---|---|---|---|---|
| tt | 0.167 | 0.042 | 2.246 to 2.623 GHz, overlap 52.4 MHz | 2.252 to 2.622 GHz, overlap 54.1 MHz | 6.4 min |
| ss_cold | 0.165 | 0.013 | 2.154 to 2.510 GHz, overlap 33.8 MHz | 2.160 to 2.510 GHz, overlap 35.4 MHz | |
| ff_hot | 0.164 | 0.070 | 2.345 to 2.744 GHz, overlap 72.3 MHz | 2.352 to 2.743 GHz, overlap 74.8 MHz | |

The earlier bench, with vtune staircases, found the compared codes faster on the transistors than in the model by 0.10% to 0.19%; the present errors are of the same size. Code 7, which no run compares, misses by 0.22 to 0.26% at tt (a run outside CI). The bit steps themselves hold within 0.6% across vtune at codes 1, 2 and 4, so the bank is not exactly additive when two bits are on together. The residual at the fitted points (0.02% to 0.07%) follows vtune smoothly and is the tanh's misfit of the C-V transition.

## Limits of the model

- freq is the settled tuned frequency. It carries no frequency settling after enable, which on the transistors takes 94 ns at tt to come within 100 ppm, and no pulling by the amplitude.
- One loop time constant is fitted for the fall after the overshoot. The transistors also have a slow tail, in which vgb is still moving 300 ns after the handover.
- handover and env_kick are design values, not fitted.

## Sequence

`make model-sequence` runs `benches/model_sequence.sp`: 1000 wake-ups of the tt card, 500 ns awake in every microsecond, with div off, vtune swept 0.3 to 1.5 V over 100 wake-ups and band0 toggled every 250. It takes about 8 s. `doc/model_sequence.png` shows the envelope, vgb and frequency of the first four wake-ups and the frequency 400 ns into each of the 1000. Every figure in it comes from the model.

![Model sequence at tt](model_sequence.png)

## Planted fault

`tests/faults/varactor_coupling_quarter.patch` draws each side's coupling caps as one MIM instead of four, a quarter of the area, and changes the schematic to match, so LVS still passes. The varactor's swing through the coupling caps falls, each band narrows, and the overlap of adjacent bands shrinks. The [[fault]] entry expects model_tuning_overlap to fail. With the patch, the earlier model bench gave an overlap of 13.5 MHz at tt and 6.0 MHz at ss_cold (model), against 53.1 and 34.3 MHz without it, so the row fails at ss_cold and still holds at tt; the CI run of 0174a8a catches the fault with the present bench. The model's agreement stays within 0.15% with the patch, which shows that the fit follows the narrower bands.
