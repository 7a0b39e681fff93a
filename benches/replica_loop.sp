tuprx CS replica loop gain, schematic LNA
* The replica loop (M6, M7, M8 with the level shift through z) opened at M6's
* gate in a copy of the LNA's schematic, the rest of the macro as built.
.include $ROOT/build/netlist/lna_probe.spice
.include $ROOT/build/netlist/trim_dac.spice
.include $ROOT/build/netlist/mixer.spice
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

* MACRO, REPLICA LOOP OPEN
xlna vdd 0 rfin o1 o2 ibcg idac enable disable vb2 gate6 lna_probe
xdac vdd 0 trim0 trim1 trim2 trim3 trim4 idac_ref idac enable disable trim_dac
xmixer 0 o1 o2 lop lon inp inn disable mixer
xtia vdd 0 inp inn ifp ifn vcm iota enable disable tia
xbias vdd 0 iref en enable disable ibcg idac_ref iota vcm bias
xwiring 0 inp inn ifp ifn ibcg idac_ref iota vcm enable disable tuprx_wiring
cwire_o1 o1 0 40f
cwire_o2 o2 0 40f
cwire_idac idac 0 30f

* PROBE
* Middlebrook double injection between vb2 (M7, M8, R1 to M2) and M6's gate.
vprobe gate6 vb2 dc 0 ac 0
iprobe 0 gate6 dc 0 ac 0

.control
option noacct
set wr_singlescale
set wr_vecnames
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(vb2) / v(gate6), Ti = i(into driver) / i(into load)
alter @vprobe[acmag]=1
ac dec 20 1k 10G
let tv = -v(vb2) / v(gate6)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1k 10G
let idriver = i(vprobe)
let ti = idriver / (1 - idriver)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop_replica.txt loop
.endc
.end
