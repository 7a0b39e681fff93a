# S11 of -10 dB on the extracted core (aim), attempt 1: the core redrawn

- Changed: M1 as 16 fingers of M5 with its body on its source in a deep n-well (bias headroom), the wiring redrawn for its currents, guard rings and taps under the MIM field (design review, third part, findings 21 to 25).
- Figure (lna bench on the extracted core at the trimmed code, signoff sim, every corner): -10.13 dB at tt, -10.78 at ss_cold, -10.09 at ss_hot, -9.91 at ff_cold, -9.83 at ff_hot; -10.01 at the ff_hot low-supply crossing. The first drawn core gave -9.36 dB at ff_cold.
- Why short: the input is set by the source node's capacitance, mostly M2's gate and Miller capacitance through C1. Its susceptance is 12 to 13 mS at ff, and against it the best S11 that any conductance gives is about -10.8 dB before Cin's own reactance. At ff the conductance sits a little over that best, at ss a little under it.
