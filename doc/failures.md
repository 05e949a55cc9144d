# Design failures

Each entry is a failure met while building the circuit, with its cause and the fix that went in. Figures come from the schematic at the corner named unless an entry says otherwise.

## Detector held the swing at 0.74 V

- **Failed:** the first closed loop at tt settled at 0.74 V peak differential on the core instead of about 1 V.
- **Cause:** with 100 fF coupling the detector gates saw nearly the whole tank swing, so vdet reached vref early.
- **Fix:** the coupling capacitors went down to 28 fF against about 13 fF of PMOS gate. The loop now holds about 0.9 V at tt.

## Start current below twice the class-C current at ss_cold

- **Failed:** with one 12 um tail device, the class-AB start drew 3.9 mA at ss_cold against 2.7 mA in class C, a ratio of 1.4.
- **Cause:** the tail device's saturation current sets the start current, and it falls at 1.62 V and -40 C.
- **Fix:** a second tail device that only the boost timer turns on, so the start current is 7.3 mA at ss_cold and 8.8 mA at tt. The class-C tail keeps its 12 um.

## A wide tail made class C bistable and parked vgb on the floor

- **Failed:** widening the single tail device to 24 um fixed the start current but the loop settled with vgb on the floor and 2.3 to 2.5 V of swing at tt and ff_hot, and squegged at ss_cold.
- **Cause:** with less tail resistance the pair sustains a large swing at a gate bias below its small-signal start level, so the amplitude no longer falls with vgb down to the floor. This is the bistable case of the design review's R4.
- **Fix:** the class-C tail stays at 12 um and the start current comes from the separate start tail above.

## Mixer drew 4 mA

- **Failed:** the first whole-circuit run drew 8.1 mA at tt.
- **Cause:** the vbrf replica was a 1 um finger, while the mixer's RF device is built of 4 um fingers, so the RF device ran at several times its planned density.
- **Fix:** the replica is one 4 um finger of the RF device at 20 uA, a 1 to 38 ratio. Supply current fell to 5.0 mA.

## The two 3fo products partly cancelled

- **Failed:** the fo spur at the output was -31.8 dBc at tt with 1.8 pF on the tail.
- **Cause:** the tail's 2fo peaked about 35 degrees after the LO peaks, so the commutated 2fo subtracted from the commutated DC at 3fo and added to it at fo.
- **Fix:** Ctail went up to 4.1 pF, which turns the 2fo towards quadrature. The fo spur improved to -35.2 dBc in the same run. An inverted 2fo drive would add a further 16 dB of fo rejection but needs a stage that the plan does not have.

## Loop overshoot of 49% after a reference step

- **Failed:** with 2.9 pF of compensation the step bench gave 48.7% overshoot on vgb at tt.
- **Cause:** the crossover was too close to the class-C envelope pole and the gate pole. A larger compensation capacitor alone fixed the overshoot but lengthened wake-up to 475 ns, because the OTA then slewed vgb for 300 ns.
- **Fix:** 11.9 pF of compensation, the gate resistors cut from 5 to 3 kohm to raise the gate pole, and a boost that pulls vgb straight down to the floor with 240 uA while the timer runs. Overshoot is now 9.5% and wake-up 140 ns at tt.

## Sleep current read as 3.4 uA

- **Failed:** the first sleep bench gave 3.4 uA at 85 C, averaged from 0.7 to 1.4 us.
- **Cause:** the varactor's coupling capacitors discharge from vbv through its bias resistors with a time constant near 1 us after enable falls, and the supply delivers that charge. The static leakage was 44 nA.
- **Fix:** none in the circuit. The sleep bench now sleeps for 20 us and averages the last 10 us, which is what a duty-cycled radio sees between packets.

## Core collapses in the handover at ss_cold

