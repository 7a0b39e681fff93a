# model_agreement, attempt 2: harmonic transfer of an ideal commutator

- Model: the mixer as an ideal +-1 commutator between the LNA's Norton source (y21, Zs(f)) and the TIA's input (Zin(f)), solved in the frequency domain over the baseband harmonics f + 2k f_LO and the RF harmonics f + (2k + 1) f_LO up to 21 GHz (ten harmonics), with Zs and Zin measured by .ac in the block runs to 21 GHz.
- Figure: |model - transient| at the same codes as attempt 1: 1.44 dB low at tt, 1.79 at ss_cold, 3.10 at ss_hot, 0.24 high at ff_cold, 1.03 low at ff_hot.
- Why short: with capacitance at both the RF node and the baseband node the switches share charge through about 10 ohm, a time constant near 10 ps, and the harmonic sum converges slowly. On the ideal-switch mixer with 0.5 pF at the RF node and 3 pF at the baseband, 10, 20, 40 and 80 harmonics give 0.28, 0.31, 0.34 and 0.37 mA against 0.43 mA from the transient. Above 20 GHz the kit's models are not meant to be used, so more harmonics from the block runs would not help.
