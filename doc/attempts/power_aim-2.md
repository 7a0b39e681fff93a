# Power aim of 17 mW at tt, attempt 2: CMFB branch at half its size

- Changed: on top of attempt 1, the CMFB tails M15 and M16, its pair M17 and M18, its diodes M19 and M20 and the mid sink M30 at half their width, and R7 at twice its resistance, to save about 46 uA.
- Figure (model block runs at tt, by hand from a copy): the operating point moved. The TIA's input impedance rose to 346 ohm, the trim picked code 24 instead of 19 and the macro drew 9.93 mA with the LO held, against 9.57 mA; IIP3 -10.2 dBm.
- Why short: the current taken from mid by M30 sets the first stage's common mode, so the CMFB cannot be scaled alone. Not kept.