- **Failed:** at ss_cold the first circuit's wake bench gave 848 ns against 400 ns. The swing died about 25 ns after the boost ended and the core restarted about 600 ns after enable.
- **Cause:** the boost pulled vgb onto a floor at 0.76 V while the core stopped sustaining below about 0.87 V once the start tail was off. The floor's replica (one finger at 20 uA over a scaled MOS tail) did not track the sustain level across corners.
- **Attempts:** the boost through the OTA's tail (570 ns at tt), and floor thresholds of 40 and 60 uA (the floor then sat above the class-C point at tt and ff_hot).
- **Fix:** the timer went. The handover is now closed-loop and happens once: a start tail mirrored from iref carries the start current while the class-C tail is off, a replica-referenced comparator presets vgb to the class-C level, and a latch swaps the tails when vdet first reaches vref. The floor is the same replica at 25 uA, between the sustain level and the class-C level at every corner. Wake-up is now 160 ns at tt, 199 ns at ss_cold and 106 ns at ff_hot.

## The core stayed near class B

- **Failed:** with the pair at 80 um and a 12 um switch tail, conduction was 177 degrees at tt. Widening the pair to 120 to 240 um alone gave 178 to 196 degrees.
- **Cause:** the gate swing was too small against the span from 5% to full current, and the tail's 2fo ripple, in phase with the pulses, took a quarter of the gate swing.
- **Fix:** a 200 um pair, a gate share of about 0.7 (21 um coupling MIM) and a 200 ohm poly tail, which lifts the tail node to 0.48 V and keeps the steady gate-drain voltage at ff_hot near 1.9 V. A larger tail capacitor (8.2 pF) was tried and widened the pulses at ff_hot (184 degrees), so Ctail stays at 2.9 pF. Conduction is now 156 to 158 degrees at the three corners.

## The replica's terminal current overstated the conduction angle

- **Failed:** the first conduction measurement gave 196 degrees where the channel current gave 158.
- **Cause:** at 810 MHz the junction and overlap capacitance of a 200 um device carries about a tenth of its peak current, which stays above the 5% threshold.
- **Fix:** the wake bench reads the replicas' channel current (`@m...[id]` of the bench's own replica devices).

## The preset overshot and the envelope reached 10 dB

- **Failed:** a strong pull-up on vgb, controlled from a slow mirror node, took vgb to 1.75 V in the first 10 ns at tt; the envelope reached 1.6 V against 0.86 V.
- **Cause:** the sensing path lagged the 1 mA pull-up by several ns.
- **Fix:** vgb is now held by a comparator against a diode-connected replica (vrep), whose output drives both a pull-up and a pull-down.

## The current-sensing replica ran out of headroom at 1.62 V

- **Failed:** at ss_cold vgb ran up to 1.5 V during the start while the replica never reached its reference current.
- **Cause:** the replica's source sits at the tail level (0.5 V) and its drain hung from a PMOS diode, so at 1.62 V it was in triode; the series switches in its source added some 3 kohm.
- **Fix:** the replica is diode-connected and fed by PMOS sources, and a comparator compares vgb with it.

## The iref switch starved the bias at ss and 1.62 V

- **Failed:** at ss_cold the iref pin sat at 1.46 V, the bench source lost its headroom and every mirror ran at about 60%.
- **Cause:** the NMOS switch had its source at nbias (0.85 V) and its gate at 1.62 V, so it had no overdrive.
- **Fix:** a transmission gate with a low-threshold NMOS, made long (l=0.5) to keep its leakage at 85 C small.

## Slow bias lines at enable

- **Failed:** the mirror gates, with the buffer's 75-unit tail on them, took 30 to 40 ns to come up at ss_cold, so the start tail was late; a 1 pF kick on nbias then overshot to 0.97 V and ran every mirror hot.
- **Fix:** the buffer has a master of its own, nbias carries only small gates, and small kicks (0.1 to 0.25 pF) bring nbias, pb and nstart most of the way up.

## The start tail lost current

- **Failed:** the start tail gave 2.7 to 3.7 mA where its mirror ratio asks for 6 mA.
- **Cause:** at l=0.15 its current fell by 30% at 0.3 V drain to source, and the series switch in its source took some 50 mV of gate drive.
- **Fix:** l=0.3, and the latch cuts it at its gate (nstart) in resco_bias.

## Sleep current through the pull-down

- **Failed:** vgb sat at 0.2 V in sleep.
- **Cause:** the latch holds start high in sleep, so the pull-down leg was on while the hold device pulled vgb up.
- **Fix:** enb in series with the pull-down, and the pull-ups on a supply switch opened in sleep.

