# bias: ibcg output out of headroom at ss_cold

- Failed: in the whole macro at ss_cold the CG current came out at 1.73 mA against 2.1 mA.
- Cause: the Vb1 replica in the lna needs its gate, which is also the ibcg pin, at 1.57 V at ss_cold (0.525 V on the sink plus the Vgs of M1 with body effect). With vdd at 1.62 V that left under 0.1 V for the cascoded PMOS output, which sat in triode.
- Fix: the ibcg output is a single PMOS, L = 0.5, without the cascode. Its bottom sits near the 0.18 V that the cascode bias gives the reference, so it still copies the reference. CG current at ss_cold is now 2.0 mA (lna bench operating point, 47 mV across the output device), so the output is still short of saturation there.
- Still open: a Vb1 scheme that leaves the ibcg source in saturation at ss_cold, for example a lower replica gate voltage through a level shift.
