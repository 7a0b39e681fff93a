# ota: push-pull drive moves the common-mode loop

## What failed

The first push-pull output stage had its PMOS sources on vdd and their gates driven from x through Cq. At ss_cold its common-mode loop gain, read at the CMFB break by tia_loop, rose from 27 dB at DC to 41.6 dB at 0.56 MHz with a phase step of 180 degrees, and the phase margin read 441 degrees. tt showed the same rise, smaller. The receiver's IIP3 was -7.4 dBm at tt (model block runs), so the stage itself worked.

## Cause

Above the corner of Rq and Cq (about 1 MHz) the PMOS take part in the common mode as well as the difference. The output stage's common-mode transconductance then doubles, and with it the inner positive loop through Rf, the input common mode and the tail's gds (failure note "ota: common-mode loop gain negative at DC"). At ss_cold that loop was already at 0.85 and crosses 1 in that band.

## Fix

- The two PMOS sources share one node, sp, with about 100 ohm to vdd, which degenerates the common mode and leaves the difference alone. In the final circuit that resistance is the power-down header M32 (W 100, L 0.5), see "ota: push-pull drive slow to wake".
- With 100 ohm the common-mode loop crosses 1 once, at 25 to 40 MHz, with 75 to 80 degrees at every corner. At ss_cold it still rises from 27 to 36 dB between 0.1 and 0.6 MHz, with the phase between +19 and -102 degrees while its gain is above 1.
- It costs linearity, because the PMOS no longer return the driver's even-order current in full: IIP3 at tt (model block runs, code 19) was -7.39 dBm with no common source, -8.35 dBm with 100 ohm, -8.65 dBm with 150 ohm, and -11.0 dBm with a tail current source feeding the PMOS as a pair.
