tuprx model, front end two-tone run
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/tuprx.spice
.include $ROOT/benches/fixture.spice

* The LNA and the switch quad with the LO held, into the TIA's inputs shorted
* at RF by 1 nF (0.16 ohm at 1 GHz), at the trimmed code.
.param trim_code=16
* EMF a tone; 20 mV is -30 dBm available from 50 ohm
.param front_emf=20m

.include $ROOT/benches/opened.spice

* ANTENNA, TWO TONES
* Third-order products at 980 and 1040 MHz; a common period of 50 ns.
vtone_low source middle dc 0 sin(0 {front_emf} 1000e6)
vtone_high middle 0 dc 0 sin(0 {front_emf} 1020e6)
rsource source rfin 50

* LO HELD, lop high
vlop lop_source 0 {vdd}
vlon lon_source 0 0
rlop lop_source lop 50
rlon lon_source lon 50

.save v(source) v(rfin) i(vlink_p) i(vlink_n)
.control
option noacct
set wr_singlescale
set wr_vecnames
alter cshort_p = 1e-9
alter cshort_n = 1e-9
echo "die_delvto $&@m.xbias.xmref.msky130_fd_pr__nfet_01v8[delvto]" > front_die.txt
* model_front.txt: the EMF, v(rfin) and (i_p - i_n) / 2 into the TIA's
* inputs. 10 ns to settle, then one common period.
tran 2p 60n 0 2p
let front = (i(vlink_p) - i(vlink_n)) / 2
wrdata model_front.txt v(source) v(rfin) front
.endc
.end
