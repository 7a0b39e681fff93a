# bias: vcm low, and a plain IR drop too wide

- Failed: the first cut gave vcm = 0.383 V at tt.
- Cause: the divider legs were 25 kohm (res_high_po W = 0.69 L = 50) and took 15 of the 25 uA meant for the diode, so the diode ran at 5 uA/sq instead of 12.
- Fix: legs of L = 75 um (about 36 kohm, 12 uA), and the diode at W = 1.1 L = 1, which puts vcm at 0.448 V at tt and 0.426 to 0.469 V over the corners.
- We did not use a mirrored current into one resistor. The res_high_po corners move its sheet resistance from 325 to 370 (high) and 277 ohm/sq (low), so an IR drop of 0.45 V would move by 60 to 70 mV.
