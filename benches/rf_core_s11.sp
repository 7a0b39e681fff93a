tuprx rf_core match at 1 GHz, extracted core alone

.param trim_code=10

* SUPPLY
vsupply vdd 0 {vdd}

* ANTENNA
vsrc source 0 dc 0 ac 1
rsource source rfin 50

* LO HELD, lop high
vlop lop_source 0 {vdd}
vlon lon_source 0 0
rlop lop_source lop 50
rlon lon_source lon 50

* TIA INPUTS
* 150 ohm a side to 0.33 V, the TIA's input level.
vif if_level 0 0.33
rinp inp if_level 150
rinn inn if_level 150

* BIAS
* Ideal sources from vdd, bench only: the bias block's outputs.
iibcg vdd ibcg 80u
iidac_ref vdd idac_ref 49u

* TRIM PINS
vtrim0 trim0 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vtrim4 trim4 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}

* ENABLE
venable enable 0 {vdd}
vdisable disable 0 0

* CORE
xcore vdd 0 rfin lop lon inp inn trim0 trim1 trim2 trim3 trim4 ibcg idac_ref enable disable rf_core

.control
op
* S11 = 2 v(rfin) - 1 for a 1 V source behind 50 ohm
ac lin 1 1e9 1e9
let s11_db = db(2 * v(rfin) - 1)
print s11_db
.endc
.end
