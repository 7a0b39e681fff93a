# trim_code_inside, attempt 2: 1 pF from o1 to ground

- Changed: on top of attempt 1, a 1 pF cap_mim_m3_1 from o1 to vss in the lna (scratch netlist). A capacitor lowers |Z1| without noise of its own, so Z1 / Z2 and the cancelling gm2 both fall.
- Figure: code sweep at tt (codes 0, 8, 16, 24, 31): minimum at code 24, 5.03 dB; code 16 at 5.07 dB and code 31 at 5.04 dB.
- Why short: the minimum came inside at tt, but NF at code 16 rose by 0.46 dB (4.60 to 5.07 dB at tt), which would put ss_hot and ff_hot back over 5.5 dB. The capacitor also takes CG signal current from the mixer. Not kept.
