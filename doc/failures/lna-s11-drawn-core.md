# S11 over the row at ff_cold with the drawn core

## What failed

With the core drawn and extracted (capacitance only), S11 at the trimmed code was -8.86 dB at ff_cold, -9.49 dB at ff_hot and -9.82 dB at tt (lna bench, signoff sim), against -10.13 dB at ff_cold on the schematic.

## Cause

The input admittance at rfin was 26.0 + j16.6 mS at ff_cold. For a susceptance b = 50 B the best S11 comes at g = sqrt(1 + b^2), and with B = 16.6 mS even that best is -8.8 dB: the match is set by the capacitance, not by the conductance. The drawing added 281 fF at rfin (Cin's bottom plate), 88 fF at the source node and 161 fF at M2's gate line, which C1 carries to the source node almost whole. M2's own gate capacitance, through C1, is the largest share.

## Fix

M2 from 700 um (140 fingers) to 600 um (120 fingers), with its replica M6 from 35 to 30 um. On the extracted core S11 is then -9.36 dB at ff_cold, -10.05 dB at ff_hot and -10.41 dB at tt (whole CI run), and the LNA NF rises by 0.06 dB. C1 at 4 units instead of 6 gave only 0.2 dB at ff_cold for 0.08 dB of NF, and 500 um put the NF minimum past code 31 at ss_hot; neither was kept. The margin at ff_cold stays thin.
