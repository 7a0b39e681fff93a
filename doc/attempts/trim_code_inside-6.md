# trim_code_inside, attempt 6: sink of 290 ohm

- Changed: the CG sink from 330 to 290 ohm (R2 L 4.13 to 3.6 um, the replicas' R3 and R4 with it), which lowers the source node and gives the ibcg output 40 mV more headroom at ss_hot.
- Figure (trim bench on the extracted core, signoff sim): best code 31 at ss_hot (NF 5.046 dB), 5 at ff_cold, 19 at tt; the NF at tt rose by 0.06 dB.
- Why short: the headroom gained does not bring the ss_hot minimum inside, and the sink's noise costs NF everywhere. Not kept. The remaining way is a Vb1 scheme that keeps the ibcg output in saturation at ss (a level-shifted replica), which stays open.
