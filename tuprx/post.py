import math
import os
import sys

import numpy as np

from . import measure
from .wrdata import DataError, column, read_table, single

LO_HZ = 990e6
IF_HZ = 10e6
SOURCE_OHMS = 50.0

# RECEIVER TRANSIENT WINDOWS
EDGE_AFTER = 40e-9
IDLE_START, IDLE_STOP = 10e-9, 49e-9
FINAL_START, FINAL_STOP = 0.7e-6, 1.0e-6
LAST_IF_CYCLE = 0.9e-6


def corner(name, convert=float):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise DataError(f"SIGNOFF_{name} is not set")
    return convert(value)


def receiver(folder):
    path = os.path.join(folder, "receiver.txt")
    table = read_table(path)
    time = column(table, "time", path)
    supply = -column(table, "i(vsupply)", path)
    rfin = column(table, "v(rfin)", path)
    ifp, ifn = column(table, "v(ifp)", path), column(table, "v(ifn)", path)
    difference = ifp - ifn
    common_mode = (ifp + ifn) / 2
    vdd = corner("VDD")

    edge = measure.crossing(time, column(table, "v(en)", path), vdd / 2, rising=True, after=EDGE_AFTER)
    period = 1 / LO_HZ
    idle = np.mean(measure.cycle_average(time, supply, period, IDLE_START, IDLE_STOP)[1])
    active = np.mean(measure.cycle_average(time, supply, period, FINAL_START, FINAL_STOP)[1])
    wakeup = measure.wakeup_time(time, supply, common_mode, edge, period, LAST_IF_CYCLE, FINAL_STOP)
    if_amplitude = measure.fit_sine(time, difference, IF_HZ, FINAL_START, FINAL_STOP)
    rf_amplitude = measure.fit_sine(time, rfin, 1e9, FINAL_START, FINAL_STOP)
    return {
        "pd_current_ua": idle * 1e6,
        "wakeup_ns": wakeup * 1e9,
        "gain_db": 20 * math.log10(if_amplitude / rf_amplitude),
        "power_mw": vdd * active * 1e3,
        "if_amplitude_mv": if_amplitude * 1e3,
        "rf_amplitude_mv": rf_amplitude * 1e3,
    }


def lna(folder):
    s11_path = os.path.join(folder, "s11.txt")
    noise_path = os.path.join(folder, "lna_noise.txt")
    receiver_path = os.path.join(folder, "rx_noise.txt")
    port = single(read_table(s11_path), "v(rfin)", s11_path)
    noise = single(read_table(noise_path), "inoise_spectrum", noise_path)
    # Estimate: the held-LO noise at the TIA inputs stands for the double-sideband figure.
    receiver_noise = single(read_table(receiver_path), "inoise_spectrum", receiver_path)
    temp = corner("TEMP")
    return {
        "s11_db": measure.s11_db(port),
        "nf_db": measure.noise_figure_db(noise, SOURCE_OHMS, temp),
        "rx_dsb_nf_db": measure.noise_figure_db(receiver_noise, SOURCE_OHMS, temp),
    }


def trim(folder):
    path = os.path.join(folder, "trim_noise.txt")
    table = read_table(path)
    codes = [int(round(code)) for code in column(table, "code", path)]
    if sorted(codes) != list(range(32)):
        raise DataError(f"{path}: codes are not 0 to 31 once each")
    temp = corner("TEMP")
    nf = [measure.noise_figure_db(value, SOURCE_OHMS, temp) for value in column(table, "inoise", path)]
    code, nf_best = measure.best_code(codes, nf)
    by_code = dict(zip(codes, nf))
    return {"code": code, "nf_best_db": nf_best, "nf_code0_db": by_code[0], "nf_code31_db": by_code[31]}


def tia_loop(folder):
    figures = {}
    for mode, name in (("dm", "pm_deg"), ("cm", "cm_pm_deg")):
        path = os.path.join(folder, f"loop_{mode}.txt")
        table = read_table(path)
        margin, crossover = measure.phase_margin(column(table, "frequency", path), column(table, "loop", path))
        figures[name] = margin
        figures[f"{mode}_crossover_mhz"] = crossover / 1e6
    return figures


BENCHES = {"receiver": receiver, "lna": lna, "trim": trim, "tia_loop": tia_loop}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tuprx.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except DataError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
