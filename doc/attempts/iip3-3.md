# iip3, attempt 3: more loop gain at the IF

- Changed: the Miller capacitors Cc from 2.4 to 1.6 pF (34.7 to 28.3 um a side), for about 3.5 dB more OTA loop gain at 10 MHz.
- Figure (the model's block runs at tt, code 15, as in attempt 1): IIP3 -12.62 dBm against -11.94; TIA phase margin 65.2 degrees against 75.6; DSB NF estimate 5.61 dB.
- Why short: IIP3 fell by 0.7 dB, so more loop gain from a smaller Cc does not help; we did not trace which stage's products grew. The margin falls towards the 60 degree row at ff_hot. Not kept.
- Together with attempts 1 and 2: the TIA sets IIP3, and of the three levers tried only its output stage's current, which the power row bounds, moved it up. The row stays unmet at -11.9 dBm (model, tt).
