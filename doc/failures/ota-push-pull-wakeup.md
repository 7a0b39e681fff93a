# ota: push-pull drive slow to wake

## What failed

With the output PMOS gates biased from ibias through Rq and driven from x through Cq, wake-up on the receiver bench took 804 ns at tt and 846 ns at ss_cold (Rq 15 kohm, Cq 4 pF), against 400 ns.

## Cause

- In power-down ibias, and with it pg, sat at vdd while x sat at vss, so Cq held 1.8 V. Running, it holds about -0.1 V (tt) to -0.45 V (ss_cold), so at wake-up each Cq must lose about 2 pC.
- Through Rq that charge ends on ibias, whose only sink is the 50 uA iota. Until it has gone the PMOS stay off, so nothing pulls the outputs up: in a wake-up run with the LO held, ifp and ifn sat at 0 V for more than 300 ns.
- Linearity needs Rq Cq near 150 ns, so a fast Rq is no cure: at 40 ns the receiver woke in 437 ns (tt) and 537 ns (ss_cold), and IIP3 fell to -10.3 dBm at tt.

## What did not work

- A switch from pg to ibias for the first 150 ns, with pg still at vdd in power-down: 785 ns at tt. Cq's charge pulled ibias up, which starved the whole OTA, and pg was 0.12 V off when the switch opened.
- x, x2 and mid clamped to vdd in power-down, with switches under the loads, so that Cq holds nothing there: 210 and 261 ns, but the input pair then conducted in power-down, and the LO's kicks on the TIA inputs charged its gate from vdd. Over the bench's idle window the supply current read 1.63 uA at tt and 2.07 uA at ff_hot, against 2 uA.

## Fix

- In power-down pg and x both sit at vss (M33, M34 and the existing M25, M26), so Cq holds no charge. A header, M32 on the PMOS sources, keeps the PMOS from conducting with their gates at vss, and M35 opens Rq from ibias.
- For about 150 ns after enable rises, M36 and M37 hold pg on ibias, so Cq takes its small charge at once. Their gate, settle, comes from an inverter on an RC of enable (Rt 200 kohm, Ct 1 pF). The inverter is fed from enable, so settle stays low in power-down.
- A first cut left settle floating in power-down at 0.59 V, which half-opened the settle switches between ibias at vdd and pg at vss: 8.2 uA at tt. M40 now holds settle at vss in power-down.
- Wake-up on the receiver bench is then 210 ns at tt, 260 ns at ss_cold and 211 ns at ff_hot, as before the change.
