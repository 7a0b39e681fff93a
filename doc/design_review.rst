Design review
=============

The plan was reviewed before design work by reading the specification, the plan and the locked limits, with hand analysis and no simulation. A second reading of the plan added the trim-range case at the end of the table. Each case below is settled in the circuits or the benches, and the last column names the bench and figure that shows it in the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Shown by
   * - The mixer and TIA float between o1 and o2, so balancing the two stages' currents does not cancel the CG noise. With the plan's sizes NF fell steadily with code and the trim would sit at code 31.
     - serious
     - Cancel at gm2 (Rs || Rsink) = r3 / r4, sized with the floating load. DAC range centred on the NF minimum.
     - trim bench: ``code``, ``nf_best_db``, ``nf_code0_db``, ``nf_code31_db`` at every corner and in the mismatch run
   * - A MOS current sink under the CG source adds 0.45 to 0.9 to F, which puts NF at ss_hot over 5.5 dB.
     - serious
     - A 250 ohm res_high_po sink, with Vb1 from a 1/20 replica of M1 over 20 times that resistance so the CG current still follows iref.
     - lna bench: ``nf_db`` at ss_hot
   * - M3 carries the whole CG current and leaves triode at ss_cold, 1.62 V, which collapses o1.
     - serious
     - Loads sized wide enough for a saturation current of at least 1.5 times their DC current at ss_cold. Bleed sources were tried and dropped, because in the little headroom left they ran in weak inversion and added more noise than they saved.
     - lna bench: ``m3_sat_margin``, ``m4_sat_margin`` at ss_cold
   * - A large capacitor across the TIA inputs lowers the feedback factor, so the loop crosses where it has at most 45 degrees.
     - serious
     - Cx under 10 pF a side (8.1 pF built), Cf 2.5 pF, Rf 2.4 kohm. A 530 ohm resistor in series with each Cf keeps the OTA's output noise off the LNA outputs at 1 GHz, and the Miller capacitors were raised to keep the margin.
     - tia_loop bench: ``pm_deg``, ``cm_pm_deg`` at every corner
   * - Grounding iref in power-down keeps the SoC's 10 uA source running, five times the 2 uA row, and a bench source off vdd hides it.
     - serious
     - A series switch opens the iref path in power-down. The bench's iref source is a PMOS mirror output on the measured vdd.
     - receiver bench: ``pd_current_ua`` at ff_hot
   * - M2's gate settles through R1 C1 and the replica's 1/gm after the mirror slews a 10 uA line, which overruns 400 ns.
     - moderate
     - R1 under 4 kohm, mirror outputs fed from branches of at least 100 uA, budget in five time constants.
     - receiver bench: ``wakeup_ns`` at ss_cold
   * - o1, o2 and the switch side of Cdc float in power-down, so the charge on Cdc at wake-up is undefined.
     - moderate
     - o1 and o2 held at vdd by the loads and the switch side at ground, so Cdc moves by under 0.5 V.
     - receiver bench: ``wakeup_ns`` at every corner
   * - A 30 uA DAC into a 3 mA stage, and a diode replica at 0.6 V against M2 at 1.4 V, offset the mirror by 30 to 50%.
     - moderate
     - A ratio of 20, replica drain held at o2's voltage, range 0.5 to 1.5 of nominal. I_dac is about 300 uA at code 16 rather than the plan's 150 uA, because the CS channel noise needed about 5 mA.
     - trim bench at every corner and in the mismatch run
   * - The low-gain corner is ff_hot, not ss_hot, and the budget left out Cin and the TIA input impedance.
     - moderate
     - Rf 2.4 kohm, a 600 MHz OTA, Cin booked, budget taken at ff_hot.
     - receiver bench: ``gain_db`` at ff_hot
   * - With Cin of 10 pF the match holds only for gm1 from 14 to 30 mS.
     - moderate
     - Cin of 25 to 30 pF.
     - lna bench: ``s11_db`` at ff_cold and ss_hot
   * - The plan's receiver run and faults on receiver rows overrun the CI time on two cores.
     - moderate
     - Receiver run of 1.0 us with en at 50 ns. Planted faults aim at the short benches.
     - wall time of the whole CI run
   * - With r3 = 450 ohm and r4 = 300 ohm the NF keeps falling to code 31 and beyond, so the range cannot hold the minimum within 19 mW and an end-code trim passes both trim rows unseen.
     - serious
     - At 1 GHz the mixer side grounds both LNA outputs, so cancelling is not the floating-load condition. The CS current was raised to about 5.1 mA at code 16 and M4 narrowed to 67 um against M3 at 32 um, which puts the minimum at codes 13 to 27 at the corners and 23 to 29 in the mismatch run. Project rows hold the best code to 1..30 at every corner and sample.
     - trim bench: ``code``, rows ``trim_code_inside`` and ``trim_code_inside_mismatch``

