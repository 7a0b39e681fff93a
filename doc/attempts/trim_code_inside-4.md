# trim_code_inside, attempt 4: the drawn core at the DAC diode of 6 units

- Changed: the core drawn and extracted (capacitance only), M2 at 600 um for S11 with the drawn parasitics, the DAC diode at 6 units.
- Figure (whole CI run, extracted core): best code by .noise 19 at tt, 10 at ss_cold, 31 at ss_hot, 5 at ff_cold, 16 at ff_hot; 15 to 23 over the mismatch run. At ss_hot the NF falls all the way to code 31: 5.011, 5.004, 4.998 and 4.994 dB at codes 24, 26, 28 and 30.
- Why short: at ss_hot the ibcg output sits out of saturation (failure note on the ibcg output), the CG current droops, and the NF keeps falling with CS current; the drawn core's capacitance on s and g2 makes the fall a little steeper than on the schematic (best code 26 with estimated parasitics). The production trim is not harmed: it picks code 18 there with 0.03 dB of NF loss.
