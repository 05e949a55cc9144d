# Crossings

The three CI corners pair slow process with low supply and cold, and fast with high supply and hot, with the passives following. The specification's ranges also allow the crossings below, which we run once outside CI with `make crossings` (configuration `crossings/resco_crossings.toml`). Every run simulates the core, varactor, band bank, detector, OTA and start controller extracted from their layouts, and the mixer, buffer, bias, divider and inductors from their schematics. The wake figures come from the wake bench of `make crossings` on the present circuit (`signoff sim crossings/resco_crossings.toml wake`); the step, lo and tune figures from `make crossings` on the circuit before the start current followed the band code, a change that touches only the start-up. They are judged by hand against the limits of `signoff/resco.toml`, because `signoff sim` prints figures and gives no verdict.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -40 C | typical |
| ss_hot_low | ss | 1.62 V | 85 C | typical |
| ff_hot_low | ff | 1.62 V | 85 C | typical |
| ff_cold_high | ff | 1.98 V | -40 C | typical |
| ss_passives_low | ss | 1.8 V | 27 C | res low, cap low |
| ff_passives_high | ff | 1.8 V | 27 C | res high, cap high |

## Wake

Band code 3 at vtune 0.9 V, as in CI:

| Crossing | wake_ns | start_ratio | conduction_deg | overshoot | preset_mv | copy_ppm | largest start peak |
|---|---|---|---|---|---|---|---|
| ss_cold_low | 102 | **1.83** | 162.1 | 4.7 dB | -4.8 | 10.8 | 1.67 V (core vds) |
| ss_hot_low | 198 | **1.84** | 172.9 | 4.0 dB | -183.5 | 8.6 | 1.73 V (core vds) |
| ff_hot_low | 185 | 2.25 | **184.8** | 4.9 dB | -101.0 | 15.6 | 1.68 V (core vds) |
| ff_cold_high | 90 | 4.01 | 157.4 | 8.1 dB | 56.1 | 12.3 | 2.24 V (core vgd) |
| ss_passives_low | 62 | **1.89** | 161.8 | 3.6 dB | -12.0 | 8.9 | 2.01 V (core vgd) |
| ff_passives_high | 126 | 3.91 | **182.1** | 8.6 dB | 135.8 | 1.8 | 1.88 V (core vgd) |

The bottom band, code 7 at vtune 0.2 V, where class C needs the most current (row start_current_bottom):

| Crossing | wake_ns | start_ratio | conduction_deg | overshoot | preset_mv | copy_ppm | largest start peak |
|---|---|---|---|---|---|---|---|
| ss_cold_low | 113 | **1.80** | 162.1 | 4.1 dB | -130.5 | 7.1 | 1.61 V (core vds) |
| ss_hot_low | 183 | **1.77** | 174.5 | 3.6 dB | -321.2 | 7.0 | 1.69 V (core vds) |
| ff_hot_low | 133 | 2.03 | **190.4** | 4.4 dB | -232.3 | 1.5 | 1.63 V (core vds) |
| ff_cold_high | 55 | 3.81 | 159.4 | 7.8 dB | -36.1 | 1.8 | 2.19 V (core vgd) |
| ss_passives_low | 97 | **1.80** | 159.3 | 3.4 dB | -123.5 | 7.4 | 1.98 V (core vds) |
| ff_passives_high | 83 | 3.45 | **185.2** | 8.1 dB | 50.5 | 0.6 | 1.81 V (core vgd) |

