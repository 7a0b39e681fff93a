# TIA distortion: which stage sets the products

The TIA set the receiver's IIP3 (-12.8 dBm at tt, against +1.2 dBm for the front end), so before changing the OTA we found which of its stages makes the third-order products. Each run below is the model's TIA two-tone block run (`benches/model_tia_two_tone.sp`, 10 and 11 MHz, 71 uA a tone from a Norton source of the LNA's 165 ohm) at tt and code 19, with one stage of the OTA of fa4c67d changed in a copy of its netlist. The runs were made by hand outside CI, through the same block runs and model code as the receiver bench. The IIP3 figures are referred to the antenna.

| Change to the OTA | TIA IIP3 (dBm) | Receiver IIP3 (dBm) |
|---|---|---|
| none (fa4c67d) | -12.62 | -12.80 |
| first stage at 1.5 times its current and size (tail, pair, anti-latch pair, loads and their resistors) | -13.53 | -13.67 |
| the same, with Cc at 1.5 times its area | -13.01 | -13.17 |
| output stage at 1.5 times its current and size (M11 to M14) | -11.08 | -11.32 |
| output stage's PMOS sources alone at 1.5 times (the first IIP3 attempt) | -11.11 | -11.35 |
| NMOS drivers at twice their width, same current | -12.65 | -12.83 |
| CMFB pair's degeneration R7 halved (more common-mode loop gain) | -12.62 | -12.80 |
| R7 doubled (less common-mode loop gain) | -12.62 | -12.80 |
| CMFB branch at twice its current and size | -22.45 | -22.47 |

What we read from it:

- The output stage sets the products. Only its current moved IIP3 up, by 1.5 dB for 1.5 times the current.
- A stronger first stage makes it worse, since its larger gm lowers the input impedance and more IF current reaches the TIA.
- The common-mode loop's gain does not matter. The CMFB branch at twice its size moved the output common mode about 150 mV down, and with it the NMOS driver's Vds from 0.37 to 0.21 V, which is what cost 10 dB. The driver's headroom matters, and the output common mode should not fall.
- At its operating point the NMOS driver runs at gm/Id of 20, near weak inversion, so its current is close to exponential in its gate voltage. At the peaks of two -40 dBm tones each side delivers about 130 uA against its 0.44 mA, a third of it, and the loop gain at 10 MHz is near 1 (failure note on the TIA's output noise), so the feedback removes little of it.

The fix is therefore a push-pull output stage whose two devices have matched curvature, so that each side's second- and third-order terms cancel, at about half the current (failure notes "ota: push-pull drive moves the common-mode loop" and "ota: push-pull drive slow to wake", attempts 4 to 6 at the IIP3 row).
