# ibcg and idac_ref shorted in rf_core

## What failed

LVS of the redrawn core found the ibcg and idac_ref ports shorted.

## Cause

The lna's ibcg pin moved out past the guard ring to x 264.2, and rf_core places the trim_dac so that its idac pin sits under the lna's. That put the trim_dac's idac_ref pin at 263.7, and both run down over the trim_dac on met4 to the core's edge.

## Fix

The lna's idac pin at 268.0 (its clamp M15 moved right), so the trim_dac's idac_ref runs 1 um clear of ibcg.
