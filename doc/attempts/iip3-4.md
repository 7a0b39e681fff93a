# iip3, attempt 4: push-pull output stage, PMOS sources on vdd

- Changed: the output stage made push-pull at half its current. The PMOS M11 and M12 (30.7 um, L 0.25, 0.2 mA) have their gates biased from ibias through Rq (120 kohm) and driven from x through Cq (1.2 pF); the NMOS drivers M13 and M14 are 100 um with 290 ohm each under their sources, which brings their gm and curvature to the PMOS's; Rz 1.3 kohm for the lighter stage. The PMOS sources sit on vdd.
- Figure (the model's block runs at each corner, at its trimmed code, by hand from a copy of the OTA netlist): IIP3 -7.39 dBm at tt, -8.37 at ss_cold, -7.25 at ss_hot, -7.92 at ff_cold, -9.28 at ff_hot; TIA output noise at 10 MHz 33.2 nV/sqrt(Hz) at tt against 37.7.
- Why short: ff_hot and ss_cold miss -8 dBm, and the stage cannot be kept as it is: at ss_cold the common-mode loop gain rises to 41.6 dB near 0.6 MHz with a 180 degree phase step (failure note "ota: push-pull drive moves the common-mode loop"), and it woke in 800 ns (failure note "ota: push-pull drive slow to wake").