## vgb sleeping at vdd kicked the mixer below ground

- **Failed:** with vgb held at vdd in sleep, the output came up only 150 ns after enable.
- **Cause:** the tail node floated near 1.4 V in sleep, and its fall at enable pulled the mixer's AC-coupled RF gate to -0.5 V, from where its 10 kohm bias recovered slowly.
- **Fix:** vgb waits at vref in sleep, below every start level, and the preset pulls it up.

## vref carried 30 mV of 2fo

- **Failed:** at ff_hot the step bench saw vref ripple between 0.87 and 0.93 V and refused the record.
- **Cause:** the tank's common-mode 2fo reaches vref through the varactor and band-switch bias resistors, and the bench's 1 kohm source impedance.
- **Fix:** the varactor and bank take their bias from vrefv, a 1 kohm, 2 pF filtered copy of vref in resco_bias.

## A faster OTA starved its input pair

- **Failed:** with a 60 uA OTA tail the loop settled at ss_cold with vdet 60 mV below vref and the swing at 0.69 V.
- **Cause:** the PMOS loads then needed 1.1 V, which left the vref-side input device in triode.
- **Fix:** back to 20 uA. The faster OTA had not shortened the frequency settling anyway.

## On band switches saw the whole supply

- **Failed:** the lo bench gave 2.02 V gate to source and gate to drain on the band switches at ff_hot (1.98 V), against the 1.95 V that the kit's 1.8 V models hold to.
- **Cause:** an on switch had its gate at vdd and its drain and source pulled to ground by the bank's bias inverter, so it saw the supply itself plus some 40 mV of the tank's residual swing. The mid-rail bias of the off switches did not touch the on state.
- **Fix:** the bias inverter's NMOS now pulls to vlo, a rail at about 8% of vdd from a divider in resco_bias that is cut in sleep. The on switch sees 1.85 V at ff_hot (lo bench, drawn bank). Its gate drive falls by 8%, which the switch's size covers. In sleep, with no divider current, the on switches still sit at the supply, as every logic gate does.

## The varactor model overflowed in the operating point

- **Failed:** at the ff_passives_high crossing (ff, 1.8 V, 27 C, res and cap high) the wake, step and lo runs printed "out of range for cosh" from the kit varactor and were refused.
- **Cause:** from a zero initial guess, Newton's first step threw the varactor gate nodes far enough that the model's log(cosh()) charge term overflowed. Gmin stepping then found the right operating point, but the error stands in the log.
- **Fix:** the harness gives the varactor gates a nodeset at vref, where they sit in every operating point. The operating point itself does not change.

## The band-edge search missed the top edge by 5.7 MHz

- **Failed:** at ff_passives_high the lo bench landed at 2.4778 GHz for the 2.4835 GHz edge after one correcting rerun, against a 5 MHz window.
- **Cause:** the top edge needs code 0, the furthest from the two survey codes, where the survey's linear-in-code model is least exact, and one Newton step on vtune from the survey's parabola did not close the gap.
- **Fix:** the search may rerun twice. The window stays at 5 MHz.

## Start current below twice the class-C current at ss_cold

