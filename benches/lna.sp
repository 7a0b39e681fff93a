tuprx lna noise and match, LO held
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/tuprx.spice
.include $ROOT/benches/fixture.spice

.param trim_code=16

* SATURATION COPIES SUPPLY
vsaturation vdd_saturation 0 {vdd}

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
* Copies of M3 and M4 with the gate at ground and the drain at ground, so
* Idsat is taken at Vsd = vdd on a supply that is not measured. The control
* block stops if their sizes differ from the devices in the lna.
xsat3 0 0 vdd_saturation vdd_saturation sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=6
+ ad='int((6+1)/2)*24/6*0.29' as='int((6+2)/2)*24/6*0.29' pd='2*int((6+1)/2)*(24/6+0.29)' ps='2*int((6+2)/2)*(24/6+0.29)'
+ nrd='0.29/24' nrs='0.29/24' sa=0 sb=0 sd=0
xsat4 0 0 vdd_saturation vdd_saturation sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=20
+ ad='int((20+1)/2)*60/20*0.29' as='int((20+2)/2)*60/20*0.29' pd='2*int((20+1)/2)*(60/20+0.29)' ps='2*int((20+2)/2)*(60/20+0.29)'
+ nrd='0.29/60' nrs='0.29/60' sa=0 sb=0 sd=0

.control
set wr_singlescale
set wr_vecnames
option noacct

* OPERATING POINT
* Margin is Idsat of the copy over the load's own DC current at this corner.
op
let d3 = abs(@m.x1.xcore.xlna.xm3.msky130_fd_pr__pfet_01v8[w] - @m.xsat3.msky130_fd_pr__pfet_01v8[w])
let d3 = d3 + abs(@m.x1.xcore.xlna.xm3.msky130_fd_pr__pfet_01v8[l] - @m.xsat3.msky130_fd_pr__pfet_01v8[l])
let d3 = d3 + abs(@m.x1.xcore.xlna.xm3.msky130_fd_pr__pfet_01v8[nf] - @m.xsat3.msky130_fd_pr__pfet_01v8[nf])
let d4 = abs(@m.x1.xcore.xlna.xm4.msky130_fd_pr__pfet_01v8[w] - @m.xsat4.msky130_fd_pr__pfet_01v8[w])
let d4 = d4 + abs(@m.x1.xcore.xlna.xm4.msky130_fd_pr__pfet_01v8[l] - @m.xsat4.msky130_fd_pr__pfet_01v8[l])
let d4 = d4 + abs(@m.x1.xcore.xlna.xm4.msky130_fd_pr__pfet_01v8[nf] - @m.xsat4.msky130_fd_pr__pfet_01v8[nf])
if d3 > 1e-9 | d4 > 1e-9
  echo "saturation copies differ from M3 or M4"
  quit 1
end
let m3_margin = @m.xsat3.msky130_fd_pr__pfet_01v8[id] / @m.x1.xcore.xlna.xm3.msky130_fd_pr__pfet_01v8[id]
let m4_margin = @m.xsat4.msky130_fd_pr__pfet_01v8[id] / @m.x1.xcore.xlna.xm4.msky130_fd_pr__pfet_01v8[id]
echo "m3_sat_margin = $&m3_margin"
echo "m4_sat_margin = $&m4_margin"

* MATCH
* s11.txt: frequency, real and imaginary v(rfin); S11 = 2 v(rfin) - 1.
ac lin 1 1e9 1e9
wrdata s11.txt v(rfin)

* LNA NOISE
* lna_noise.txt: frequency, inoise_spectrum in V/sqrt(Hz), referred to the
* EMF of vsrc. F = (inoise^2 - 4kTRs + 4k290Rs) / (4k290Rs), Rs = 50.
noise v(x1.xcore.o1, x1.xcore.o2) vsrc lin 1 1e9 1e9
wrdata lna_noise.txt inoise_spectrum

* RECEIVER NOISE ESTIMATE
* rx_noise.txt: frequency, inoise_spectrum in V/sqrt(Hz) at the TIA inputs
* v(inp, inn), referred to the EMF of vsrc, LO held. The estimate is
* F_dsb = (inoise^2 - 4kTRs + 4k290Rs) / (4k290Rs). Signal and noise both
* come in two sidebands, so the held-LO ratio stands for the DSB one. It
* counts the LNA, the closed switches and the OTA's input noise at 1 GHz,
* and leaves out the OTA's noise at the IF and what LO harmonics fold in.
noise v(x1.inp, x1.inn) vsrc lin 1 1e9 1e9
wrdata rx_noise.txt inoise_spectrum
.endc
.end
