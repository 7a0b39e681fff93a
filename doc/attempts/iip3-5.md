# iip3, attempt 5: PMOS pair on a tail current source

- Changed: as attempt 4, but the two output PMOS share one tail source of 0.44 mA (46 um, L 0.25, gate on ibias) and their gates are biased to vss through Rq, so the PMOS carry no common-mode current and the common-mode loop is as before. Pair widths of 25.6 and 51.2 um at L 0.25, and 51.2 um at L 0.15, were run.
- Figure (model block runs, by hand from a copy): IIP3 -11.04 to -11.13 dBm at tt and -12.2 to -13.0 dBm at ss_cold; common-mode margin 72 to 74 degrees.
- Why short: the pair returns none of the NMOS drivers' even-order current, which then flows into the common mode and comes back as third order through the drivers, and a pair is itself compressive. Not kept.
