# trim_code_inside, attempt 1: CS current 1.6 times

- Changed: trim_dac reference diode from 18 to 11 units, so every code gives 1.6 times the CS current (M2 4.3 mA at tt and code 16). Also, with the same build, the Cf series resistor, Cc 1.2 pF and M2 at 700 um (see the note on the OTA through Cf).
- Expected: the NF minimum sits at a fixed gm2 (about 1.3 times the cancelling gm2), so a larger gm2 at every code should move it to a lower code.
- Figure: trim bench at tt picks code 31 (NF 4.49 dB at 31, 5.28 dB at 0), and code 31 in every mismatch sample.
- Why short: NF still falls from code 16 to 31 by 0.11 dB at tt. Between codes 28 and 31 the slope is under 0.01 dB a code, so the minimum is just past the top of the range, but not inside it. With the Cf series resistor the mixer side loads o1 and o2 less at 1 GHz, and the CG channel term at tt and code 16 rose from 0.02 to 0.05 of F - 1: the cancelling point moved, and part of the gm2 gained went to follow it.
