# Design failures

Each entry is a failure met while building the first circuit, with its cause and the fix that went in. Figures come from the schematic at the corner named.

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

## Core collapses in the handover at ss_cold (open)

- **Failed:** at ss_cold the wake bench gives 848 ns against 400 ns. The swing dies about 25 ns after the boost ends and the core restarts about 600 ns after enable. The lo and tune benches at ss_cold see the same restart.
- **Cause:** the boost pulls vgb onto the floor, which sits at 0.76 V at ss_cold, while the core stops sustaining below about 0.87 V there once the start tail is off. The floor's replica (one finger of the pair at 20 uA) does not track the sustain level across corners: it sits 0.01 V below that level at tt and 0.11 V below at ss_cold.
- **Attempt 1:** the boost current was taken through the OTA's tail instead of pulling vgb directly. The small input devices cannot carry 240 uA, so vgb only reached 1.45 V when the timer ended, and wake-up became 570 ns at tt and 486 ns at ss_cold.
- **Attempt 2:** the floor threshold was doubled to 40 uA. The core no longer died at ss_cold (544 ns), but the floor then sat above the class-C operating point at tt and ff_hot, so vgb was parked on it and the swing rose to 1.36 and 1.87 V. A 60 uA threshold put the floor above the reach of the replica's tail at ss_cold, so vgb stayed near vdd.
- **Next:** the boost pull-down should stop on the swing rather than on a fixed floor, for example by steering it with a second pair on vdet and vref, and the floor should be set from the sustain condition at ss_cold. This is work for the corner stage.
