.subckt rf_core vdd vss rfin lop lon inp inn trim0 trim1 trim2 trim3 trim4 ibcg idac_ref enable disable
xlna vdd vss rfin o1 o2 ibcg idac enable disable lna
xdac vdd vss trim0 trim1 trim2 trim3 trim4 idac_ref idac enable disable trim_dac
xmixer vss o1 o2 lop lon inp inn disable mixer
.ends rf_core
