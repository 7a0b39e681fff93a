# CS replica stuck off after enable

## What failed

In a transient with enable stepping high, the CS stage stayed off at tt and ss_cold: supply current 2.3 mA instead of 5.4 mA and o2 at vdd after 400 ns. The operating point found the on state, so only the transient showed it.

## Cause

The level shift that holds the idac pin at o2's voltage took its current from a copy of the replica (gate on vb2). With vb2 at ground after power-down that branch carried nothing, M7's gate sat near vdd, and no current reached the diode M8 to lift vb2. The loop had a stable off state.

## Fix

- The level-shift branch (M9, M10) now runs from a copy of the Vb1 replica, M11 with R4, so its current follows ibcg and not vb2.
- M7 widened to 8 um and M8 to 4 um, so the DAC current can charge vb2 and C1 at start-up. M8 takes 7% of I_dac, which the DAC diode ratio makes up.

Settling of the LNA and DAC supply current to 2%, with ideal bias currents and C1 at 10.9 pF: 90 ns at tt, 146 ns at ss_cold and 153 ns at ff_hot after the enable edge.
