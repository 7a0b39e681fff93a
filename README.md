# tuprx

tuprx is a 1 GHz receiver front-end hard macro on SKY130 for the OOK wake-up radio of a duty-cycled sensor node. A 50 ohm antenna port feeds a MOSFET-only noise-cancelling balun LNA. Its two output currents are commutated by a double-balanced passive NMOS mixer in current mode into a fully differential transimpedance amplifier, which gives a differential 10 MHz IF. A 5-bit current DAC sets the common-source bias, so that a production trim can restore noise cancelling on every die. A cascode bias mirror fed by a 10 uA reference, with power-down switches, sets every current.

```
            vdd                                        lop lon
             |                                          |   |
 rfin --[Cin]--+-- CG M1 (Vb1) --load M3-- o1 --[Cdc]--+          +-- ifp
               |                                       | mixer    |
               +--[C1]-- CS M2 ------load M4-- o2 --[Cdc]--+ quad +-- TIA (OTA, Rf || Cf, CMFB)
               |           ^ Vb2                           |          +-- ifn
           Rsink           |
                      trim_dac <- trim[4:0]       bias <- iref, en
```

The RF core (LNA, trim DAC and mixer quad) is drawn in Magic from Tcl scripts and simulated as extracted; the TIA's OTA and the bias block are transistors at schematic level with estimated wire loads. Every bench first builds the receiver model from block runs at three trim codes, lets the production trim procedure pick a code from the model's tester readings, and then measures at that code.

![rf_core layout](doc/rf_core_layout.png)

## Results

Every figure is from the whole CI run (`bash .ci/run`, which runs `signoff run` on `signoff/rf_core.toml` and `signoff/tuprx.toml`) on the sources of this version: the extracted core with the OTA and bias from their schematics, at the code that the trim picks at each corner. Each row is shown at its worst corner of tt, ss_cold, ss_hot, ff_cold and ff_hot, or its worst sample of the 10-sample mismatch run at tt. signoff's table marks these rows "on the schematic", since the OTA and bias are not drawn.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Whole receiver, conversion gain at tt | at least 25 dB | 35.39 dB | tt | met |
| Conversion gain at 10 MHz IF | at least 25 dB | 33.72 dB | ss_hot | met |
| S11 at 1 GHz | at most -9 dB | -9.36 dB | ff_cold | met |
| LNA noise figure at 1 GHz | at most 5.5 dB | 5.12 dB | ff_hot | met |
| NF at the trimmed code over the best of 32 codes | at most 0.3 dB | 0.054 dB | ss_hot | met |
| The same, mismatch run | at most 0.3 dB | 0.011 dB | tt sample 6 | met |
| Wake-up | at most 400 ns | 265 ns | ss_cold | met |
| Supply current, en low | at most 2 uA | 1.35 uA | ss_hot | met |
| Power at 1.8 V, 27 C, tt | at most 19 mW | 17.58 mW | tt | met |
| TIA differential phase margin | at least 60 deg | 69.9 deg | ff_hot | met |
| TIA common-mode phase margin | at least 50 deg | 66.6 deg | ff_cold | met |
| Model against transistors on conversion gain | at most 1 dB | 0.71 dB | ff_cold | met |
| CS replica loop, least distance from -1 (project) | at least 0.6 | 0.91 | ff_cold | met |
| Best code by .noise inside 1..30, corners (project) | 1 to 30 | 31 | ss_hot | missed, pending |
| The same, mismatch run (project) | 1 to 30 | 23 | tt sample 3 | met |
| Receiver DSB NF, estimate from .noise (stretch) | at most 8 dB | 5.35 dB | ff_hot | met, leaves out the OTA's IF noise |
| IIP3 from the model (stretch) | at least -8 dBm | | | not built |
| rf_core: DRC, LVS, S11 of the core alone | 0 errors, match, at most -9 dB | 0, match, -11.95 dB | ss_hot | met |

Trimmed code: 15 at tt, 4 at ss_cold, 18 at ss_hot, 3 at ff_cold, 16 at ff_hot, and 13 to 16 over the mismatch run (every bench of a corner picks the same code). The drawn core is 409.5 by 198 um, 0.081 mm2. Typical figures at tt: conversion gain 35.4 dB (model 35.5 dB), LNA NF 4.23 dB, S11 -10.4 dB, power 17.6 mW, wake-up 176 ns, LO fundamental on the IF 7.9 mV, second LO harmonic at the antenna port -45.1 dBm, TIA input impedance 141 ohm at 10 MHz. Shares of the LNA's output noise at tt: M2 30%, loads 16%, sink 6%, M1 2%, the rest but the source 7%.

