tuprx model, TIA two-tone run
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/tuprx.spice
.include $ROOT/benches/fixture.spice

* Both switches off, so the TIA stands alone, fed by a Norton source as the
* front end feeds it, at the trimmed code.
.param trim_code=16
* current a tone: the front end's IF current at the receiver's test level
.param tia_tone=10u
* the LNA's impedance as the TIA sees it through the mixer
.param tia_source=150

.include $ROOT/benches/opened.spice

* ANTENNA, quiet
rsource rfin 0 50

* LO OFF
vlop lop_source 0 0
vlon lon_source 0 0
rlop lop_source lop 50
rlon lon_source lon 50

* TWO TONES
* 10 and 11 MHz into tia_p and out of tia_n: products at 9 and 12 MHz, as in
* a receiver test at 1000 and 1001 MHz with the LO at 990 MHz.
iinj_p_low 0 tia_p dc 0 sin(0 {tia_tone} 10e6)
iinj_p_high 0 tia_p dc 0 sin(0 {tia_tone} 11e6)
iinj_n_low tia_n 0 dc 0 sin(0 {tia_tone} 10e6)
iinj_n_high tia_n 0 dc 0 sin(0 {tia_tone} 11e6)
rsource_tia tia_p tia_n {tia_source}

.save v(ifp) v(ifn)
.control
option noacct
set wr_singlescale
set wr_vecnames
echo "die_delvto $&@m.xbias.xmref.msky130_fd_pr__nfet_01v8[delvto]" > tia_die.txt
* model_tia_two_tone.txt: v(ifp, ifn). 0.3 us to settle, then one common
* period.
tran 0.2n 1.3u 0 0.2n
let output = v(ifp) - v(ifn)
wrdata model_tia_two_tone.txt output
.endc
.end
