# bias: PMOS cascode line late at wake-up

- Failed: after en rose, ibcg overshot to 173 uA at ss_hot, and the outputs took 51 ns to settle within 1%.
- Cause: pmos_gate is pulled down by 100 uA but pmos_cascode only by 10 uA. The cascodes stayed off while the feed device pulled pmos_gate almost to ground, and every PMOS main device then came up fully on once the cascode line arrived.
- Fix: the cascode bias branch carries 30 uA (three reference units), and the PMOS cascodes are L = 0.3 um rather than 0.5 um, so the line carries less gate. Settling within 1% is now 20 to 33 ns over the corners. The overshoot at tt (150 uA for about 3 ns) is still there and is listed as open.
- Note: with L = 0.15 um cascodes the line was fast enough, but the short cascode raised the main devices' Vsd to 0.30 V, which cut the ibcg compliance at ss_cold to about 1.3 V and cost 2.5% of ratio.
