# model_agreement, attempt 3: baseband sees the magnitude of the LNA's impedance (kept)

- Model: as attempt 1, with |Zs(n f_LO)| in place of Re Zs(n f_LO). The RF node's charge carries across the switching instants, so the mixer samples in part and the baseband sees more than the resistive part. On the ideal-switch mixer of attempt 1 this is within -0.4 to +0.9 dB over twelve cases, against -0.4 to +2.6 dB for the real part.
- Figure: |model - transient| at the codes of attempt 1, model from the block runs with the magnitude rule: 0.79 dB high at tt, 0.73 at ss_cold, 0.22 at ss_hot, 1.24 at ff_cold, 0.80 at ff_hot.
- Why short: ff_cold, where the TIA's input impedance is lowest (86 ohm), reads 0.24 dB over the limit; the rule now errs the other way. A model that holds to 1 dB needs the switch's sampling with the charge on both nodes, a time-domain model of the mixer, which stays open.
- Outcome on the drawn core: with the extracted core in place of the schematic's estimated wire loads, the same model is within 0.04 to 0.71 dB at the five corners (whole CI run), and the row is met. The margin at ff_cold is thin, and the rule stays a rule.
