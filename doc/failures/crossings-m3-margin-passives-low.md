# M3 saturation margin under 1.5 at ss, -40 C, passives low

## What failed

At the ss_cold_passives_low crossing (ss, 1.62 V, -40 C, res and cap low) the lna bench gave an M3 saturation margin of 1.42, against the 1.5 that the design review asks for M3 and M4 (the review's third fault). At ss_cold, where the passives are high, it was 1.57.

## Cause

- Idsat of M3 is the same at both corners (2.81 mA). It depends on the transistors alone.
- The CG current is not. It went from 1.79 mA at ss_cold to 1.98 mA with the passives low. The Vb1 replica sets it through R3 (1.41 um wide, 5 kohm) against the sink R2 (5.73 um wide, 250 ohm). These two do not have the same geometry, so their ratio moves with the resistor corner.
- M3 had been sized at ss_cold with the passives high, which is not the worst case for this margin.

## Fix

- M3 goes from 28 to 32 um (8 fingers of 4 um) at L = 0.15. The margin is 1.60 at ss_cold_passives_low and 1.78 at ss_cold.
- A longer M3 (L = 0.3, 56 um) has the same resistance but lower margin (1.11). The measure takes Idsat at Vsd = vdd, so the short device gains from channel-length modulation and the long one does not.
- The lower M3 resistance pulls the trim minimum down the code range (at tt it is now at code 28, inside), and costs under 0.1 dB of NF at tt and ff_hot.
