# trim_code_inside, attempt 3: 0.47 pF from o1 to ground

- Changed: as attempt 2 with 0.47 pF (15 by 15 um).
- Figure: code sweep at tt: minimum at code 28, 4.653 dB (4.655 at code 31, 4.71 at code 16). At ff_hot: minimum at code 31, 5.357 dB (5.357 at code 30, 5.47 at code 16).
- Why short: inside at tt only. At ff_hot the curve is flat from code 28 up, and the minimum is still at the end. NF at code 16 rises by 0.1 dB at tt and 0.04 dB at ff_hot, which leaves ff_hot 0.03 dB under the row. We kept the lower NF and left the capacitor out.
