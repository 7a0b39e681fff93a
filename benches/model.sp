tuprx model block runs
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/tuprx.spice
.include $ROOT/benches/fixture.spice

.param trim_code=16

.include $ROOT/benches/opened.spice

* ANTENNA
vsrc source 0 dc 0 ac 1
rsource source rfin 50

* LO HELD, lop high
vlop lop_source 0 {vdd}
vlon lon_source 0 0
rlop lop_source lop 50
rlon lon_source lon 50

* TIA DRIVE AND SOURCE LOAD
* A differential current into the TIA, and a noiseless resistor for the
* LNA's impedance as the TIA sees it through the mixer; both off until the
* TIA runs.
iinj_p 0 tia_p dc 0 ac 0
iinj_n tia_n 0 dc 0 ac 0
rsource_tia tia_p tia_n 1e12 noisy=0

.control
option noacct
set wr_singlescale
set wr_vecnames
set numdgt=10
op
let supply = v(vdd)
set supply = "$&supply"
echo "die_delvto $&@m.xbias.xmref.msky130_fd_pr__nfet_01v8[delvto]" > model_die.txt

* LNA AT THREE CODES
* model_lna.txt, a line a code: supply current; at 1 GHz the output noise at
* v(o1, o2) and the source's share of it, in V^2/Hz. model_y21_CODE.txt: the
* short-circuit transadmittance (i_p - i_n) / 2 over v(rfin) from 980 to
* 1090 MHz, the tones of IFs up to 100 MHz. model_zs_CODE.txt: the output
* impedance through the switches at the first, third and fifth LO harmonic.
echo "code supply noise source" > model_lna.txt
foreach code 4 16 28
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
  op
  let current = -i(vsupply)
  set current = "$&current"
  noise v(xcore.o1, xcore.o2) vsrc lin 1 1e9 1e9 1
  let noise = onoise_spectrum^2
  let source = onoise_rsource^2
  set noise = "$&noise"
  set source = "$&source"
  alter cshort_p = 1
  alter cshort_n = 1
  ac lin 23 980e6 1090e6
  let y21 = (i(vlink_p) - i(vlink_n)) / 2 / v(rfin)
  wrdata model_y21_{$code}.txt y21
  alter vsrc ac = 0
  alter @vlink_p[acmag] = 0.5
  alter @vlink_n[acmag] = 0.5
  alter @vlink_n[acphase] = 180
  ac lin 3 990e6 4950e6
  let zs = -1 / ((i(vlink_p) - i(vlink_n)) / 2)
  wrdata model_zs_{$code}.txt zs
  echo "$code $current $noise $source" >> model_lna.txt
  if $code = 16
    let load = 8 / pi^2 * (mag(zs[0]) + mag(zs[1]) / 9 + mag(zs[2]) / 25)
    set load = "$&load"
  end
  alter vsrc ac = 1
  alter @vlink_p[acmag] = 0
  alter @vlink_n[acmag] = 0
  alter @vlink_n[acphase] = 0
  alter cshort_p = 1e-21
  alter cshort_n = 1e-21
  destroy all
end

* TIA
* Both switches off, so the TIA stands alone. model_tia.txt: its differential
* input impedance and transimpedance against frequency, per unit of current
* into tia_p and out of tia_n. model_tia_noise.txt: its output noise at the
* IF in V/sqrt(Hz), loaded by a noiseless resistor of the LNA's impedance as
* it sees it through the mixer (the model's Zs', at code 16).
alter vlop dc = 0
alter iinj_p ac = 1
alter iinj_n ac = 1
ac dec 20 0.5e6 200e6
let zin = v(tia_p) - v(tia_n)
let zt = v(ifp) - v(ifn)
wrdata model_tia.txt zin zt
alter rsource_tia = $load
noise v(ifp, ifn) iinj_p lin 1 10e6 10e6
echo "frequency noise" > model_tia_noise.txt
echo "10e6 $&onoise_spectrum" >> model_tia_noise.txt
.endc
.end
