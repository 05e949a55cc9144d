Design review
=============

The plan was reviewed before any circuit existed, and its findings R1 to R8 changed it. A
second review read the first transistor-level circuit and its revised plan, and added R9 to
R19. The tables record how the circuit answers each finding and which run covers it. Rows
R1 to R8 give the first circuit's figures, from the schematic. Rows R9 to R19 give the
present circuit's, from a CI run of `signoff run signoff/resco.toml` with the detector,
varactor, band bank, core and OTA extracted from their layouts, and from `make crossings`
where a row names a crossing. The sign-off run in CI judges every row again at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 33 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its result
   * - R1
     - A detector with its gates on the tank conducts only past its threshold, so the swing
       follows the PMOS threshold and start_ratio falls to 1.0 to 1.2 at ss_cold.
     - blocks start_current
     - The detector gates are AC-coupled and biased from a replica PMOS at the same current
       density (resco_bias), so vdet rises from about 0.45 V at zero swing and vref sets
       the swing.
     - wake bench, start_ratio: 4.51 at tt, 2.76 at ss_cold, 4.68 at ff_hot, all met. The swing held at tt is 0.89 V peak differential. No separate detector transfer run was made.
   * - R2
     - A varactor biased from the tank follows vdd and misses its C-V transition at ff_hot,
       leaving 1 to 7 MHz of band overlap, and sees up to 2.38 V.
     - blocks tuning_overlap
     - The varactor gates are AC-coupled through 7.3 pF a side. Their bias comes from vref
       (0.9 V at every corner) rather than from a resistor fed by iref, because vref stays
       up through sleep and so the tuning needs no settling after a wake.
     - tune bench, overlap_mhz: 47 MHz at tt and 72 MHz at ff_hot, met. Not measured at ss_cold because of the collapse under R5. The ff 85 C 1.62 V case was not run.
   * - R3
     - The MIM moves about 25% between its cap corners, so a band set with 4.5% margin
       misses the band at the crossings.
     - blocks tuning at the crossings
     - The band set spans 2.26 to 2.63 GHz at the output at tt, with eight binary steps of
       about 0.13 pF. The crossings of ss with cap low and ff with cap high have not been
       run.
     - tune bench, low_ghz and high_ghz: 2.258 to 2.626 GHz at tt and 2.369 to 2.768 GHz at ff_hot, met. Not measured at ss_cold. The fixed tank is mostly MIM (2.83 pF of about 3.1 pF at the top of the band), so the plan's limit of about half MIM is not kept, and the wide band set alone carries the corners.
   * - R4
     - The loop has too little phase margin at ss_cold, and a low tail resistance makes
       class C bistable.
     - blocks loop_overshoot
     - The class-C tail is one 12 um device. 11.9 pF of compensation sets the dominant
       pole, and 3 kohm gate resistors and a 20 kohm, 75 fF detector load keep the other
       poles high. A wider single tail was tried and did park vgb on the floor (see
       failures.md).
     - step bench, overshoot_pct: 1.0% at tt, 4.1% at ss_cold, 1.8% at ff_hot, all met.
   * - R5
     - A handover that undershoots takes vgb below the sustain level and the swing
       collapses.
     - risks wake_up, loop_squegging
     - A floor in the OTA senses vgb with one finger of the core pair over a scaled tail
       device and holds vgb where that finger carries 20 uA.
     - step bench, squeg_events: 0 at every corner, met. The floor does not track the sustain level: at ss_cold it sits 0.11 V below it, and the wake bench collapses there (848 ns, open, see failures.md).. No open-loop vgb ramp was run.
   * - R6
     - Device voltages above the 1.8 V devices' ratings in class C and during the class-AB
       start.
     - no row, lifetime
     - About 0.9 V of steady swing, the gate divider and the AC-coupled varactor. The start
       is not yet held under 2.3 V: the class-AB swing reaches about 2.8 V differential
       while the start tail is on.
     - lo and wake benches print the peaks: in steady class C at tt, 2.07 V drain to source and 1.69 V gate to drain on the core, 0.49 V on the varactors. During the start, 3.08 V gate to drain at tt and 3.34 V at ff_hot on the core, and 2.08 V on the varactors at ff_hot. The 2.3 V start bound is not met (open).
   * - R7
     - The OTA cannot slew vgb from vdd to class C in the wake-up budget at ff_hot.
     - costs margin, stretch row
     - A timer in resco_bias holds a boost for about 100 ns after en rises. It turns on
       the start tail and pulls vgb down with 240 uA straight onto the floor.
     - wake bench, wake_ns: 181 ns at tt and 222 ns at ff_hot, met; 848 ns at ss_cold, missed (see R5). The stretch row is met at tt only.
   * - R8
     - One five-transistor OTA cannot accept vref from 0.3 to 1.2 V.
     - costs margin
     - vref is fixed at 0.9 V and the OTA has low-threshold NMOS inputs. No separate
       range check was run; the step bench takes vref down to 0.735 V.
     - step bench at ss_cold: overshoot 4.1% and no squegging, met, so the OTA works with vref from 0.735 to 0.9 V at ss_cold.


Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 33 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its result
   * - R9
     - The first circuit's output was still 2900 ppm off 400 ns after enable, because the
       start swing pumped the 20 kohm varactor and 100 kohm band-switch bias nodes, and
       wake_ns did not look at the frequency.
     - blocks wake_up
     - wake_ns is the latest of the envelope within 1 dB, vgb within 10% and the output
       frequency (8-cycle mean) within 100 ppm; the record is refused if the frequency
       moves by 20 ppm or more across its final 100 ns. The varactor gates sit on 4 kohm
       (35 ns) and the band switches on 36 kohm (40 ns), both fed from a filtered vref.
     - wake bench: 235, 44 and 251 ns at tt, ss_cold and ff_hot, and 43 to 396 ns at the
       crossings. The frequency is the last of the three at every corner.
   * - R10
     - The core never reached class C (177 degrees at tt, up to 192 at the slow corners).
     - misses the technique
     - A 200 um pair, a gate share near 0.7 and a 200 ohm poly tail. The wake bench reads
       each device's channel current from a replica that follows its nodes, and the
       project row class_c holds 180 degrees.
     - wake bench, conduction_deg: 171.0, 167.8 and 171.7 degrees at tt, ss_cold and
       ff_hot. The crossings reach 184.3 degrees at ff, 1.62 V, 85 C and 181.6 at ff with the
       passives high, which stand in signoff/pending.
   * - R11
     - At the ends of the band set the fo spur reached -29.3 dBc and the swing 279 mV, and
       the lo bench's fixed code hid it.
     - blocks spur_fo
     - The lo bench finds a code and vtune for 2.400 and 2.4835 GHz at every corner and
       sample and reports the worse edge. The mixer's RF device is a common-gate stage fed
       from the tail at its source, so its 2fo is in anti-phase with the LO peaks.
     - lo bench: fo -43.6, -35.0 and -43.8 dBc, swing 698, 333 and 650 mV at tt, ss_cold and
       ff_hot, and -43.2 dBc and 636 mV at worst in the 8 mismatch samples. The -40 dBc and
       350 mV targets are missed at ss_cold and at the ff passives-high crossing; the rows
       hold.
   * - R12
     - The handover collapsed on the slow process at 1.62 V, cold and hot.
     - blocks wake_up
     - Closed-loop handover with no timer (R14 to R16), floor from a replica of the pair.
     - wake bench: 44 ns at ss_cold, and 295 ns at the ss, 1.62 V, 85 C crossing
       (doc/crossings.md).
   * - R13
     - Start stress reached 3.08 V (tt) and 3.34 V (ff_hot) gate to drain, and 2.41 V
       in steady state at ff_hot.
     - lifetime
     - Bounded start (current-source start tail), 200 ohm tail, stress rows by device
       group in signoff/resco.toml.
     - wake bench: largest start peak 2.25 V (core gate-drain, ff_hot). lo bench: steady
       core gate-drain 1.78 V and band switch gate-source 1.85 V at ff_hot.
   * - R14
     - A free class-AB start swings 2.2 to 2.9 V, faster than any pull-down.
     - blocks R9, R13
     - The start current comes from a start tail of 66 mirror units while the class-C
       tail is off, vgb is preset to a replica's class-C level, and the latch swaps the
       tails when vdet reaches vref (in practice 42 to 134 mV before it, see failures.md).
     - wake bench, start_ratio 2.53, 1.74 and 3.15 and env_overshoot_db 6.0, 6.2 and 5.1
       at tt, ss_cold and ff_hot. start_current at ss_cold and the 3 dB overshoot target
       are missed (signoff/pending, failures.md).
   * - R15
     - An always-armed pull-down fires on the step bench's 20% swing step.
     - blocks loop_overshoot
     - The latch disarms the preset comparator's pull-down and pull-up with the start
       tail; after the handover only the floor pull-up and the OTA act on vgb.
     - step bench: vgb overshoot 1.2% at tt, 1.2% at ss_cold and 1.7% at ff_hot, at most
       6.0% at the crossings, no squegging.
   * - R16
     - One tail cannot give both the start current and a stable class C.
     - blocks start_current
     - Separate start tail on its own short-channel diode, cut at its gate by the latch;
       the resistive class-C tail joins at the handover.
     - wake bench start_ratio, above.
   * - R17
     - 150 degrees and a larger gate share raise the steady gate-drain voltage to 2.2 to
       2.3 V at ff_hot.
     - fights R13
     - The 200 ohm tail lifts the tail node to 0.48 V.
     - lo bench, stress_core_vgd_v 1.78 V at ff_hot.
   * - R18
     - Off band switches saw 2.2 to 2.45 V gate to drain and recovered in 110 ns.
     - lifetime, blocks R9
     - Off switches biased at mid-rail from vrefv through 36 kohm. On switches biased at
       vlo, 8% of vdd, because with their drain and source at ground they saw the 1.98 V
       supply plus the residual swing.
     - lo bench, stress_switch_vgd_v: 1.67, 1.51 and 1.85 V at tt, ss_cold and ff_hot,
       the on switches being the larger.
   * - R19
     - A three-trial SAR at each wake takes about 3.7 us.
     - blocks wake_up once the search exists
     - Retained code, one count per wake, full SAR only after reset.
     - not built yet; listed in signoff/pending as band_search.

