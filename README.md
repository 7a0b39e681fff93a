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

This is a first cut: every block is transistors at schematic level, with estimated wire loads. Nothing is drawn yet.

## Results

Every figure is from the schematic with estimated wire loads, at trim code 16, taken from the whole sign-off run (`signoff run signoff/tuprx.toml`, as `bash .ci/run` calls it) on the sources of this version. Each row is shown at its worst corner of tt, ss_cold, ss_hot, ff_cold and ff_hot, or its worst sample of the 10-sample mismatch run at tt.

| Row | Limit | Worst figure (schematic) | Where | Status |
|---|---|---|---|---|
| Whole receiver, conversion gain at tt | at least 25 dB | 35.01 dB | tt | met |
| Conversion gain at 10 MHz IF | at least 25 dB | 32.99 dB | ff_hot | met |
| S11 at 1 GHz | at most -9 dB | -9.364 dB | ff_cold | met |
| LNA noise figure at 1 GHz | at most 5.5 dB | 5.31 dB | ff_hot | met |
| Wake-up | at most 400 ns | 204 ns | ss_cold | met |
| Supply current, en low | at most 2 uA | 1.254 uA | ss_hot | met |
| Power at 1.8 V, 27 C, tt | at most 19 mW | 17.94 mW | tt | met |
| TIA differential phase margin | at least 60 deg | 68.35 deg | ff_hot | met |
| TIA common-mode phase margin | at least 50 deg | 89.16 deg | ff_cold | met |
| Receiver DSB NF, estimate from .noise (stretch) | at most 8 dB | 5.762 dB | ff_hot | met |
| Best trim code by .noise, corners | 1 to 30 | 27 | ff_hot | met |
| Best trim code by .noise, mismatch run | 1 to 30 | 29 | tt sample 8 | met |

| Row | Limit | Status |
|---|---|---|
| Noise figure at the trimmed code within 0.3 dB of the best, corners and mismatch run | at most 0.3 dB | not built: needs the trim procedure and the model |
| Model against transistors on conversion gain | at most 1 dB | not built: needs the model |
| IIP3 from the model (stretch) | at least -8 dBm | not built: needs the model |

Typical figures from the same run: conversion gain 35.0 dB, LNA NF 4.57 dB, S11 -10.9 dB, wake-up 126 ns, power-down current 0.93 uA, power 17.9 mW. The planted fault (one mixer switch pair with its LO phases swapped) is caught by the receive_tt row.

The same benches at five corner crossings beyond the signed-off corners are recorded in `doc/crossings.md`.

## Running it

On a fresh machine with the tools below on PATH and the kit under `PDK_ROOT`:

| What | Command |
|---|---|
| Main job: the receiver bench at the typical corner, printing its figures | `make receiver` |
| Tests: the whole CI (netlists, unit tests, the full sign-off run, the pending list) | `bash .ci/run` |

`make netlists` writes the leaf netlists to `build/netlist/` from the xschem schematics. `signoff sim signoff/tuprx.toml BENCH --corner CORNER` runs one bench at one corner.

## Tools

- `signoff`, the project's sign-off tool. It runs the benches at every corner and in the mismatch run, holds each figure to its limit and plants the faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice, xschem and the sky130A kit under `PDK_ROOT`.
- Python 3 with NumPy and pytest, which `.ci/run` installs into `build/venv`.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| lna | `xschem/lna.sch` | CG M1 with its res_high_po sink and Vb1 replica, CS M2 with its replica and R1, PMOS triode loads M3 and M4, Cin and C1, power-down clamps |
| trim_dac | `xschem/trim_dac.sch` | 5-bit binary-weighted unit array, base current, bit switches, into the CS replica |
| mixer | `xschem/mixer.sch` | four nfet_01v8 switches, Cdc of 5 pF a side, power-down clamps |
| ota | `xschem/ota.sch` | fully differential two-stage Miller OTA, PMOS input pair, CMFB, power-down switches |
| bias | `xschem/bias.sch` | cascode mirror from iref, VCM, iref series switch, power-down switches, enable buffer |
| tia | `spice/tia.spice` | ota with Rf and Cf on each side, input-level resistors and a capacitor across the inputs |
| rf_core | `spice/rf_core.spice` | lna, trim_dac and mixer |
| tuprx | `spice/tuprx.spice` | rf_core, tia, bias and the estimated wire loads |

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

| Bench | Deck | What it runs | Figures |
|---|---|---|---|
| receiver | `benches/receiver.sp` | 1.0 us transient of the whole macro, en rising at 50 ns, a -50 dBm tone at 1 GHz | `pd_current_ua`, `wakeup_ns`, `gain_db`, `power_mw` |
| lna | `benches/lna.sp` | .noise and S11 at 1 GHz, LO held | `nf_db`, `s11_db`, `rx_dsb_nf_db` (an estimate), `m3_sat_margin`, `m4_sat_margin` |
| trim | `benches/trim.sp` | .noise at 1 GHz at all 32 codes | `code` (best by .noise), `nf_best_db`, `nf_code0_db`, `nf_code31_db` |
| tia_loop | `benches/tia_loop.sp` | differential and common-mode loop gain of the TIA by double injection, LO held | `pm_deg`, `cm_pm_deg` |

The decks write their waveforms and spectra to the run folder, and `tuprx/post.py` turns them into figures with the measurement code in `tuprx/measure.py`. Every bench runs at trim code 16, since the trim procedure does not exist yet.

## Departures from the plan

- The TIA inputs sit near 0.33 V, not 0.45 V. A res_high_po from each input to ground gives the OTA's PMOS tail enough headroom at ss_cold, while the IF outputs stay at vcm.
- A 530 ohm resistor in series with each Cf keeps the OTA's output noise off the LNA outputs at 1 GHz.
- The DAC gives about 300 uA at code 16 rather than 150 uA, so the CS stage runs at about 5.1 mA. The ratio of 20 to M2 and the range of 0.5 to 1.5 of nominal are kept.
- The loads M3 and M4 carry their whole DC current, with no bleed sources.
- The ibcg output of the bias block is a single PMOS, since the Vb1 replica's gate sits within 0.1 V of vdd at ss_cold. It is still short of saturation there (failure note "bias: ibcg output out of headroom at ss_cold").

## Open items

`signoff/pending` lists every row not met, with its figure and reason, and every part not built yet. `.ci/run` prints it after the sign-off run. The macro holds no logic, so the specification's logic bench, reset test, layout flow and logic fault do not apply to it. Design failures met on the way are noted in `doc/failures/`, attempts at rows still missed in `doc/attempts/`, and the plan's review in `doc/design_review.rst`.
