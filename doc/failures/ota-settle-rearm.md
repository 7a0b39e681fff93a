# ota: settle window does not re-arm after a short power-down

## What failed

The receiver bench drops en for 100 ns after its first reception and raises it again. From that second edge the macro took 619 ns to wake at tt, 795 ns at ss_cold and 451 ns at ff_hot, against 400 ns, while the wake-up from a steady power-down stayed at 210, 260 and 210 ns (signoff sim receiver at those corners, extracted core, OTA and bias from their schematics; ss_hot and ff_cold not run). In the ff_hot run, the one whose waveforms we read again, the IF common mode was the late figure (451 ns) and the supply current settled in 140 ns. The bench's final window sits 850 to 950 ns after the edge, so these figures read a slower tail short.

## Cause

- The settle window comes from an inverter fed from enable, whose input is node slow on Rt (200 kohm) and Ct (1 pF). Ct charges from enable, and when enable falls it empties only back through Rt, with a time constant near 200 ns.
- After 100 ns with en low the macro is already in power-down, and M33 and M34 have pulled pg to vss, but slow still sits near vdd. At the next enable the inverter sees slow high, so settle does not rise, or rises only briefly.
- pg then comes back only through Rq (120 kohm) against Cq, and the output PMOS and the IF common mode come in over about a microsecond.

## Fix

- M41 (nfet_01v8, W 2, L 0.15), gated by disable, empties Ct into vss: to a tenth of vdd in 2.2 ns at ss_cold, where M33 alone takes 4.5 ns to bring 1.3 pF on pg from 1 V to 0.1 V (by hand, each device on an ideal capacitor). The window then starts from an empty Ct however short the power-down. In operation M41 is off, and in power-down it holds slow at vss with enable low, so it draws no current.
- After 100 ns with en low the macro now wakes in 209 ns at tt, 260 ns at ss_cold, 261 ns at ss_hot, 149 ns at ff_cold and 195 ns at ff_hot (sign-off run). The power-down current, both TIA margins and the model's agreement read as before. The wake-up from a steady power-down reads as before at tt and ss_cold, and 206 ns at ff_hot against 210 ns without M41 on the same bench; we have not traced those 4 ns.
- Shorter power-downs, run by hand outside CI on the receiver bench with en_off changed and the final window 850 to 950 ns after the edge: 207 ns at tt and 235 ns at ss_cold after 10 ns, 269 ns at ss_cold after 30 ns.
