# Model: LNA noise taken in current mode put the minimum at the wrong code

## What failed

The first model took the LNA's noise as the short-circuit noise current of its outputs (the TIA side shorted at RF through the switches). Its NF against code had its minimum near code 5 at tt and rose by 0.13 dB to code 31, while transistor .noise at v(o1, o2) with the mixer and TIA attached has its minimum at code 20 and is 0.3 dB lower.

## Cause

At 1 GHz the mixer and TIA do not short the LNA's outputs: the TIA side is about 130 ohm of capacitance and feedback network, comparable to the loads. The CG noise then cancels at a different CS current than into a short, and the loads' noise divides differently. The specification's LNA noise figure is taken with the real load.

## Fix

The model's LNA noise comes from .noise at v(o1, o2) with the mixer and TIA attached and the LO held, as the lna bench takes it, at three codes; the source's share and the total are quadratic in the CS current. Against the 32-code transistor sweep at tt the model's NF is within 0.004 dB (trim bench, model_nf_error_db). The current-mode quantities stay in the model where they belong: the short-circuit transadmittance sets the conversion gain.
