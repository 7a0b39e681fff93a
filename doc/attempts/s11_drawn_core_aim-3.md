# S11 of -10 dB on the extracted core (aim), attempt 3: more Cin, and Cin turned over

- Changed, on the extracted netlist of attempt 1 by hand: (a) 9 pF more across Cin, ideal; (b) the same with the 72 fF from rfin to vss that five more units' bottom plates bring; (c) Cin turned over, its bottom plate's 273 fF moved from rfin to the source node.
- Figure (whole macro, ngspice by hand with signoff's headers, at the trimmed codes): (a) -10.34 dB at tt, -10.25 at ss_hot, -10.15 at ff_cold, -10.08 at ff_hot; (b) -10.06, -9.97, -9.90 and -9.81; (c) -9.99 at ff_cold and -9.87 at ff_hot, and 0.005 to 0.025 dB less NF.
- Why short: more Cin meets the aim only as an ideal capacitor; drawn in MIM units, their bottom plates load rfin as much as the lower reactance gains. Turning Cin over gains 0.04 to 0.08 dB and would turn the field's bottom-plate plane into the source node. Not kept. The best figure stays attempt 1's: -9.83 dB at ff_hot.
