# LNA NF of 5.3 dB at the ff_hot low-supply crossing (aim), attempt 2: less CG current

- Changed: M1 as 15 or 14 fingers of M5, R3 and R4 with them, on the extracted netlist of attempt 1 with the fingers cut out.
- Figure (whole macro, ngspice by hand with signoff's ff_hot_low_supply header): 5.301 dB at code 16 and 5.298 at code 18 with 15 fingers; 5.269 and 5.266 with 14.
- Why short: 14 fingers meet the aim, but S11 falls to -9.60 dB at ff_hot and -9.63 at ss_hot (S11 attempt 2), further from its own aim; 15 fingers sit on the aim. Not kept.
