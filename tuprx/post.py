import math
import os

import numpy as np

from . import measure
from .model import dsb_noise_figure_db, from_two_tone_runs
from .wrdata import DataError, column, read_table, single, value_at

LO_HZ = 990e6
IF_HZ = 10e6
SOURCE_OHMS = 50.0

# LNA NOISE SHARES
# The LNA's devices found by their nets, so that a drawn core, whose devices
# are renumbered finger by finger, is read like the schematic. The lna bench
# places the macro as x1.
SHARES = {
    "m1": lambda kind, gate, ends, nets: kind == "nfet" and ends == {nets["o1"], nets["s"]},
    "m2": lambda kind, gate, ends, nets: kind == "nfet" and gate == nets["g2"] and ends == {nets["o2"], "vss"},
    "loads": lambda kind, gate, ends, nets: kind == "pfet" and gate == "vss" and ends in ({nets["o1"], "vdd"}, {nets["o2"], "vdd"}),
    "sink": lambda kind, gate, ends, nets: kind == "res" and ends == {"vss", nets["s"]},
}


def subcircuits(text):
    """Instance lines of each subcircuit in a netlist, by its name."""
    cells, body = {}, None
    for line in text.lower().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            body = cells.setdefault(words[1], [])
        elif words[:1] == [".ends"]:
            body = None
        elif body is not None and words and words[0][0] == "x":
            body.append(words)
    return cells


def lna_groups(text):
    """Instance-path prefixes of the LNA's noise groups, in a schematic or a drawn core."""
    cells = subcircuits(text)
    if "lna" in cells:
        body, prefix = cells["lna"], "x1.xcore.xlna."
        nets = {"s": "s", "g2": "g2", "o1": "o1", "o2": "o2"}
    elif "rf_core" in cells:
        body, prefix = cells["rf_core"], "x1.xcore."
        nets = {"s": "xlna_s", "g2": "xlna_g2", "o1": "o1", "o2": "o2"}
    else:
        raise DataError("the netlist holds neither lna nor rf_core")
    groups = {name: [] for name in SHARES}
    for words in body:
        model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        nodes, device = words[1:model], words[model]
        if "res_high_po" in device and len(nodes) == 3:
            kind, gate, ends = "res", None, set(nodes[:2])
        elif ("nfet_01v8" in device or "pfet_01v8" in device) and len(nodes) == 4:
            kind, gate, ends = device[14:18], nodes[1], {nodes[0], nodes[2]}
        else:
            continue
        for name, test in SHARES.items():
            if test(kind, gate, ends, nets):
                groups[name].append(f"{prefix}{words[0]}.")
    return groups

# IBCG OUTPUT
# The bias block's ibcg output: a PMOS from vdd to the ibcg pin. Found by its
# nets, so that a drawn bias, whose devices are renumbered, is not read as the
# schematic.
def ibcg_outputs(text):
    """Instance names of the PMOS devices from vdd to ibcg in the bias block."""
    cells = subcircuits(text)
    if "bias" not in cells:
        raise DataError("the netlist holds no bias block")
    found = []
    for words in cells["bias"]:
        model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model != 5 or "pfet_01v8" not in words[model]:
            continue
        if {words[1], words[3]} == {"ibcg", "vdd"}:
            found.append(words[0])
    if not found:
        raise DataError("no PMOS from vdd to ibcg in the bias block")
    return found


def ibcg_margin_mv(table, devices, path=""):
    """Least |Vds| - |Vdsat| over the ibcg output's devices, mV."""
    margins = []
    for device in devices:
        for key in ("vds", "vdsat"):
            if f"{device}_{key}" not in table:
                raise DataError(f"{path}: the ibcg output is {', '.join(devices)} in the netlist, "
                                f"but the deck measured {', '.join(table)}")
        vds = single(table, f"{device}_vds", path)
        vdsat = single(table, f"{device}_vdsat", path)
        margins.append(abs(vds) - abs(vdsat))
    return 1e3 * min(margins)

# RECEIVER TRANSIENT WINDOWS
EDGE_AFTER = 40e-9
IDLE_START, IDLE_STOP = 10e-9, 49e-9
FINAL_START, FINAL_STOP = 0.7e-6, 1.0e-6
LAST_IF_CYCLE = 0.9e-6
# en then falls at 1.0 us for 100 ns and rises again. The second wake-up's
# final values come from the last IF cycle of the run, as the first's do.
SECOND_LAST_IF_CYCLE, SECOND_STOP = 1.95e-6, 2.05e-6


