# iip3, attempt 1: OTA output stage at 1.5 times its current

- Changed: the output stage's PMOS sources M11 and M12 from W 46 to 69 um (nine fingers), 0.44 to 0.66 mA a side.
- Figure (the model's block runs at tt, code 15, with the front end's two-tone run of the design as it stands; run by hand from a copy): IIP3 -10.56 dBm (TIA at the antenna -10.25 dBm) against -11.94 dBm; DSB NF estimate 5.62 dB against 5.58; TIA phase margin 81.9 degrees against 75.6.
- Why short: 1.4 dB for 0.8 mW. By hand, the IF current that each side of the output stage gives to Rf, Cf and the load at the peaks of two -40 dBm tones is about 130 uA, near a third of its 0.44 mA. Extrapolated at 1.4 dB for each factor of 1.5, -8 dBm would take about three times the present stage current, near 21 mW at tt, over the 19 mW power row. Not kept.