- **Failed:** with the drawn cells the wake bench gives a start ratio of 1.74 at ss_cold, against 2. The schematic gave 2.19. The crossings give 1.43 to 1.70 on the slow process at 1.62 V, cold and hot, and at 1.8 V with the passives low.
- **Cause:** at ss and 1.62 V the start phase lasts about 12 ns. vgb waits at vref (0.9 V) in sleep and the preset raises it to the class-C level (1.27 V) through three series PMOS, so for the first 3 to 5 ns the tail node is below 0.3 V and the start tail runs in triode. The drawn core's extra gate capacitance slows the rise further.
- **Attempt 1:** 56 start-tail fingers: 1.68 at ss_cold on the schematic.
- **Attempt 2:** 66 fingers: 2.19 on the schematic, 1.75 with the drawn cells.
- **Attempt 3:** the start diode at 200 uA instead of 100 uA, so that nstart is up sooner: 1.44 with the drawn cells, because the faster start brought the handover sooner and the slow first ns weighed more.
- **Also tried:** vgb held at vdd in sleep gave 2.26 on the schematic, but it needs the OTA's hold device redrawn as a PMOS, and with the earlier mixer it kicked the RF node below ground at enable.
- **Attempt 4:** a 0.75 pF kick from enb onto vgb, to lift it from vref most of the way to the preset level: 1.59 at ss_cold with the drawn cells, and wake-up 290 ns at tt instead of 235. The replica's own level (vrep) comes up only 4 to 6 ns after enable at ss and 1.62 V, so the preset comparator pulled the kicked vgb back down to it.
- **Seen in that run:** no current reaches the tank for the first 6 ns at ss_cold. The tail node sleeps at 0.67 V (vgb at vref less a threshold), and the start tail must first discharge Ctail, while nstart sits near 0.6 V against its 0.87 V working point after a kick sized for the other corners.
- **Attempt 5:** a larger nstart kick (0.8 pF in place of 0.25 pF), so that nstart is near 0.8 V 2 ns after enable at ss_cold: start ratio 2.21 at ss_cold and 3.22 at tt, but 4.20 at ff_hot, where the kick overshoots nstart's working point and the start peak reached 2.53 V gate to drain against the 2.3 V start-stress row. A kick sized in between leaves ss_cold below 2 (1.98 at 0.5 pF in a 90 ns run) or ff_hot near the stress bound.
- **Also tried, in 90 ns runs at ss_cold:** a start diode three and five times wider at three and five times the current, with the start tail's ratio kept, so that nstart charges faster. The wider PMOS source loads pb, so nstart came up later and the handover took 31 ns at three times, and did not come within 90 ns at five.
- **Next:** a start that reaches its working point at every corner without overshoot, for example the nstart kick clamped by a replica of nstart's working point, or the vdd sleep hold in the drawn OTA, now that the common-gate mixer recovers from the tail's fall within a few ns.
- **Fix:** none of these was the cause. The start tail's own bias came up late (next entry).

## The handover comparator tripped before vdet reached vref

- **Seen:** on the OTA's own bench, the handover latch clears start with vdet some 42 mV below vref at tt and 134 mV below at ff_hot.
- **Cause:** the comparator's output (over) hangs from its input pair's common source, so with vdet below vref it cannot fall much below about 0.4 V. The latch's pull-down (xmln) then already conducts, and at ff_hot its low threshold lets it beat the weak keeper early.
- **Consequence:** the start tail is cut a little before the loop's error crosses zero, which offsets part of the detector's lag and keeps the envelope overshoot down, but the trip point moves with process and it shortens the start window at every corner.
- **Fix:** the start controller moved into a cell of its own, resco_handover, and two inverters now square over before the latch's pull-down, so the latch trips at the comparator's balance point. The cell's own bench holds the trip point within 10 mV of vref.

## The start tail came up late on the slow process

- **Failed:** at ss and 1.62 V no core current flowed for the first 6 ns after enable, whatever was done to nstart, vgb or the gates. With vgb held at vdd in sleep (so that the pair conducts from the first ns) the start ratio was still 1.90 at ss_cold and 1.70 at the ss_cold_low crossing, and a start diode at 130 uA reached only 2.0 there.
- **Cause:** every PMOS source hangs on pb, whose master ran at 20 uA. The enable kick leaves pb about 0.2 V short of its working point at 1.62 V, and 20 uA took some 8 ns to pull it the rest of the way, so the start diode, the replica and its sources all ran at 60 to 75% of their currents through most of the start. The attempts on nstart's kick, vgb's sleep level, the gate resistors (1.5 kohm, a scratch copy of the core) and a faster preset comparator each gained under 0.1.
- **Fix:** the pb master runs at 100 uA (five units), so pb settles within a few ns. The start diode then came down from 100 to 85 uA, because with pb fast the start at ff_hot overshot to a 2.40 V gate-drain peak. The start ratio is 2.84, 2.47 and 2.77 at tt, ss_cold and ff_hot in 700 ns scratch wake runs (start controller and OTA from their schematics with wire estimates, other drawn cells extracted), and 2.03 to 2.08 at the slow crossings.

