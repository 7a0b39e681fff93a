# S11 of -10 dB on the extracted core (aim), attempt 2: less CG current

- Changed: M1 as 15 or 14 fingers of M5, with R3 and R4 at 15 or 14 times the sink (the CG current 6% and 12% lower), on the extracted netlist of attempt 1 with the fingers cut out.
- Figure (whole macro, ngspice by hand with signoff's headers, at each corner's trimmed code of attempt 1): with 15 fingers -10.01 dB at tt, -9.87 at ss_hot, -9.95 at ff_cold, -9.73 at ff_hot; with 14, -9.86, -9.63, -9.95 and -9.60.
- Why short: the lower conductance helps ff_cold by 0.04 dB only, while the series reactance at ss_hot and ff_hot grows with it. Not kept; it does help the LNA NF (attempts at the low-supply crossing).
