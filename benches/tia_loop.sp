tuprx tia loop gain, differential and common mode, LO held
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/tuprx.spice
.include $ROOT/benches/fixture.spice

.param trim_code=16

* ANTENNA, NO TONE
rsource rfin 0 50

* LO HELD, lop high
vlop lop_source 0 {vdd}
vlon lon_source 0 0
rlop lop_source lop 50
rlon lon_source lon 50

* ENABLE
ven en_source 0 {vdd}
ren en_source en 1k

* RECEIVER, TIA OPENED
* The macro's blocks in its order, with the ota and its feedback network as
* separate instances so that the probes below can sit between them.
xcore vdd 0 rfin lop lon inp inn trim0 trim1 trim2 trim3 trim4 ibcg idac_ref enable disable rf_core
xota vdd 0 inp inn ifp ifn vcm iota cm_drive cm_control enable disable ota
xfeedback inp inn feedbackp feedbackn 0 tia_feedback
xbias vdd 0 iref en enable disable ibcg idac_ref iota vcm bias
xwiring 0 inp inn ifp ifn ibcg idac_ref iota vcm enable disable tuprx_wiring

* DIFFERENTIAL PROBE
* Middlebrook double injection, driven antiphase: series voltage from the
* ota outputs to the feedback network, then shunt current into the network.
vprobep feedbackp ifp dc 0 ac 0
vproben feedbackn ifn dc 0 ac 0 180
iprobep 0 feedbackp dc 0 ac 0
iproben 0 feedbackn dc 0 ac 0 180

* COMMON-MODE PROBE
* Same method between the CMFB output and the loads it controls.
vprobecm cm_control cm_drive dc 0 ac 0
iprobecm 0 cm_control dc 0 ac 0

* The solver can also find the state with both outputs at vdd.
.nodeset v(ifp)=0.45 v(ifn)=0.45 v(inp)=0.33 v(inn)=0.33

* TIA INPUT DRIVE
iinj_p 0 inp dc 0 ac 0
iinj_n inn 0 dc 0 ac 0

.control
option noacct
set wr_singlescale
set wr_vecnames
echo "die_delvto $&@m.xbias.xmref.msky130_fd_pr__nfet_01v8[delvto]" > bench_die.txt
* T = (Tv Ti - 1) / (Tv + Ti + 2); closed loop is A / (1 + T)
* Tv = -v(driver side) / v(network side), Ti = i(into driver) / i(into network)
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
ac dec 20 1k 10G
let tv = -(v(ifp) - v(ifn)) / (v(feedbackp) - v(feedbackn))
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
ac dec 20 1k 10G
let idriver = i(vprobep) - i(vproben)
let ti = idriver / (2 - idriver)
* Columns: frequency, then real and imaginary T under the name loop
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop_dm.txt loop
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
alter @vprobecm[acmag]=1
ac dec 20 1k 10G
let tv = -v(cm_drive) / v(cm_control)
alter @vprobecm[acmag]=0
alter @iprobecm[acmag]=1
ac dec 20 1k 10G
let idriver = i(vprobecm)
let ti = idriver / (1 - idriver)
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
wrdata loop_cm.txt loop

* TIA INPUT IMPEDANCE
* zin.txt: differential input impedance at 10 MHz, loop closed, LO held, per
* unit of current into inp and out of inn.
alter @iprobecm[acmag]=0
alter @iinj_p[acmag]=1
alter @iinj_n[acmag]=1
ac lin 1 10e6 10e6
let zin = v(inp) - v(inn)
wrdata zin.txt zin
.endc
.end