Review of the first cut
-----------------------

A review of the first cut on transistors, by reading its netlists, benches and pending list and by simulating the landed sources, found the cases below. Each row names the figure of the sign-off run that now shows it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Shown by
   * - The power row is taken at the trimmed code, and at tt the NF minimum (code 25) costs 19.84 mW.
     - serious
     - CG current 1.74 mA with a 330 ohm sink, and a stated trim rule: the lowest code within 0.3 dB of the lowest receiver NF that the search finds. The OTA's noise at the IF still favours the top codes (receiver NF falls with gain), and the tolerance gives back 2.4 mW with no loss of LNA NF.
     - receiver bench: ``power_mw`` at tt, at the picked ``code``
   * - LNA NF 5.31 dB at ff_hot and 5.49 dB at the ff_hot low-supply crossing, before any drawn capacitance.
     - serious
     - Sink 250 to 330 ohm, M3 32 to 24 um, M4 67 to 60 um, the DAC diode 9 to 6 units (failure note on the trim minimum at ss_hot), and the low-noise OTA (failure note on the TIA's output noise). NF at the picked code is 0.4 to 0.6 dB lower at every corner.
     - lna bench: ``nf_db`` and the shares ``share_m1_pct`` to ``share_rest_pct`` at every corner; crossings record
   * - S11 -9.36 dB at ff_cold, 0.36 dB inside the row before Cin's bottom plate and the rfin wiring exist.
     - serious
     - Cin 27 to 36 pF, and the input conductance nearer 20 mS (CG current and sink above). The trimmed code at ff_cold is low, which helps too.
     - lna bench: ``s11_db`` at ff_cold
   * - The CS replica (M6, M7, M8, level shift through z) is a feedback loop with no stability shown.
     - moderate
     - The loop opened at M6's gate in a copy of the LNA schematic, by double injection. Its gain crosses 1 at some corners and not at others, so the row holds its least distance from -1.
     - lna bench: ``replica_modulus_margin``, project row ``replica_stability``
   * - ``make receiver`` ends with make's Error 1 because rows that need the model print nothing.
     - moderate
     - The receiver bench prints the model's gain and error; the stretch row iip3 still prints nothing until the rest of the model.
     - ``make receiver`` exit status
   * - LO products at the IF and the antenna port are not printed.
     - moderate
     - The receiver bench fits the LO fundamental on the IF and the second LO harmonic at rfin.
     - receiver bench: ``lo_ripple_mv``, ``lo2_at_rfin_dbm``
   * - The IF sits 2.4 dB down the TIA's roll-off at 10 MHz, and a model with the TIA as Rf || Cf misses the 1 dB agreement.
     - moderate
     - The model takes the TIA's input impedance and transimpedance against frequency from a block run. The loop gain at 10 MHz is unchanged: it also sets the TIA's noise gain.
     - tia_loop bench: ``zin_10mhz_ohm``; receiver bench: ``model_error_db``
   * - The sine fit interpolates onto 32 points an IF cycle, so LO ripple folds onto the grid.
     - moderate
     - The fit runs on the simulator's own time points with trapezoid weights, tested with a 20% ripple at 990 MHz.
     - unit test ``test_fit_sine_if_amplitude_under_lo_ripple``
   * - The receiver noise estimate leaves out the OTA's noise at the IF.
     - moderate
     - Found to be the receiver's largest noise source: the TIA sees the LNA's 142 ohm through the mixer, a noise gain of 35. The OTA was redesigned (output noise 125 to 40 nV/rtHz at tt), and the model carries the TIA's noise. The estimate itself is rebuilt with the rest of the model.
     - the model's IF noise; failure note on the TIA's output noise