def corner(name, convert=float):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise DataError(f"SIGNOFF_{name} is not set")
    return convert(value)


def enable_edges(time, enable, vdd):
    """en's first rising edge, its fall and its second rising edge, at vdd/2."""
    edge = measure.crossing(time, enable, vdd / 2, rising=True, after=EDGE_AFTER)
    fall = measure.crossing(time, enable, vdd / 2, rising=False, after=edge)
    second_edge = measure.crossing(time, enable, vdd / 2, rising=True, after=fall)
    return edge, fall, second_edge


def port_dbm(amplitude):
    """Power of a sine of this amplitude at the 50 ohm antenna port, in dBm."""
    return 10 * math.log10(amplitude**2 / (2 * SOURCE_OHMS) / 1e-3)


# Model gain printed at these IFs, MHz.
ROLL_OFF_MHZ = (1, 5, 20, 50)


def two_tone_model(folder, parameters):
    """The model's distortion from the two-tone block runs, given the TIA's tone."""
    try:
        tone = parameters["model_tia_two_tone.sp"]["tia_tone"]
    except KeyError as error:
        raise DataError("the TIA's two-tone run has no tone current") from error
    return from_two_tone_runs(folder, tone)


def receiver(folder, model, code, parameters):
    path = os.path.join(folder, "receiver.txt")
    table = read_table(path)
    time = column(table, "time", path)
    supply = -column(table, "i(vsupply)", path)
    rfin = column(table, "v(rfin)", path)
    ifp, ifn = column(table, "v(ifp)", path), column(table, "v(ifn)", path)
    difference = ifp - ifn
    common_mode = (ifp + ifn) / 2
    vdd = corner("VDD")

    edge, fall, second_edge = enable_edges(time, column(table, "v(en)", path), vdd)
    if fall < FINAL_STOP:
        raise DataError(f"en falls at {fall * 1e9:.1f} ns, inside the first reception's final window")
    period = 1 / LO_HZ
    idle = np.mean(measure.cycle_average(time, supply, period, IDLE_START, IDLE_STOP)[1])
    active = np.mean(measure.cycle_average(time, supply, period, FINAL_START, FINAL_STOP)[1])
    wakeup = measure.wakeup_time(time, supply, common_mode, edge, period, LAST_IF_CYCLE, FINAL_STOP)
    second_wakeup = measure.wakeup_time(time, supply, common_mode, second_edge, period, SECOND_LAST_IF_CYCLE, SECOND_STOP)
    if_amplitude = measure.fit_sine(time, difference, IF_HZ, FINAL_START, FINAL_STOP)
    rf_amplitude = measure.fit_sine(time, rfin, 1e9, FINAL_START, FINAL_STOP)
    gain_db = 20 * math.log10(if_amplitude / rf_amplitude)
    model_gain_db = model.gain_db(code)
    # LO PRODUCTS
    # The LO fundamental left on the IF, and the second LO harmonic at the
    # antenna port (the fundamental cancels in the double-balanced quad).
    ripple = measure.fit_sine(time, difference, LO_HZ, FINAL_START, FINAL_STOP)
    leakage = measure.fit_sine(time, rfin, 2 * LO_HZ, FINAL_START, FINAL_STOP)
    # MODEL, IF ROLL-OFF AND DISTORTION
    distortion = two_tone_model(folder, parameters)
    roll_off = {f"model_gain_{mhz}mhz_db": model.gain_db(code, mhz * 1e6) for mhz in ROLL_OFF_MHZ}
    return {
        "pd_current_ua": idle * 1e6,
        "wakeup_ns": wakeup * 1e9,
        "wakeup_short_power_down_ns": second_wakeup * 1e9,
        "short_power_down_ns": (second_edge - fall) * 1e9,
        "gain_db": gain_db,
        "power_mw": vdd * active * 1e3,
        "if_amplitude_mv": if_amplitude * 1e3,
        "rf_amplitude_mv": rf_amplitude * 1e3,
        "model_gain_db": model_gain_db,
        "model_error_db": abs(model_gain_db - gain_db),
        "lo_ripple_mv": ripple * 1e3,
        "lo2_at_rfin_dbm": port_dbm(leakage),
        **roll_off,
        "iip3_dbm": distortion.iip3_dbm(),
        "front_iip3_dbm": distortion.front_iip3_dbm(),
        "tia_iip3_dbm": distortion.tia_iip3_dbm(),
    }


