* MACRO, OPENED
* The macro opened between core and TIA: the core's outputs reach the TIA
* through vlink, and cshort can short the TIA side at RF. The blocks keep
* the macro's order, so a mismatch sample is the same die as in the macro.
xcore vdd 0 rfin lop lon core_p core_n trim0 trim1 trim2 trim3 trim4 ibcg idac_ref enable disable rf_core
xtia vdd 0 tia_p tia_n ifp ifn vcm iota enable disable tia
xbias vdd 0 iref en enable disable ibcg idac_ref iota vcm bias
xwiring 0 tia_p tia_n ifp ifn ibcg idac_ref iota vcm enable disable tuprx_wiring
vlink_p core_p tia_p dc 0 ac 0
vlink_n core_n tia_n dc 0 ac 0
cshort_p tia_p 0 1e-21
cshort_n tia_n 0 1e-21

* ENABLE
ven en_source 0 {vdd}
ren en_source en 1k
