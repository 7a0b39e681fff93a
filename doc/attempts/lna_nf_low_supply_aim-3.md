# LNA NF of 5.3 dB at the ff_hot low-supply crossing (aim), attempt 3: Cin turned over

- Changed: Cin's bottom plate (273 fF to the substrate) moved from rfin to the source node, by hand in the extracted netlist of attempt 1.
- Figure (whole macro, ngspice by hand with signoff's ff_hot_low_supply header): 5.326 dB at code 16, 5.322 at code 18.
- Why short: 0.007 dB gained of the 0.033 needed. The best figure stays attempt 1's, 5.333 dB, 0.033 dB over the aim.
