# ota: common mode off by 80 to 170 mV at ss_cold

- Failed: with the inputs at 0.45 V the output common mode settled at 0.53 to 0.60 V at ss_cold, the common-mode loop gain fell to 1.5 to 3 and the TIA input impedance rose to 58 ohm.
- Cause: at ss_cold and 1.62 V the L = 0.2 um pair needs about 1.0 V of Vsg, which leaves the tail 0.17 V. The tail then sits at the edge of triode, its gds rises steeply, and the inner common-mode loop through Rf (see the note on the common-mode loop) outgrows the CMFB. A wider mirror unit (lower Vdsat) and an L = 1 um tail did not remove it; an L = 0.15 um pair did, but failed the input impedance row.
- Fix: tia_feedback has a 6.6 kohm res_high_po from each input to ground. 50 uA flows through each Rf, and the inputs sit at vcm Rg / (Rg + Rf), 0.32 to 0.37 V, while the outputs stay at vcm. The tail gets 0.26 V at ss_cold and the output common mode is within 7 to 36 mV of 0.45 V at every corner. Both resistors are res_high_po, so the ratio tracks the corners.
- Cost: the Rg current noise adds about 36% to that of Rf at the IF, which is 0.01 on F referred to the antenna port. The mixer switches gain 0.1 V of overdrive.