## The start overshoot at ff_hot against the start current on the slow process

- **Failed:** every change that raised the start ratio at the slow crossings raised the start peak at ff_hot: 90 uA in the start diode gave 2.26 at ss_cold_low and a 2.303 V gate-drain peak at ff_hot, against the 2.3 V row.
- **Cause:** the start tail is a fixed current, while the class-C current it is compared with grows with the regulated swing, which is largest with the passives low. At ff the envelope grows e-fold in under 1 ns and outruns the detector and the latch.
- **Fix:** a second pair on the firing threshold takes three quarters of the start diode's current once vdet has made about 65% of its rise, so the last part of the rise is slower. With 85 uA in the diode the ff_hot peak is 2.267 V and the ratio 2.05 with the passives low.

## The preset landed on the extracted OTA 120 mV high

- **Failed:** the landed OTA put vgb 120 mV above its final value at tt and 190 mV at ff_hot after the handover, while its schematic landed within 5 mV at tt.
- **Cause:** the bias comparator's output fz slews at about 0.2 V/ns, and with the layout's wiring on vrep, fz and vgb it was still turning the pull-down on when the latch ended the preset. The replica (ten fingers over 9 kohm at 50 uA) also sat 15 to 60 mV above the class-C level across the corners.
- **Fix:** the schematic now carries wire estimates on the controller's nodes, so it shows the same lag; the replica is one 5 um finger over 4.5 kohm at 60 uA, within 15 mV of the class-C level at tt, ss_cold and ff_hot (DC runs of the replica); the preset holds vgb on that level for about 25 ns after the handover; and the OTA runs at two and a half times its former gm, so the loop finishes what is left with a time constant near 30 ns.

## A faster preset comparator pulled vgb down at enable

- **Failed:** with 40 uA in the bias comparator vgb fell to 0.79 V 4.5 ns after enable at ss_cold.
- **Cause:** the comparator woke before the replica had come up, saw vgb above vrep and pulled it towards a level that was still rising.
- **Fix:** fz is held low until vrep passes an inverter's threshold, and the comparator stays at 20 uA.

## The varactor bias copy's capacitor measured 5 fF

- **Failed:** the first quiet copy of vref rippled by 25 mV at 2fo.
- **Cause:** the 40 pF MOS capacitor had its gate and drain swapped in the instance line, so its gate sat on ground.
- **Fix:** drain, gate, source and body in the kit's order.

## The bypass of the varactor bias copy was open at ss_cold

- **Failed:** the copy sat 1.1 mV below vref at ss_cold with the bypass closed, and held that when the quiet timer opened it.
- **Cause:** a transmission gate of regular devices at 0.9 V with a 1.62 V supply has almost no overdrive at ss and -40 C.
- **Fix:** low-threshold devices in the bypass, and the quiet timer moved from about 120 to about 250 ns after the handover so that the start's pumping has ended. The copy now ends within 0.3 mV of vref at the three CI corners.

## The detector's bias carries flicker into the loop (open)

- **Failed:** the first full phase-noise estimate gave -101.6 dBc/Hz at tt, against the -108 row (pn bench on the start controller and OTA schematics).
- **Cause:** vbpd, which biases the detector's gates, carries about 90 nV/rtHz at 1 MHz from the nbias master and the replica's 2/0.5 NMOS mirror, and the detector passes it to vdet about 3.6 times over. The detector's own noise (its 30 kohm gate resistors and channel noise, power-averaged over 16 phases of the cycle, an upper bound) is about 140 nV/rtHz on its own.
- **Attempt 1:** a 250 kohm, 20 pF filter near 30 kHz between vbpd and the detector's gates, bypassed through the start. The detector's gates pump charge as the swing changes, and behind the filter that charge came back slowly, so the step bench's vgb overshoot rose to 30.5% at the ff_cold_high crossing (19.1% without it).
- **Attempt 2:** a 52.5 kohm poly resistor feeding the replica in place of the mirror. It adds no flicker, but the replica's current fell, the loop regulated 1.12 V at tt instead of 0.87 V, and the class-C current rose so far that the start ratio fell to 1.61 at the ss_hot_low crossing.
- **Attempt 3:** a long replica source (4.2/2) with its gate taken from nbias through a 250 kohm, 4 pF filter, bypassed through the start. The bypass put the 4 pF on nbias at enable, nbias took some 100 ns to come up, and the handover came 120 ns after enable at every corner. The detector's noise with its bias filtered was 139 nV/rtHz.
- **Next:** a quieter nbias master (a long device with its mirror copies at the same length), or a detector whose gain to its bias is lower.

