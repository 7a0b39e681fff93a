tuprx lna noise against trim code, LO held
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/tuprx.spice
.include $ROOT/benches/fixture.spice

.param trim_code=0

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

.control
option noacct
set numdgt=10

* CODE SWEEP
* trim_noise.txt: a header line "code inoise", then one line a code
* from 0 to 31: the code and the inoise density at 1 GHz in V/sqrt(Hz) at
* v(o1, o2), referred to the EMF of vsrc.
echo "die_delvto $&@m.x1.xbias.xmref.msky130_fd_pr__nfet_01v8[delvto]" > bench_die.txt
op
let supply = v(vdd)
set supply = "$&supply"
echo "code inoise" > trim_noise.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit0 = $supply * (floor($code / 1) - 2 * floor($code / 2))
  let bit1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $supply * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = $supply * (floor($code / 8) - 2 * floor($code / 16))
  let bit4 = $supply * (floor($code / 16) - 2 * floor($code / 32))
  alter vtrim0 dc = bit0
  alter vtrim1 dc = bit1
  alter vtrim2 dc = bit2
  alter vtrim3 dc = bit3
  alter vtrim4 dc = bit4
  noise v(x1.xcore.o1, x1.xcore.o2) vsrc lin 1 1e9 1e9
  let density = inoise_spectrum
  echo "$code $&density" >> trim_noise.txt
  destroy all
end
.endc
.end
