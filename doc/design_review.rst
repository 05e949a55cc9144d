Design review
=============

The plan was reviewed before any circuit existed, and the findings below changed it. This
table records how the first transistor-level circuit answers each finding. Every result
comes from the schematic, with the run named in the last column; runs at the corners other
than tt are first figures, not a closed corner set.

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
