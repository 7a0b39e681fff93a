tuprx receiver transient
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/tuprx.spice
.include $ROOT/benches/fixture.spice

.param trim_code=16
.param lo_period={1/990e6}
.param lo_edge=50p
.param lo_gap=50p
.param lo_width={lo_period/2 - 2*lo_edge - lo_gap}

* ANTENNA
* -50 dBm available from 50 ohm is 2 mV peak EMF.
vtone tone 0 dc 0 sin(0 2m 1e9)
rsource tone rfin 50

* LO
vlop lop_source 0 pulse(0 {vdd} {lo_gap} {lo_edge} {lo_edge} {lo_width} {lo_period})
vlon lon_source 0 pulse(0 {vdd} {lo_gap + lo_period/2} {lo_edge} {lo_edge} {lo_width} {lo_period})
rlop lop_source lop 50
rlon lon_source lon 50

* ENABLE
* en rises at 50 ns, then falls at 1.0 us for en_off and rises again, as a
* duty-cycled SoC may toggle it.
.param en_fall=1u
.param en_off=100n
ven en_source 0 pwl(0 0 50n 0 50.1n {vdd} {en_fall} {vdd} {en_fall + 100p} 0
+ {en_fall + en_off} 0 {en_fall + en_off + 100p} {vdd})
ren en_source en 1k

* MACRO
x1 vdd 0 rfin lop lon ifp ifn en trim0 trim1 trim2 trim3 trim4 iref tuprx

.save v(rfin) v(ifp) v(ifn) v(en) i(vsupply)
.control
set wr_singlescale
set wr_vecnames
tran 5p 2.05u 0 10p
echo "die_delvto $&@m.x1.xbias.xmref.msky130_fd_pr__nfet_01v8[delvto]" > bench_die.txt
wrdata receiver.txt v(rfin) v(ifp) v(ifn) v(en) i(vsupply)
.endc
.end