The planted faults are caught: the OTA's Miller capacitors at a tenth (TIA phase margin), and in `signoff/rf_core.toml` a mixer switch pair with its LO phases swapped in the schematic and a crossed strip pattern in the mixer's layout script (both by LVS).

The same benches at five corner crossings beyond the signed-off corners are recorded in `doc/crossings.md`. Every row holds there, but the LNA NF at the fast, hot, low-supply crossing is 5.49 dB on the extracted core, 0.007 dB under its limit: the thinnest margin in the design.

## Running it

On a fresh machine with the tools below on PATH and the kit under `PDK_ROOT`:

| What | Command |
|---|---|
| Main job: the receiver bench at the typical corner, printing its figures | `make receiver` |
| Tests: the whole CI (netlists, layout, unit tests, both sign-off runs, the pending list) | `bash .ci/run` |

`make netlists` writes the leaf netlists to `build/netlist/` from the xschem schematics. `make layout` draws the core into `build/layout/` from the scripts in `layout/` and plots it to `doc/rf_core_layout.png`. `signoff sim signoff/tuprx.toml BENCH --corner CORNER` runs one bench at one corner.

## Tools

- `signoff`, the project's sign-off tool. It runs the benches at every corner and in the mismatch run, holds each figure to its limit and plants the faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice, xschem, Magic, netgen, KLayout and the sky130A kit under `PDK_ROOT`.
- Python 3 with NumPy and pytest, which `.ci/run` installs into `build/venv`.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| lna | `xschem/lna.sch`, `layout/lna.tcl` | CG M1 with its res_high_po sink and Vb1 replica, CS M2 with its replica and R1, PMOS triode loads M3 and M4 (common-centroid), Cin and C1, power-down clamps |
| trim_dac | `xschem/trim_dac.sch`, `layout/trim_dac.tcl` | 5-bit binary-weighted unit array in one common-centroid array with a dummy ring, base current, bit switches, into the CS replica |
| mixer | `xschem/mixer.sch`, `layout/mixer.tcl` | four nfet_01v8 switches in a common-centroid quad, Cdc of 5 pF a side, power-down clamps |
| ota | `xschem/ota.sch` | fully differential two-stage Miller OTA, PMOS input pair over degenerated self-biased loads, CMFB, power-down switches |
| bias | `xschem/bias.sch` | cascode mirror from iref, VCM, iref series switch, power-down switches, enable buffer |
| tia | `spice/tia.spice` | ota with Rf and Cf on each side, input-level resistors and a capacitor across the inputs |
| rf_core | `spice/rf_core.spice`, `layout/rf_core.tcl` | lna, trim_dac and mixer, drawn |
| tuprx | `spice/tuprx.spice` | rf_core, tia, bias and the estimated wire loads outside the core |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rfin | input | antenna port, 50 ohm, AC-coupled on chip |
| lop, lon | input | 990 MHz LO, complementary and non-overlapping, 0 to vdd, driven through 50 ohm |
| ifp, ifn | output | differential IF at about 0.45 V common mode, for 1 pF a side and 20 kohm across the pair |
| en | input | high to receive, low for power-down |
| trim0 to trim4 | input | common-source bias code, static CMOS levels |
| iref | input | 10 uA reference current sourced into the pin from vdd |

## Benches

Each bench is a command (`python3 -m tuprx.bench BENCH`) that runs at every corner and sample: the model's block runs (`benches/model.sp`), the production trim on the model's readings, then its own decks at the picked code. The block runs place the macro's blocks in the macro's order, so a mismatch sample is the same die in every run; the bench checks this on one device's threshold shift (`die_delvto_uv`) and stops if the runs differ.