## Conduction above 180 degrees at the fast crossings (open)

- **Failed:** `make crossings` gives 184.3 degrees at ff, 1.62 V, 85 C and 181.6 degrees at ff, 1.8 V, 27 C with res and cap high, against the class_c row's 180. The CI corners give 168 to 172.
- **Seen:** at ff, 1.62 V, 85 C the final gate-source voltage of a core device averages 0.57 V with 0.56 V peak to peak, against 0.62 V and 0.59 V at tt, while the threshold is lower, so each device stays above 5% of its peak for longer.
- **Analysis:** `doc/crossings.md` (Why class C is lost at the two fast crossings) compares the final states. At 85 C the same bias over the tail sits above a lower threshold, and with the passives high the loop holds only 615 mV, so the gate swing is small.
- **Attempts:** the gate share was raised by shrinking the divider-bottom MIMs (xcga, xcgb) in the core, in the schematic and the extracted netlist of a scratch copy, with the wake bench at ff_hot_low (crossings configuration) and at ff_hot (signoff/resco.toml), `signoff sim ... wake --samples 0`. None was adopted.

| Attempt | xcga, xcgb | conduction at ff_hot_low | wake_ns at ff_hot_low | start vgd at ff_hot (row 2.3 V) | conduction at ff_hot |
|---|---|---|---|---|---|
| present | 8 x 8 um | 184.3 deg | 259 ns | 2.246 V | 172.1 deg |
| 1 | 5 x 5 um | 178.7 deg | 316 ns | 2.314 V, missed | 166.3 deg |
| 2 | none | 174.6 deg | 333 ns | 2.371 V, missed | 162.0 deg |
| 3 | 5.7 x 5.7 um | 179.9 deg | 307 ns | 2.297 V | 167.5 deg |

