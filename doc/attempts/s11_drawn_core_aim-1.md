# S11 of -10 dB on the extracted core (aim), attempt 1: the core redrawn

- Changed: M1 as 16 fingers of M5 with its body on its source in a deep n-well (bias headroom), the wiring redrawn for its currents, guard rings and taps under the MIM field (design review, third part, findings 21 to 25).
- Figure (lna bench on the extracted core at the trimmed code, signoff sim, every corner): -10.13 dB at tt, -10.78 at ss_cold, -10.09 at ss_hot, -9.91 at ff_cold, -9.83 at ff_hot; -10.01 at the ff_hot low-supply crossing. The first drawn core gave -9.36 dB at ff_cold.
- Why short: the input is set by the source node's capacitance, mostly M2's gate and Miller capacitance through C1. Its susceptance is 12 to 13 mS at ff, and against it the best S11 that any conductance gives is about -10.8 dB before Cin's own reactance. At ff the conductance sits a little over that best, at ss a little under it.
- Deep n-well: Magic extracts the p-well under M1 against the deep n-well as 6.0 fF to vdd (its 0.12 fF/um2 over 50.2 um2). The kit's junction model (pw2dn: 0.38 fF/um2 and 0.37 fF/um at zero bias) gives about 21 fF at tt's 1.4 V of reverse bias. With that diode put in by hand in place of Magic's 6 fF (lna decks of the run above, ngspice by hand), S11 is -10.07 dB at tt, -10.01 at ss_hot, -9.89 at ff_cold and -9.80 at ff_hot: 0.02 to 0.08 dB worse.
