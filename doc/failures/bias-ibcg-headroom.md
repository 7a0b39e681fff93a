# bias: ibcg output out of headroom at ss

## What failed

- First cut: in the whole macro at ss_cold the CG current came out at 1.73 mA against 2.1 mA, with the cascoded ibcg output in triode.
- After the cascode was dropped: the single PMOS output (MPBCG, L = 0.5, 80 uA at 2 uA/um) still sat 25 mV under BSIM's Vdsat at ss_cold and 46 mV under it at ss_hot (131 against 156 mV, 148 against 194 mV, schematic, code 16). The CG current drooped to 1.48 mA at ss, a 10% step in iref moved it by only 2%, and the NF minimum by transistor .noise left the DAC range at ss_hot (best code 31 on the extracted core; attempts 4 to 6 at trim_code_inside).

## Cause

The ibcg pin is the gate of the Vb1 replica M5: the replica's sink drop plus M5's Vgs. At ss with vdd at 1.62 V that left the output about 0.15 V, and three things took it:

- body effect: M1 and its replicas had their bodies on vss, 0.5 V under their sources;
- the sink drop: 1.74 mA over 330 ohm, about 0.55 V;
- the mirror's density: at 2 uA/um and L = 0.5 the output needs a Vdsat of 0.16 to 0.19 V at ss.

A level shift under the replica's gate cannot mend it, since the pull-up that lifts M1's gate back would carry a current that changes 15 times over the corners, and the CG current would no longer follow iref (design review, third part, finding 31).

## Fix

All at M1 itself, with the replica an exact copy:

- M1, M5 and M11 with the body on the source, each in its own p-well in one deep n-well (lna layout): no body effect. On its own this put the ibcg pin 35 mV lower at ss_cold while it carried 6% more current, 10 mV past Vdsat: not enough.
- M1 as 16 fingers of M5 (48 um) and R3, R4 at 16 times the sink with its heads (L = 20.1 um): the CG current is 1.30 mA at ss and 1.41 mA at tt, and the sink drop about 60 mV less. With less CG current and less capacitance at the source node, the NF at the best code falls by 0.01 dB at ss_cold and 0.06 to 0.16 dB at the other corners and the ff_hot low-supply crossing (extracted core, trim and crossings benches).
- The PMOS mirror at half its density (every PMOS of the bias mirror twice as wide, 1 uA/um at the outputs): Vdsat of the output 117 mV at ss_cold and 147 mV at ss_hot.

The lna bench prints the margin (ibcg_sat_margin_mv) and a project row holds it at 100 mV. On the extracted core at the trimmed code (sign-off run of tuprx): 151 mV at ss_cold, 133 mV at ss_hot, 392 mV at tt, 643 to 660 mV at ff. A 10% step in iref now moves the CG current by 7% at ss (8% at tt and ff), and the best code by .noise is 27 at ss_hot.
