# ota: TIA input impedance 76 ohm with an L = 0.15 um pair

- Failed: the TIA input impedance at 10 MHz was 76 ohm a side at tt against the 40 ohm row. Lowering Cc did not help.
- Cause: the OTA's DC gain was only 78. The L = 0.15 um PMOS pair has gm/gds of 7.5 at 0.5 V Vsd, so the first stage gave 7 to 8, and the open-loop gain at 10 MHz was capped near 35 whatever the unity-gain frequency.
- Fix: the pair at L = 0.2 um (gm/gds near 30) and W = 480 um, in weak inversion. L = 0.25 um would give 35 but needs 60 mV more Vsg, which the tail does not have at ss_cold.
- Also: the PMOS mirror at L = 0.15 um delivered 1.36 mA a side to the output stage instead of 0.75 mA (Vsd 1.4 V on the sources against 0.84 V on the diode). The mirror now runs at L = 0.5 um; the output sources are L = 0.25 um with their ratio set by simulation, to keep the gate load on ibias near 1.3 pF.
