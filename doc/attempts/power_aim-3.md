# Power aim of 17 mW at tt, attempt 3: OTA tail at 15 units

- Changed: on top of attempt 1, the first stage's tail M2 from 18 to 15 units (360 to 300 um), 0.70 mA instead of 0.84 mA.
- Figure (receiver and lna benches at tt, ss_cold, ss_hot and ff_hot, by hand from a copy): 16.94 mW at tt. IIP3 -7.90 dBm at tt, -7.83 at ss_hot, -6.27 at ff_hot, but -11.19 at ss_cold, where the trim moved from code 5 to 10. The TIA's input impedance rose from 180 to 211 ohm at tt, the conversion gain fell by 0.5 dB, and the receiver DSB NF estimate rose by 0.28 dB at tt (5.86 dB) and 0.32 dB at ss_hot (6.94 dB). The model's gain error at ss_hot was 0.99 dB against the 1 dB row.
- Why short: it meets the aim, but it leaves no margin on model agreement and costs 0.3 dB of receiver NF for 0.26 mW. Not kept; the power saving of the next stage is to come from the DAC and the bias, where it costs no NF.
