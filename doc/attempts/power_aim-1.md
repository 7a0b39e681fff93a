# Power aim of 17 mW at tt, attempt 1: push-pull output stage

- Changed: the OTA's output stage from class A at 0.44 mA a side to push-pull at 0.2 mA a side (IIP3 attempt 6, the circuit kept). The OTA draws 1.45 mA at tt, from 1.93 mA (operating point at code 19, LO held).
- Figure (receiver bench at tt, code 19, by hand from a copy before the schematic change): 17.21 mW, from 18.07 mW. The LNA NF at tt is 4.14 dB and the receiver DSB NF estimate 5.58 dB (lna bench), with the TIA's output noise at 10 MHz 32.7 nV/sqrt(Hz) against 37.7.
- Why short: 0.21 mW over the aim. The saving cost no NF.