Cases read from the plan
------------------------

Five cases were read from the plan and the specification without simulation. Each is
answered below.

1. The carrier still sliding at 400 ns. The first circuit had already replaced the slow
   vbv node by a bias from vref, but the same symptom came from the pumped bias nodes
   (R9). wake_ns now waits for the frequency, and the bias nodes are at 40 ns or less.
2. The band search at each wake. Not built yet; the plan now keeps the code through sleep
   and counts once per wake (R19).
3. No row checking class C. The wake bench measures the conduction angle and the project
   row class_c holds it at 180 degrees (R10).
4. The swing hiding the band-edge loss. The lo bench now measures both band edges at every
   corner and sample and reports the worse (R11).
5. Sleep current cut by the bench rather than by enable. The iref switch is in resco_bias,
   the bench's reference stays connected through sleep and its pin current counts in
   idd_na. A planted fault, the switch's PMOS on the wrong enable phase, fails the sleep
   row in CI.

Third review
------------

The third review ran the landed circuit with one change at a time (tones on its pins and on
the OTA's reference input, other corners and band codes) and read its wake records against
time. R27 to R31 came from one reviewer's reading of the revised plan. The results below
are from the CI run of the present circuit (`signoff run signoff/resco.toml` in `.ci/run`,
every transistor cell of the core and its loop drawn and extracted, the mixer, buffer,
bias, divider and inductors on their schematics) and from `make crossings`, `make tone` and
`make bands` where a row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 33 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its result
   * - R20
     - The amplitude loop moves fo by 11.6 MHz/V referred to the OTA input, and its own
       noise at 1 MHz (43 nV/rtHz from the OTA, up to 93 from the detector) lands at -112 to
       -120 dBc/Hz, which the Leeson-only estimate left out.
     - blocks phase_noise
     - The pn bench adds one modulation term per low-frequency source, each with its
       sensitivity from a step in its own run and its density from .noise. The OTA runs at
       2.5 times its former gm. The detector's bias carries flicker from the nbias mirror;
       three attempts to filter or replace that bias broke the loop or the start
       (failures.md), so the detector's term still dominates.
     - pn bench: -100.4, -106.1 and -101.7 dBc/Hz at tt, ss_cold and ff_hot, missed and pending. Leeson -118.2, OTA -122.3 and detector -100.5 (an upper bound) at tt.
   * - R21
     - vref reached the varactor gates and band switches through an 80 MHz filter (33 MHz/V
       at fo), and vdd pushes fo.
     - fails phase_noise with a real reference
     - The varactor gates take vrefq, a copy of vref through 133 kohm into 40 pF (about
       30 kHz), bypassed to vref in sleep and through the start; the bank keeps its 80 MHz
       copy on a node of its own, vrefb. The datasheet gives Kvco, pushing, the vref transfer
       and the reference and supply noise that add 1 dB.
     - pn bench: Kvco 37.3 and vref transfer 13.2 MHz/V at fo at tt, the vrefq term -136.5 dBc/Hz; `make tone` agrees within 0.4 dB at three corners. Reference and supply noise for +1 dB: 175 and 251 nV/rtHz at tt.
   * - R22
     - The preset left vgb 120 mV (tt) and 190 mV (ff_hot) above its class-C value, and the
       loop walked it down with a 65 ns time constant.
     - misses wake_up_stretch
     - A class-C replica of one pair finger over 4.5 kohm at 60 uA, within 15 mV of the
       class-C level at tt, ss_cold and ff_hot; the preset holds vgb there for about 25 ns
       after the handover; the OTA's faster loop finishes the rest. The wake bench prints
       the distance 20 ns after the handover (preset_mv).
     - wake bench: wake_ns 94, 90 and 97 ns, preset_mv +78, +29 and +138 at tt, ss_cold and ff_hot; the target of 30 mV is met at ss_cold only, because vgb rings about the replica's level through the hold. Crossings: 55 to 198 ns.
   * - R23
     - Start current below twice class C on the slow process at 1.62 V.
     - blocks start_current
     - The cause was pb, whose 20 uA master took some 8 ns to settle, so every PMOS source
       ran short through the start; pb's master runs at 100 uA. The start tail is cut to a
       quarter at the firing threshold, which keeps the ff_hot start peak under 2.3 V.
     - wake bench: start_ratio 2.67, 2.23 and 2.51 at tt, ss_cold and ff_hot, start peak 2.257 V at ff_hot. At the slow crossings 1.83 to 1.89, pending.
   * - R24
     - Conduction above 180 degrees at ff, 1.62 V, 85 C and with the passives high.
     - a project row fails outside CI
     - Not fixed: the gate share that narrows the pulse raises the start peak at ff_hot,
       and the present start leaves no room for it (crossings.md, failures.md).
     - `make crossings`: 184.8 and 182.1 degrees, pending; 171.6, 168.8 and 172.2 at the CI corners.
   * - R25
     - The handover comparator tripped 42 to 134 mV before vdet reached vref, and one cell
       held six functions.
     - trip point moved with process
     - resco_handover, drawn, holds the start controller; a PMOS against a mirror sink
       squares the comparator's output at its balance point. resco_ota keeps the amplifier,
       its compensation and its sleep hold, drawn with an ABBA input pair.
     - handover bench on the extracted cell, handover_trip: -3.7, -6.9 and +4.1 mV at tt, ss_cold and ff_hot, SIGNOFF PASS; resco_ota's regulation_offset -9.8, -28.1 and -4.2 mV, SIGNOFF PASS.
   * - R26
     - CI took 50 minutes on 8 cores and 270 CPU minutes.
     - past the 30 minute aim
     - Tuning, model and lo points from settled states in short runs, a 10 ps maximum step
       in the frequency benches, a shorter wake and step, the cells' configurations side by
       side, one function that starts ngspice.
     - `.ci/run` on a clean clone of 0174a8a: 29 min 15 s wall, rows 19.5 min, faults 8.3 min, every row, corner, mismatch sample and fault kept.
   * - R27
     - vref's own noise reaches the loop at the OTA's reference input.
     - a reference tolerance
     - A term of its own (the bench's 1 kohm source) and the tolerance in the datasheet.
     - pn bench: -138.9 dBc/Hz at tt from the bench's 1 kohm; 175 nV/rtHz at the pin adds 1 dB to the present total.
   * - R28
     - The filtered copy of vref is not stiff against a vtune step, a band cell switching or
       the start's pumping.
     - frequency error after a wake
     - The start pumps about 0.25 pC into the varactor gates, which no capacitor here
       could absorb within 20 ppm, so a bypass holds the copy on vref through the start and
       the quiet timer opens it about 250 ns after the handover. The bank's off bias is on
       vrefb, so a band cell switching never touches vrefq. A vtune step moves vrefq by about
       5% of the step. The wake and tune benches print the copy's distance from vref.
     - wake bench: copy_ppm 7, 8 and 8 at tt, ss_cold and ff_hot, at most 16 at the crossings; tune bench 5, 8 and 4 ppm at tt, ss_cold and ff_hot, 9 and 3 ppm at the passives crossings.
   * - R29
     - A faster loop cannot replace a preset that lands, and a narrowing loop is a mode change.
     - wake_up_stretch
     - The preset lands (R22); the loop is not narrowed. The only mode change in use is
       the quiet timer opening the copy's bypass, which the wake run covers.
     - wake bench, as R22 and R28.
   * - R30
     - The varactor-bias budget could not close, and a vref tone returns the loop's K.
     - estimate error
     - The gate resistors are a term of their own at Kvco/2 a side; Kvco comes from a vtune
       step over the varactor's own bias.
     - pn bench: gate resistors -128.1, -133.2 and -125.5 dBc/Hz at tt, ss_cold and ff_hot.
   * - R31
     - CI could not reach 30 minutes as planned, and tone fits would add about 170 CPU
       minutes.
     - past the aim
     - The tone bench is a make target whose record checks the step-derived sensitivities.
     - `make tone`, doc/tone.md: agreement within 0.4 dB at every corner.
   * - R32
     - Code 7 at vtune 0.2 V started at 1.87 times class C at ss_cold; benches ran code 3
       only.
     - blocks start_current
     - Band bits add binary-weighted start-diode units.
     - `make bands`: 2.06 or more at ss_cold, every code.
   * - R33
     - model_agreement covers four compared points; the model's band set sits up to 0.3%
       below the transistors' at code 7 and vtune 0.2 V.
     - documentation
     - README and datasheet say so.
     - CI model bench, band-set rows.