def lna(folder, model, code, parameters):
    s11_path = os.path.join(folder, "s11.txt")
    noise_path = os.path.join(folder, "lna_noise.txt")
    s11 = read_table(s11_path)
    port = value_at(column(s11, "frequency", s11_path), column(s11, "v(rfin)", s11_path), 1e9, s11_path)
    noise = single(read_table(noise_path), "inoise_spectrum", noise_path)
    temp = corner("TEMP")
    nf_db = measure.noise_figure_db(noise, SOURCE_OHMS, temp)
    # Estimate: the LNA's factor from this run, the gain and the TIA's own
    # IF noise from the model's block runs at this corner.
    factor = 10 ** (nf_db / 10)
    receiver_nf_db = dsb_noise_figure_db(factor, model.gain(code), model.tia_noise)
    loop_path = os.path.join(folder, "loop_replica.txt")
    loop = read_table(loop_path)
    replica_loop = column(loop, "loop", loop_path)
    replica_margin = measure.modulus_margin(column(loop, "frequency", loop_path), replica_loop)
    margins_path = os.path.join(folder, "lna_margins.txt")
    margins = read_table(margins_path)
    shares_path = os.path.join(folder, "lna_shares.txt")
    with open(corner("NETLIST", str)) as handle:
        netlist = handle.read()
    groups = lna_groups(netlist)
    ibcg_path = os.path.join(folder, "lna_ibcg.txt")
    ibcg_margin = ibcg_margin_mv(read_table(ibcg_path), ibcg_outputs(netlist), ibcg_path)
    shares = measure.noise_shares(read_table(shares_path), groups)
    return {
        "s11_db": measure.s11_db(port),
        "nf_db": nf_db,
        "rx_dsb_nf_db": receiver_nf_db,
        "model_nf_db": model.lna_nf_db(code),
        "replica_modulus_margin": replica_margin,
        "replica_peak_loop_gain": float(np.max(np.abs(replica_loop))),
        "m3_sat_margin": single(margins, "m3_sat_margin", margins_path),
        "m4_sat_margin": single(margins, "m4_sat_margin", margins_path),
        "ibcg_sat_margin_mv": ibcg_margin,
        **{f"share_{name}_pct": 100 * value for name, value in shares.items()},
    }


def trim(folder, model, code, parameters):
    path = os.path.join(folder, "trim_noise.txt")
    table = read_table(path)
    codes = [int(round(value)) for value in column(table, "code", path)]
    if sorted(codes) != list(range(32)):
        raise DataError(f"{path}: codes are not 0 to 31 once each")
    temp = corner("TEMP")
    nf = [measure.noise_figure_db(value, SOURCE_OHMS, temp) for value in column(table, "inoise", path)]
    by_code = dict(zip(codes, nf))
    best, nf_best = measure.best_code(codes, nf)
    return {
        "best_code": best,
        "nf_best_db": nf_best,
        "nf_loss_db": by_code[code] - nf_best,
        "nf_code0_db": by_code[0],
        "nf_code31_db": by_code[31],
        "model_nf_error_db": max(abs(model.lna_nf_db(each) - by_code[each]) for each in codes),
    }


def tia_loop(folder, model, code, parameters):
    path = os.path.join(folder, "zin.txt")
    # The model's gain at the IF, from this bench's block runs: a TIA slip moves it.
    figures = {"zin_10mhz_ohm": abs(single(read_table(path), "zin", path)), "model_gain_db": model.gain_db(code)}
    for mode, name in (("dm", "pm_deg"), ("cm", "cm_pm_deg")):
        path = os.path.join(folder, f"loop_{mode}.txt")
        table = read_table(path)
        margin, crossover = measure.phase_margin(column(table, "frequency", path), column(table, "loop", path))
        figures[name] = margin
        figures[f"{mode}_crossover_mhz"] = crossover / 1e6
    return figures
