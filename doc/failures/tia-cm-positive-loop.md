# ota: common-mode loop gain negative at DC

- Failed: the common-mode loop gain measured at the CMFB break was -30 at low frequency (phase -180 degrees), so the phase margin read from it meant nothing, and the output common mode sat 15 to 110 mV off vcm across corners.
- Cause: a second common-mode loop runs through the feedback network. The output common mode reaches the inputs through Rf, the tail node follows the inputs, and the tail current falls by gds of the tail times the shift. With the first-stage loads all current sources, x had about 60 kohm to common mode, and that inner positive loop had a gain near 10. The plant seen by the CMFB then had a right-half-plane pole.
- Fix: part of each first-stage load (M7, M8, 30 uA) has its gate on the midpoint of two 44 kohm resistors across x1 and x2. It is a diode for common mode and a current source for the differential signal, so x has about 2 kohm to common mode and the inner loop gain falls to about 0.3. The CMFB drives the other 170 uA (M9, M10), which keeps its DC loop gain at 13 to 50 over the corners, and R7 degenerates the CMFB pair so that the common-mode crossover stays between 125 and 190 MHz.
