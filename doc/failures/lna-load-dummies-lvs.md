# Load dummies kept by LVS

## What failed

With every load gate, the dummies' too, on the bars (vss), LVS found one pfet more in the layout than in the schematic, with its source and drain on vdd.

## Cause

signoff's LVS drops a dummy only when all its terminals are on one net; a dummy with its gate on vss and both ends on vdd is a device.

## Fix

Each dummy's gate pad joins its end strip (vdd) on li, and the bars take the fingers between. The top bar runs out past the left dummy and round under the bottom bar, which runs out past the right dummy to the guard ring.
