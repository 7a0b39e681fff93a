tuprx lna noise and match, LO held
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/tuprx.spice
.include $ROOT/benches/fixture.spice

.param trim_code=16

* ANTENNA
vsrc source 0 dc 0 ac 1
rsource source rfin 50

* LO HELD, lop high
vlop lop_source 0 {vdd}
vlon lon_source 0 0
rlop lop_source lop 50
rlon lon_source lon 50

* ENABLE
ven en_source 0 {vdd}
ren en_source en 1k

* MACRO
x1 vdd 0 rfin lop lon ifp ifn en trim0 trim1 trim2 trim3 trim4 iref tuprx

* LOAD SATURATION CURRENT
* Copies of M3 and M4 on a supply that is not measured. With vcopy at 0 they
* give Idsat at Vsd = vdd; with vcopy at o1 or o2 they carry the load's own
* DC current. The bench stops if their sizes differ from the schematic's.
vsaturation vdd_saturation 0 {vdd}
xsat3 drain3 0 vdd_saturation vdd_saturation sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=12
+ ad='int((12+1)/2)*24/12*0.29' as='int((12+2)/2)*24/12*0.29' pd='2*int((12+1)/2)*(24/12+0.29)' ps='2*int((12+2)/2)*(24/12+0.29)'
+ nrd='0.29/24' nrs='0.29/24' sa=0 sb=0 sd=0
vcopy3 drain3 0 0
xsat4 drain4 0 vdd_saturation vdd_saturation sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=30
+ ad='int((30+1)/2)*60/30*0.29' as='int((30+2)/2)*60/30*0.29' pd='2*int((30+1)/2)*(60/30+0.29)' ps='2*int((30+2)/2)*(60/30+0.29)'
+ nrd='0.29/60' nrs='0.29/60' sa=0 sb=0 sd=0
vcopy4 drain4 0 0

.control
set wr_singlescale
set wr_vecnames
option noacct
echo "die_delvto $&@m.x1.xbias.xmref.msky130_fd_pr__nfet_01v8[delvto]" > bench_die.txt

* OPERATING POINT
* lna_margins.txt: Idsat of each copy over the load's own DC current.
op
let saturated3 = i(vcopy3)
let saturated4 = i(vcopy4)
set saturated3 = "$&saturated3"
set saturated4 = "$&saturated4"
let o1 = v(x1.xcore.o1)
let o2 = v(x1.xcore.o2)
alter vcopy3 dc = $&o1
alter vcopy4 dc = $&o2
op
let m3_margin = $saturated3 / i(vcopy3)
let m4_margin = $saturated4 / i(vcopy4)
echo "m3_sat_margin m4_sat_margin" > lna_margins.txt
echo "$&m3_margin $&m4_margin" >> lna_margins.txt

* IBCG OUTPUT
* lna_ibcg.txt: Vds and BSIM's Vdsat of the bias block's ibcg output device,
* columns named by its instance. This is the schematic path; the bench finds
* the device by its nets in the netlist and stops when this deck does not
* measure it, as it will once the bias block is drawn and renumbered.
let ibcg_vds = @m.x1.xbias.xmpbcg.msky130_fd_pr__pfet_01v8[vds]
let ibcg_vdsat = @m.x1.xbias.xmpbcg.msky130_fd_pr__pfet_01v8[vdsat]
echo "xmpbcg_vds xmpbcg_vdsat" > lna_ibcg.txt
echo "$&ibcg_vds $&ibcg_vdsat" >> lna_ibcg.txt

* MATCH
* s11.txt: frequency, real and imaginary v(rfin); S11 = 2 v(rfin) - 1.
* 0.5 to 1.5 GHz in 25 MHz steps, for the datasheet; the row reads 1 GHz.
ac lin 41 0.5e9 1.5e9
wrdata s11.txt v(rfin)

* LNA NOISE
* lna_noise.txt: frequency, inoise_spectrum in V/sqrt(Hz), referred to the
* EMF of vsrc. F = (inoise^2 - 4kTRs + 4k290Rs) / (4k290Rs), Rs = 50.
* lna_shares.txt: every device's output noise, for the shares.
noise v(x1.xcore.o1, x1.xcore.o2) vsrc lin 1 1e9 1e9 1
wrdata lna_noise.txt inoise_spectrum
wrdata lna_shares.txt all
.endc
.end
