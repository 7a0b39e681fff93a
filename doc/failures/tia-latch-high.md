# ota: TIA held with both outputs at vdd

- Failed: the first cut's operating point at tt had outp, outn, inp and inn all at 1.8 V and the supply current at 142 uA.
- Cause: Rf ties the input common mode to the output common mode. With the inputs near vdd the PMOS pair is off, the fixed NMOS loads pull x1 and x2 to ground, the output drivers are off and the PMOS sources hold the outputs high. That state is stable, and a transient from a glitch or a slow wake-up could reach it too.
- Fix: two small PMOS devices M5 and M6 (1/20 of the pair) share the tail, with their gates on vcm and their drains on x1 and x2. When the inputs rise above vcm they take the tail current and still feed x, so the drivers turn on and pull the outputs back. All first-stage load current that is not self-biased is under the CMFB, which turns it off when the output common mode is high.
- Check: wake-up from power-down at ss_cold and ff_hot with the real RF core overshoots to 0.65 V on the IF common mode and settles within 5 mV in 54 and 30 ns after en.