- **Result:** along this lever each degree taken off the conduction angle at ff_hot_low adds about 12 mV to the start peak at ff_hot, and the present circuit needs 4.3 degrees with 54 mV of stress margin. Attempt 3 meets both, with 0.1 degree and 3 mV to spare, which the redrawn core's extraction alone can take away, and at ff_passives_high it gives 176.8 degrees with wake_ns at 393 ns. It stays unadopted, and the row stays pending.
- **Next:** a lever that narrows the pulse without raising the start peak, for example a lower start overshoot (the envelope's 5 to 6 dB) so that the start stress leaves room for the larger gate share.

## A folded resistor in the start controller simulated 20% high

- **Failed:** the first extracted resco_handover left vgb about 50 mV high through the preset hold, and the wake at tt took 120 ns.
- **Cause:** the replica's 4.5 kohm source resistor was drawn as two 2 um segments. Each res_high_po segment carries its own contact head of about 0.68 kohm, so the pair came out at 5.58 kohm. LVS merges series resistors without comparing their bodies, so it passed.
- **Fix:** every resistor in the cell is one straight segment, as the schematic writes it.

## The OTA's tail would not draw wider than its pair's row

- **Failed:** with the tail at 5 um in two or four fingers, the extraction gave 4 um, and LVS refused it.
- **Cause:** not traced. The tail stands in the input pair's row, which the script lays out for 2 um tail fingers, and every finger came out 80% of its drawn width.
- **Fix:** the tail stays at two 2 um fingers (40 uA) and the pair and mirror at 2.5 and 5 um, so the OTA runs at about 2.2 times its former gm.

## Start current at the slow crossings with the drawn start controller (open)

- **Failed:** with resco_ota and resco_handover drawn, `make crossings` gives a start ratio of 1.79 at ss_cold_low, 1.82 at ss_hot_low and 1.84 at ss_passives_low, against 2.03 to 2.08 on their schematics.
- **Cause:** the drawn cells add about 24 fF of wiring on nbias and 21 fF on pb, and nbias's load grew with the new mirror copies, so the enable kicks in resco_bias, sized for the old loads, leave the bias further short at enable and the start tail comes up later.
- **Attempt:** a 0.17 pF nbias kick in place of 0.12 pF: 2.04 at ss_cold_low, but the start peak at ff_hot rose from 2.251 to 2.328 V gate to drain, past the 2.3 V row, because the kick scales with the supply.
- **Now:** with the band-weighted start diode and the 0.3 pF nstart kick, 1.83, 1.84 and 1.89 on code 3, and 1.80, 1.77 and 1.80 on code 7 at vtune 0.2 V (the wake bench of `make crossings`).
- **Next:** a kick whose size does not follow the supply, for example from a node that swings to a fixed level at enable.

## Start current under twice class C on the bottom band

- **Failed:** the wake bench on band code 7 at vtune 0.2 V gave a start ratio of 1.87 at ss_cold, against 2, where code 3 at 0.9 V gave 2.19. Until then no bench had run a code other than 3.
- **Cause:** the class-C current that holds the regulated swing grows with the tank's capacitance, by about 3% of code 3's for each code step and more at the low end of vtune (1.96 mA on code 0 and 2.45 mA on code 7 at ss_cold and vtune 0.2 V), while the start tail carried one mirror value on every code. At ss and 1.62 V the start current also reaches the tank only about 5.5 ns after enable, so the first part of the window is lost to the ramp.
- **Attempts,** each in 130 ns start-up runs of codes 0, 3 and 7 at vtune 0.2 V (scratch decks, not kept):
  - band copies of pb 0.5 to 2 um wide at l=0.5: narrow short PMOS carry up to twice their share of width, so code 3's diode rose by 5% at ff_hot and its start peak by 85 mV;
  - 1 um long copies switched on their drain side: those switches have only about 0.9 V of gate drive at ss_cold, and bit 2 gave 8 uA of its 10;
  - calibrated copies with supply-side switches alone: the ratio is flat over the codes, but about 2.0 at ss_cold on every code;
  - a 0.35 pF nstart kick in place of 0.25 pF: 2.15 at ss_cold on codes 0, 3 and 7, but the ff_hot start peak rose by 60 mV, which on code 3 at vtune 0.9 V would reach the 2.3 V row;
  - 120 uA in place of 90 uA through the replica during the start, to lift vgb and the start tail's drain at ss: the preset slews vgb too slowly for it to follow, so ss_cold gained 0.02 while ff_hot gained 0.2;
  - a start diode of two fingers at twice the current, for a faster nstart: pb came up later under the larger load, and ss_cold gained nothing;
  - a 0.13 pF pb kick in place of 0.1 pF: no gain.
- **Fix:** each set band bit adds its binary weight of 2.6 uA units (tt) to the start diode through a supply-side switch, on a fixed part cut to 84 uA, so code 3 keeps its former current, and the nstart kick is 0.3 pF. `make bands` gives 2.056 or more at ss_cold on every code at vtune 0.2 V, and 2.07 on code 7, where the former circuit gave 1.87 (datasheet, start current on every band).

## Start peak at ff_hot on the top band at vtune 1.6 V (open)

- **Failed:** `make bands` gives a gate-to-drain peak of 2.301 V on the core pair during the start at ff_hot on code 0 at vtune 1.6 V, against the 2.3 V row, and 2.292 V on code 1. The wake bench's own point, code 3 at 0.9 V, gives 2.257 V.
- **Cause:** the peak follows the envelope's overshoot, which grows with vtune on each code (4.4, 4.8 and 5.0 dB at 0.2, 0.9 and 1.6 V on code 0), because the tank has the least capacitance there and the envelope outruns the detector and the latch. The start diode already takes its least current on code 0. The former circuit was not run at this point; on code 0 at 0.9 V it gave 2.38 V in a scratch run, where the present one gives 2.268 V.
- **Next:** a start current that also falls with vtune, or a firing threshold that comes earlier on the top bands, each to be held against the start ratio at ss_cold (2.07 on code 0 at vtune 0.2 V, 2.28 at 1.6 V).

## A band cell turned off holds its switch near vlo (open)

- **Seen:** in the tune and model benches, a band code reached by turning a bit off while the circuit runs gave a frequency 690 ppm below the same code started from rest (tt), and the 4x cell's switch took about 60 ns to land after turning on at ss_cold.
- **Cause:** each cell's bias inverter pulls an off switch's drain and source up to vrefb (0.9 V) through a PMOS whose body is at vdd. With its source at 0.9 V that PMOS sits about 0.9 V in body bias and passes a few nA (6.9 nA at tt), so a switch turned off keeps its drain and source near vlo for tens of microseconds. A code move by the band-select logic, made in sleep, and every SAR trial that turns a bit off are affected.
- **Benches:** the tune and model benches only turn bits on, and tune never turns bit 2 on, so every tuning point is settled.
- **Next:** the bias inverter's PMOS in an n-well of its own tied to vrefb, or an NMOS pull-up to vrefb, which needs the drawn band bank changed.

## Envelope overshoot above the 3 dB target (open)

- **Failed:** the envelope overshoots its final value by 5.4 dB at tt, 5.8 dB at ss_cold and 4.7 dB at ff_hot on the schematic, and by 6.0, 6.2 and 5.1 dB with the drawn cells (CI run), against a design target of 3 dB. The start stress rows hold (2.25 V at most, at ff_hot).
- **Cause:** with the 200 um pair at 2.5 to 3 times the class-C current, the envelope grows e-fold in about 1.2 to 1.5 ns, while the detector, the handover comparator and the latch take about 1.5 ns to turn the start tail off. The first circuit's plan assumed a 5 ns growth.
- **Attempts:** a faster comparator and latch took the overshoot from 5.3 to 3.5 dB at tt, but at ss_cold the start ratio then fell below 2 because the start window shortened; a slower start tail missed the start ratio at ss_cold.
- **Next:** a trip a little below vref, or a start tail that the fire pair halves at 65% of vdet's rise.

## The band set moved below the band at ss_cold

- **Failed:** after the pair grew to 200 um and its gate network to 21 um MIMs, the tune bench gave 2.450 GHz at the top of the band set at ss_cold, against 2.4835.
- **Cause:** the larger pair and gate network add about 0.25 pF to the tank.
- **Fix:** see the tune results; the fixed tank MIM is resized against the extracted cells.

## The amplitude moves the frequency

- **Seen:** the core frequency falls by about 10 MHz per volt of swing near 1 V at tt (more at ff_hot), from the varactor biased off the centre of its C-V transition and the core's nonlinear capacitance.
- **Consequence:** 100 ppm of frequency needs the envelope within about 1% of its final value, so wake-up is set by the envelope's slow tail and by the bias nodes, not by the 1 dB window.

## A 2 us count could not place the target in a band

- **Failed:** with a window of 64 reference cycles (2 us, about 203 counts) the logic bench around the fitted tt model found codes that stayed on a band unable to reach the target, and codes that moved back and forth between two bands on successive wakes.
- **Cause:** vtune at 0.9 V sits high in every band of the fitted model, so a band reaches only 2.0 to 2.8 counts above its 0.9 V count and 5 to 7 below it. The count carries up to 1.5 counts of error (one from the count, half from the rounded target).
- **Fix:** the window is 128 cycles (4 us), and the reach is set apart for each side (2 counts above, 8 below), with a SAR offset of 2 counts. Every decision then has at least 0.4 counts to spare at tt (`doc/logic.md`). The SAR after reset takes 14.1 us.

## The model's divider ran slow

- **Failed:** a quadrature pair turning at fo/8 gave a div output 0.06% slow at a step of 1/100 of its period, against 0.05%.
- **Cause:** the trapezoidal rule slows a rotation by (w h)^2/12.
- **Fix:** the pair turns at fo/16 and div is taken from the product of its states, which toggles at fo/8. The error fell to 0.015%.

## The model's envelope ran negative

- **Failed:** the 1000-wake sequence at a 2 ns step drove the model's envelope far below zero in one wake.
- **Cause:** the growth term is proportional to the envelope plus the kick, and a long step overshot zero on the decay.
- **Fix:** the growth term is floored at zero.
