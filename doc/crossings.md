# Crossings

The three CI corners pair slow process with low supply and cold, and fast with high supply and hot, with the passives following. The specification's ranges also allow the crossings below, which we run once outside CI with `make crossings` (configuration `crossings/resco_crossings.toml`). The figures come from the run of the present circuit: the core, varactor, band bank, detector, OTA and start controller extracted from their layouts, the mixer, buffer, bias, divider and inductors from their schematics. They are judged by hand against the limits of `signoff/resco.toml`, because `signoff sim` prints figures and gives no verdict.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -40 C | typical |
| ss_hot_low | ss | 1.62 V | 85 C | typical |
| ff_hot_low | ff | 1.62 V | 85 C | typical |
| ff_cold_high | ff | 1.98 V | -40 C | typical |
| ss_passives_low | ss | 1.8 V | 27 C | res low, cap low |
| ff_passives_high | ff | 1.8 V | 27 C | res high, cap high |

## Wake

| Crossing | wake_ns | start_ratio | conduction_deg | overshoot | preset_mv | copy_ppm | largest start peak |
|---|---|---|---|---|---|---|---|
| ss_cold_low | 102 | **1.79** | 162.1 | 4.7 dB | -4.9 | 10.8 | 1.66 V (core vds) |
| ss_hot_low | 199 | **1.82** | 172.8 | 4.1 dB | -178.4 | 8.6 | 1.74 V (core vds) |
| ff_hot_low | 184 | 2.19 | **184.8** | 5.1 dB | -98.3 | 15.7 | 1.68 V (core vds) |
| ff_cold_high | 90 | 3.77 | 157.4 | 7.9 dB | 53.3 | 12.6 | 2.21 V (core vgd) |
| ss_passives_low | 69 | **1.84** | 161.8 | 3.6 dB | -16.6 | 9.1 | 2.01 V (core vgd) |
| ff_passives_high | 125 | 3.72 | **182.1** | 8.6 dB | 132.2 | 1.9 | 1.89 V (core vgd) |

Limits: wake_ns 400 or less (stretch 200), start_ratio 2 or more, conduction_deg 180 or less, start peaks 2.3 V or less. preset_mv (vgb 20 ns after the handover, less its final value) has a design target of 30 mV, copy_ppm (the varactor bias copy's distance from vref at the end, in ppm of fo) one of 20 ppm, and the overshoot one of 3 dB; none is a row.

- Wake-up is met everywhere, and the stretch 200 ns too, by 1 ns at ss_hot_low. There the preset lands 178 mV low, because the class-C level rises with temperature on the slow process while the replica's level falls, and the loop takes the rest.
- start_ratio misses on the slow process at 1.62 V and at 1.8 V with the passives low. The schematic gave 2.03 to 2.08 there; the drawn cells' wiring on nbias and pb makes the bias later at enable (`doc/failures.md`).
- class_c misses at ff, 1.62 V, 85 C and with the passives high, as before.
- The copy of vref ends within 16 ppm of vref at every crossing.

### Why class C is lost at the two fast crossings

Each core device conducts while its gate-source voltage is above its effective threshold. The gate swings by k A about vgb, where A is the drain swing and k the gate share (about 0.72 here), and the source sits on the tail node. So the angle widens when the loop needs more current from a smaller gate swing, or when the threshold falls. The final states of this run:

| Crossing | swing, peak differential | vgb | tail | vgb - tail | core current | conduction |
|---|---|---|---|---|---|---|
| ff_hot_low | 846 mV | 1.096 V | 0.523 V | 0.573 V | 2.34 mA | 184.8 deg |
| ff_passives_high | 614 mV | 1.010 V | 0.428 V | 0.582 V | 1.79 mA | 182.1 deg |
| ff_cold_high | 724 mV | 0.951 V | 0.378 V | 0.573 V | 1.86 mA | 157.4 deg |
| ss_hot_low | 1000 mV | 1.246 V | 0.591 V | 0.655 V | 2.64 mA | 172.8 deg |

- ff_hot_low and ff_cold_high hold the same gate bias over the tail (0.573 V), but at 85 C the threshold is about 0.1 V lower, so the same mean bias sits above threshold and the device conducts for more than half the cycle.
- ff_passives_high regulates the smallest swing (614 mV, with resistors and MIMs high), so its gate swing is the smallest and the core draws its current from a bias near threshold.
- A larger gate share narrows the pulse but raises the start peak at ff_hot, about 12 mV for each degree taken off at ff_hot_low (three attempts in `doc/failures.md`). The start peak at ff_hot is now 2.251 V (CI run), so the 5 degrees needed would take it past the 2.3 V row. The row stands pending.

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
