# DAC bits off at ss_cold

## What failed

At ss_cold the DAC gave 98 uA at code 16 instead of 150 uA.

## Cause

The bit switch was a PMOS pass device between the mirror gate line and the unit gates. At ss_cold the gate line sits at 0.46 V, below the PMOS threshold from a grounded gate, so the switch never closed and every bit stayed off.

## Fix

A transmission gate: an NMOS with its gate on the bit's enable joins the PMOS. Code 16 then gives 150 uA at ss_cold.
