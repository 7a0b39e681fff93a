# iip3, attempt 6: push-pull output stage with a common source

- Changed: attempt 4 with the PMOS sources joined on a node of about 100 ohm to vdd, which is the power-down header M32, so the common-mode loop crosses 1 once at every corner; pg and x held at vss in power-down and a 150 ns settle window at wake-up. This is the circuit kept.
- Figure (model block runs at each corner, by hand from a copy, before it entered the schematic): IIP3 -8.41 dBm at tt, -10.16 at ss_cold, -8.52 at ss_hot, -8.57 at ff_cold, -8.99 at ff_hot, against -12.8 dBm at tt before the change. Around it, with a 100 ohm resistor in place of the header, we ran Rq at half, twice and a quarter of its value (-8.94, -8.81 and -10.3 dBm at tt) and a common source of 150 ohm (-8.65 dBm at tt). On an earlier cut (PMOS sources on vdd, 88 um at L 0.5, Cq 4 pF, Rq 15 kohm, 150 ohm under each driver; -9.00 dBm at tt) we had also tried Cc at 0.75 and 0.6 of its area with Rz raised (-9.38 and -9.67 dBm), 100 and 220 ohm under each driver (-9.24 and -8.95) and drivers at 1.5 times their width (-9.02). None did better.
- Why short: the common source gives back about 1 dB of the push-pull's gain in linearity, and at ss_cold the front end itself is at -1.7 dBm, so the TIA would need -7 dBm there. The row is a stretch row; it stays missed with the figures of the sign-off run in the datasheet.
