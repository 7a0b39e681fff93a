* ESTIMATED WIRE LOADS
* Core to TIA, TIA to the IF pins, and the bias lines. Plain capacitors until
* the top level is drawn; benches that open the macro use them too.
.subckt tuprx_wiring vss inp inn ifp ifn ibcg idac_ref iota vcm enable disable
cwire_inp inp vss 60f
cwire_inn inn vss 60f
cwire_ifp ifp vss 50f
cwire_ifn ifn vss 50f
cwire_ibcg ibcg vss 80f
cwire_idac_ref idac_ref vss 80f
cwire_iota iota vss 80f
cwire_vcm vcm vss 80f
cwire_enable enable vss 100f
cwire_disable disable vss 100f
.ends tuprx_wiring

* MACRO
* A bench that opens the macro places the same blocks in the same order, so a
* mismatch sample draws the same die.
.subckt tuprx vdd vss rfin lop lon ifp ifn en trim0 trim1 trim2 trim3 trim4 iref
xcore vdd vss rfin lop lon inp inn trim0 trim1 trim2 trim3 trim4 ibcg idac_ref enable disable rf_core
xtia vdd vss inp inn ifp ifn vcm iota enable disable tia
xbias vdd vss iref en enable disable ibcg idac_ref iota vcm bias
xwiring vss inp inn ifp ifn ibcg idac_ref iota vcm enable disable tuprx_wiring
.ends tuprx
