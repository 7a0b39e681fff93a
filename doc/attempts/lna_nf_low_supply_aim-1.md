# LNA NF of 5.3 dB at the ff_hot low-supply crossing (aim), attempt 1: the core redrawn

- Changed: as S11 attempt 1: M1 as 16 fingers of M5 with its body on its source, the wiring redrawn, guard rings.
- Figure (crossings, lna bench on the extracted core, signoff sim at ff_hot_low_supply, no mismatch): 5.333 dB at the trimmed code 16, against 5.49 dB before. Noise shares there: M2 27%, loads 24%, sink 6%, M1 2%.
- Why short: 0.033 dB over. At 1.62 V and 85 C the triode loads carry a quarter of the output noise, and the CS stage another quarter.
