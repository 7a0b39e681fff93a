# Substrate taps under the MIM field load rfin

## What failed

The first taps under the MIM field (finding 25 of the design review's third part) were p+ strips in the gaps between unit rows with met1 along them. They put 46 fF more from rfin to vss (319 against 273 fF) and cost 0.15 to 0.18 dB of S11 and 0.014 to 0.017 dB of LNA NF at tt, ss_hot and ff_cold (code 21, whole macro with the extracted core, ngspice by hand with signoff's headers, against the same netlist with the old capacitance).

## Cause

Cin's bottom plate is rfin, on met3 over the whole field. Met1 under it couples far more than the substrate that it replaces, and a shunt capacitance at the port goes straight into the match.

## Fix

The strips carry li only (diffusion, contacts, li), joined by a li spine at the field's left edge outside the plates, with one met1 stack down to the vss rail beside the rail. rfin to vss is then 289 fF, 16 fF over the field without taps.