| Bench | Deck | What it runs | Figures |
|---|---|---|---|
| receiver | `benches/receiver.sp` | 1.0 us transient of the whole macro, en rising at 50 ns, a -50 dBm tone at 1 GHz | `pd_current_ua`, `wakeup_ns`, `gain_db`, `power_mw`, `model_gain_db`, `model_error_db`, `lo_ripple_mv`, `lo2_at_rfin_dbm` |
| lna | `benches/lna.sp`, `benches/replica_loop.sp` | .noise and S11 at 1 GHz, LO held; the CS replica loop opened at M6's gate in the LNA's schematic | `nf_db`, `s11_db`, `rx_dsb_nf_db` (an estimate), `model_nf_db`, the noise shares `share_*_pct`, `replica_modulus_margin`, `m3_sat_margin`, `m4_sat_margin` |
| trim | `benches/trim.sp` | .noise at 1 GHz at all 32 codes | `code` (picked), `codes_visited`, `best_code`, `nf_best_db`, `nf_loss_db`, `model_nf_error_db`, NF at codes 0 and 31 |
| tia_loop | `benches/tia_loop.sp` | differential and common-mode loop gain of the TIA by double injection, and its input impedance, LO held | `pm_deg`, `cm_pm_deg`, `zin_10mhz_ohm` |
| rf_core_s11 | `benches/rf_core_s11.sp` | S11 of the extracted core alone, with bench bias sources | `s11_db` |

The measurement code is in `tuprx/measure.py` and `tuprx/post.py`.

## Model and trim

`tuprx/model.py` gives the conversion gain and the IF output noise against trim code. From `.noise` and `.ac` at codes 4, 16 and 28 with the LO held, it takes the LNA's output noise and the source's share of it, the short-circuit transadmittance and the output impedance at the odd LO harmonics, and from the TIA alone its input impedance, transimpedance and output noise. The LNA's signal and noise are quadratic in the CS current, the mixer converts with 2/pi into the TIA's input impedance against the LNA's as the TIA sees it, and the IF noise adds the LNA's input noise in both sidebands to the TIA's own. Against transistor `.noise` at all 32 codes its LNA NF is within 0.02 dB at every corner and mismatch sample.

`tuprx/trim.py` is the production procedure. It reads the tester's gain and IF output noise density for each code it asks for (or a tester log, `python3 -m tuprx.trim LOG`), refers the noise to the antenna port, finds the lowest receiver NF by a Fibonacci search and then picks the lowest code within 0.3 dB of it by bisection, in at most ten codes. The OTA's noise at the IF still favours the top codes, so the tolerance trades 0.3 dB of receiver NF for 2.4 mW at tt; the LNA NF at the picked code is within 0.06 dB of its best at every corner. It refuses a missing, repeated, non-finite or garbled reading, and a curve that does not fall then rise, and picks nothing.

## Departures from the plan

- The TIA inputs sit near 0.33 V, not 0.45 V. A res_high_po from each input to ground gives the OTA's PMOS tail enough headroom at ss_cold, while the IF outputs stay at vcm.
- A 530 ohm resistor in series with each Cf keeps the OTA's output noise off the LNA outputs at 1 GHz.
- The CG stage runs at 1.74 mA over a 330 ohm sink, and the DAC's diode is 6 units, so every code carries 1.5 times the plan's CS current; the trim picks a CS current near 5 mA at tt. The ratio of 20 to M2 and the range of 0.5 to 1.5 of nominal are kept.
- M2 is 600 um: with the drawn core's capacitance, 700 um loses S11 at ff_cold. M3 is drawn as 8 fingers of 3 um, to share M4's finger width in the common-centroid array.
- The loads M3 and M4 carry their whole DC current, with no bleed sources.
- The OTA puts 0.84 mA into its input pair and 0.44 mA a side into its output stage: through the running mixer the TIA sees about 142 ohm, a noise gain of 35, and the first cut's OTA set the receiver's noise (failure note on the TIA's output noise).
- The ibcg output of the bias block is a single PMOS, since the Vb1 replica's gate sits within 0.15 V of vdd at ss. It is still short of saturation there (failure note "bias: ibcg output out of headroom at ss_cold"), which leaves the NF minimum past code 31 at ss_hot.

## Open items

`signoff/pending` lists every row not met, with its figure and reason, and every part not built yet. `.ci/run` prints it after the sign-off run. The macro holds no logic, so the specification's logic bench, reset test, layout flow and logic fault do not apply to it. Design failures met on the way are noted in `doc/failures/`, attempts at rows still missed in `doc/attempts/`, and the plan's review in `doc/design_review.rst`.
