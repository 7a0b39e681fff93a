# Cin at one tenth of its value

## What failed

A scratch netlist of the LNA gave S11 of -2.7 dB at tt.

## Cause

The kit's cap_mim_m3_1 subcircuit takes its multiplier as m. The MF parameter alone is ignored, so Cin was 1.8 pF instead of 27 pF. The kit's xschem symbol writes both MF and m, so the schematic was right and only the hand netlist was wrong.

## Fix

Hand netlists give m with MF. S11 came back to -13.9 dB.
