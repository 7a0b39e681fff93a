tuprx receiver, one or two tones
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/tuprx.spice
.include $ROOT/benches/fixture.spice

* The whole receiver, enabled from the start, for the model's comparisons
* outside CI: an IF sweep with one tone, and a two-tone test.
.param trim_code=16
.param tone_low=1000e6
.param tone_high=1001e6
.param emf_low=2m
.param emf_high=0
.param lo_period={1/990e6}
.param lo_edge=50p
.param lo_gap=50p
.param lo_width={lo_period/2 - 2*lo_edge - lo_gap}

* ANTENNA
vtone_low tone middle dc 0 sin(0 {emf_low} {tone_low})
vtone_high middle 0 dc 0 sin(0 {emf_high} {tone_high})
rsource tone rfin 50

* LO
vlop lop_source 0 pulse(0 {vdd} {lo_gap} {lo_edge} {lo_edge} {lo_width} {lo_period})
vlon lon_source 0 pulse(0 {vdd} {lo_gap + lo_period/2} {lo_edge} {lo_edge} {lo_width} {lo_period})
rlop lop_source lop 50
rlon lon_source lon 50

* ENABLE
ven en_source 0 {vdd}
ren en_source en 1k

* MACRO
x1 vdd 0 rfin lop lon ifp ifn en trim0 trim1 trim2 trim3 trim4 iref tuprx

.save v(tone) v(rfin) v(ifp) v(ifn)
.control
set wr_singlescale
set wr_vecnames
* 0.4 us to settle, then 1 us: a whole period of every IF from 1 MHz up.
tran 5p 1.4u 0 10p
echo "die_delvto $&@m.x1.xbias.xmref.msky130_fd_pr__nfet_01v8[delvto]" > bench_die.txt
let output = v(ifp) - v(ifn)
wrdata receiver_tones.txt v(tone) v(rfin) output
.endc
.end
