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

Review of the drawn core, the second-stage plan and the production trim
-----------------------------------------------------------------------

Two reviews by reading and hand analysis of the drawn core and of the plan for the second stage, and a third that ran the production trim on NF curves from a 32-code .noise sweep of the extracted core with seeded reading noise. Findings 26 to 28 concern the on-chip LO buffer, which moved to the third stage with the I/Q path: they are its starting requirements, and no test covers them yet.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Shown by
   * - 21. Every via was drawn at its minimum size, one cut: the loads' vdd feed carried 1.7 mA a via2 cut, 3.5 times the kit's rating, and the o2 band 2.9 mA per um of met2.
     - serious
     - A cut-array option in the via procedure, and every DC path drawn for its current at code 31 and ff_hot with at most 0.25 mA a cut. The table of each path over 0.2 mA is counted in the GDS by ``make layout``, which stops on a path over its limit.
     - ``doc/rf_core_dc_paths.md`` (worst 0.200 mA a cut, metal at 71% of its limit); DRC of ``signoff/rf_core.toml``
   * - 22. C1 reached M2's left gate join through one via1 and the right join not at all: about 9 ohm in series with the gate, unseen by C-only extraction, worth an estimated 0.3 to 0.6 dB of NF.
     - serious
     - A met2 gate ring fed from C1 through via arrays reaches both joins of M2.
     - ``layout/lna.tcl``; lna bench: ``nf_db`` at every corner
   * - 23. R2's 1.74 mA went through one via1 at each end and a thin strap ending in one via2, about 20 ohm outside the replica, so the CG current ran about 5% low.
     - serious
     - R2 beside M1, via arrays at both ends, a 5.4 um met3 return to the rail.
     - ``doc/rf_core_dc_paths.md``; lna bench at ss_hot
   * - 24. M2's source reached the core's rail 90 um away through thin met3 verticals shared with R2's return, about 9% of gm2 in degeneration.
     - moderate
     - A vss band under M2 with via arrays, and a 14.5 um met4 strap straight down to the core's rail.
     - ``doc/rf_core_dc_paths.md``; lna bench: ``nf_db``
   * - 25. No guard ring round the LNA, one tap under the MIM field, and Cin's bottom plate on rfin.
     - moderate
     - A p+ ring round M1, M2 and the loads with its own vss ties, a p+ ring round the mixer, and taps under the MIM field in local interconnect only (a first cut in metal loaded rfin, failure note). Cin's bottom plate stays on rfin: turning it over gained under 0.1 dB of S11 (S11 attempt 3).
     - LVS and DRC of ``signoff/rf_core.toml``; lna bench: ``s11_db``
   * - 26. With enable low the LO buffer's final PMOS devices hold vdd across them and leak 1.7 to 3.7 uA at ff_hot.
     - serious
     - Third stage: the buffer on its own rail behind a long-channel PMOS header, with its gate lines held low.
     - none yet (third stage)
   * - 27. A cross-coupled gap generator leaves the switch gates at 1.51 V peak at ss_cold, and the commutation's first harmonic falls by about 8 dB unseen by the model's held-LO runs.
     - serious
     - Third stage: a fixed-delay gap ahead of matched drivers sized for ss, rows on dead time and both-on time, the commutation factor from a switching block run.
     - none yet (third stage)
   * - 28. Halving the switches to save buffer power adds about 0.07 dB of NF at the ff_hot low-supply crossing.
     - serious
     - Third stage: the switch width chosen against the NF at that crossing, kept as a row.
     - none yet (third stage)
   * - 29. 17.58 mW at tt leaves no room for an LO buffer of about 1.7 mW under the 19 mW row.
     - serious
     - The OTA's output stage made class AB at half its current, its PMOS gates driven from the first stage through a capacitor: the OTA draws 1.45 mA at tt, from 1.93 mA, and power at the trimmed code is 17.2 mW at tt, from 18.1 mW, at no cost in NF. The buffer is budgeted at its own figure in the third stage; the 17 mW aim is missed by 0.2 mW after three attempts.
     - receiver bench: ``power_mw`` at tt; lna bench: ``nf_db`` and ``rx_dsb_nf_db``; the attempts at the power aim
   * - 30. The configurations ran one after another, each behind its longest serial chain, so a drawn top would take CI to 38 to 40 minutes.
     - serious
     - The configurations run side by side in ``.ci/run``; the long transient stays in the models configuration.
     - wall time of the whole CI run
   * - 31. A level shift of the Vb1 replica's gate cannot free the ibcg output at ss, because M1's gate needs Vb1 23 mV under vdd there and the pull-up that lifts it back has almost nothing across it.
     - moderate
     - M1, M5 and M11 each in its own p-well with the body on its source, M1 at 16 fingers of M5 (1.41 mA at tt over the same sink, so a lower sink drop), and the PMOS mirror at half its density. The ibcg output has at least 133 mV past its Vdsat, and the best code by .noise is inside the DAC range at every corner; the DAC range was widened too (a 5-unit diode, a 23-unit base).
     - lna bench: ``ibcg_sat_margin_mv``, project row ``ibcg_headroom``; trim bench: rows ``trim_code_inside`` and ``trim_code_inside_mismatch``; lna bench: ``s11_db`` at ff_cold
   * - 32. The trim refused a die unless its readings fell strictly then rose, which readings that repeat to a few hundredths of a dB break on most dies (49 to 97%).
     - serious
     - The tester's repeatability is stated (0.05 dB of NF, one sigma). The procedure fits the nearest curve that falls then rises to the codes it reads, takes every decision on the fit, and refuses readings too far from any such curve for that repeatability. Every bench reads the model through a seeded tester draw of that repeatability.
     - unit tests of 300 seeded draws a curve (section "trim under tester noise" of the test run); trim bench: ``nf_loss_db`` at every corner and in the mismatch run
   * - 33. Ct empties only through Rt, so after 100 ns with en low the settle window does not fire and wake-up takes 619 ns at tt.
     - serious
     - M41 empties Ct in power-down.
     - receiver bench: ``wakeup_short_power_down_ns``, project row ``wakeup_short_power_down``
