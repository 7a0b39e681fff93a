tuprx receiver transient
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/tuprx.spice

.param trim_code=16
.param lo_period={1/990e6}
.param lo_edge=50p
.param lo_gap=50p
.param lo_width={lo_period/2 - 2*lo_edge - lo_gap}

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vdd_reference 0 {vdd}

* IREF SOURCE
* Reference branch on its own supply, so only the mirror output counts in the
* measured current and the output stops at compliance when the pin opens.
ireference reference_gate 0 10u
xreference reference_gate reference_gate vdd_reference vdd_reference sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xiref iref reference_gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* ANTENNA
* -50 dBm available from 50 ohm is 2 mV peak EMF.
vtone tone 0 dc 0 sin(0 2m 1e9)
rsource tone rfin 50

* LO
vlop lop_source 0 pulse(0 {vdd} {lo_gap} {lo_edge} {lo_edge} {lo_width} {lo_period})
vlon lon_source 0 pulse(0 {vdd} {lo_gap + lo_period/2} {lo_edge} {lo_edge} {lo_width} {lo_period})
rlop lop_source lop 50
rlon lon_source lon 50

* ENABLE AND TRIM
ven en_source 0 pulse(0 {vdd} 50n 100p 100p 2u 4u)
ren en_source en 1k
vtrim0 trim0 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vtrim4 trim4 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}

* MACRO AND IF LOAD
x1 vdd 0 rfin lop lon ifp ifn en trim0 trim1 trim2 trim3 trim4 iref tuprx
cloadp ifp 0 1p
cloadn ifn 0 1p
rload ifp ifn 20k

.save v(rfin) v(ifp) v(ifn) v(en) i(vsupply)
.control
set wr_singlescale
set wr_vecnames
tran 5p 1u 0 10p
wrdata receiver.txt v(rfin) v(ifp) v(ifn) v(en) i(vsupply)
.endc
.end