Limits: wake_ns 400 or less (stretch 200), start_ratio 2 or more, conduction_deg 180 or less, start peaks 2.3 V or less. preset_mv (vgb 20 ns after the handover, less its final value) has a design target of 30 mV, copy_ppm (the varactor bias copy's distance from vref at the end, in ppm of fo) one of 20 ppm, and the overshoot one of 3 dB; none is a row.

- Wake-up is met everywhere, and the stretch 200 ns too, by 2 ns at ss_hot_low on code 3. There the preset lands 184 mV low, because the class-C level rises with temperature on the slow process while the replica's level falls, and the loop takes the rest.
- start_ratio misses on the slow process at 1.62 V and at 1.8 V with the passives low: 1.83 to 1.89 on code 3 and 1.77 to 1.80 on code 7. The drawn cells' wiring on nbias and pb makes the bias later at enable (`doc/failures.md`).
- class_c misses at ff, 1.62 V, 85 C and with the passives high: 184.8 and 182.1 degrees on code 3, and 190.4 and 185.2 on code 7, where class C needs the most current.
- Every start peak is under 2.3 V; the largest is 2.24 V (core gate to drain, ff_cold_high, code 3).
- The copy of vref ends within 16 ppm of vref at every crossing.

### Why class C is lost at the two fast crossings

Each core device conducts while its gate-source voltage is above its effective threshold. The gate swings by k A about vgb, where A is the drain swing and k the gate share (about 0.72 here), and the source sits on the tail node. So the angle widens when the loop needs more current from a smaller gate swing, or when the threshold falls. The final states of the wake runs of `make crossings` on code 3, on the circuit before the start current followed the band code (the present run gives the same conduction angles within 0.1 degree):

| Crossing | swing, peak differential | vgb | tail | vgb - tail | core current | conduction |
|---|---|---|---|---|---|---|
| ff_hot_low | 846 mV | 1.096 V | 0.523 V | 0.573 V | 2.34 mA | 184.8 deg |
| ff_passives_high | 614 mV | 1.010 V | 0.428 V | 0.582 V | 1.79 mA | 182.1 deg |
| ff_cold_high | 724 mV | 0.951 V | 0.378 V | 0.573 V | 1.86 mA | 157.4 deg |
| ss_hot_low | 1000 mV | 1.246 V | 0.591 V | 0.655 V | 2.64 mA | 172.8 deg |

- ff_hot_low and ff_cold_high hold the same gate bias over the tail (0.573 V), but at 85 C the threshold is about 0.1 V lower, so the same mean bias sits above threshold and the device conducts for more than half the cycle.
- ff_passives_high regulates the smallest swing (614 mV, with resistors and MIMs high), so its gate swing is the smallest and the core draws its current from a bias near threshold.
- A larger gate share narrows the pulse but raises the start peak at ff_hot, about 12 mV for each degree taken off at ff_hot_low (three attempts in `doc/failures.md`). The start peak at ff_hot is 2.257 V on code 3 (CI run) and 2.301 V on code 0 at vtune 1.6 V (`make bands`), so the 5 degrees needed would take it past the 2.3 V row. The row stands pending.

## Step

| Crossing | overshoot_pct | squeg_events |
|---|---|---|
| ss_cold_low | 1.8 | 0 |
| ss_hot_low | 1.2 | 0 |
| ff_hot_low | 0.7 | 0 |
| ff_cold_high | 7.6 | 0 |
| ss_passives_low | 3.7 | 0 |
| ff_passives_high | 0.7 | 0 |

Every crossing meets loop_overshoot (20% or less) and loop_squegging (none). The step bench first stepped vref at 250 ns, before the quiet timer had opened the varactor copy's bypass at ss_hot_low, so the pin's edge took some 60 ns and its post refused the record; the steps now come at 400 and 850 ns, and the table is from `signoff sim crossings/resco_crossings.toml step` with that deck.

## Lo, at both band edges

| Crossing | fo_dbc | f2o_dbc | swing_mv | idd_ma | 2.400 GHz edge | 2.4835 GHz edge |
|---|---|---|---|---|---|---|
| ss_cold_low | -45.1 | -51.4 | 790 | 5.30 | code 5, 0.983 V | code 3, 1.046 V |
| ss_hot_low | -43.5 | -55.1 | 768 | 5.78 | code 5, 0.930 V | code 3, 0.995 V |
| ff_hot_low | -41.2 | -56.0 | 671 | 5.45 | code 4, 0.832 V | code 2, 0.866 V |
| ff_cold_high | -44.2 | -54.5 | 869 | 5.19 | code 4, 0.845 V | code 2, 0.875 V |
| ss_passives_low | -48.0 | -52.4 | 827 | 6.44 | code 7, 0.441 V | code 6, 1.015 V |
| ff_passives_high | -32.7 | -50.9 | 382 | 4.89 | code 1, 0.733 V | code 0, 1.004 V |

Every crossing meets the spur rows (-30 dBc), the swing row (250 mV), the ratio rows and every steady stress row: the largest gate voltage is 1.86 V (band switch, ff_cold_high) and the largest drain-source voltage 1.95 V (core, ff_cold_high). At ff_passives_high the -40 dBc target is missed; the 3fo tanks' trim MIMs are high there, which puts the tanks below the band.

## Tune, at the passives crossings

| Crossing | low_ghz | high_ghz | overlap_mhz | vrefq_ppm |
|---|---|---|---|---|
| ss_passives_low | 2.384 | 2.751 | 48.5 | 9.4 |
| ff_passives_high | 2.135 | 2.505 | 55.1 | 2.6 |

Both meet tuning_low, tuning_high and tuning_overlap, with 16 MHz of margin at the bottom of the band at ss_passives_low and 22 MHz at the top at ff_passives_high.
