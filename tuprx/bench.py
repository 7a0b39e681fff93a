import math
import os
import re
import subprocess
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model, post, trim
from .wrdata import DataError, column, read_table

ROOT = Path(__file__).resolve().parents[1]

# signoff's own start-up lines; the kit's models need hsa.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# A missing vector is only a warning to ngspice, and a failed control line
# leaves the run's exit status at 0.
FAILURE = re.compile(r"^\s*(Error|error:|Fatal)|Warning from checkvalid|no such vector|not available")


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise DataError(f"SIGNOFF_{name} is not set")
    return value


# DECKS
def compose(deck, folder, params=None):
    """Write deck as a run in folder: the corner's header and the cells after its title line.

    The spice levels of the deck's own includes stay, but for a cell that the
    netlist already holds. params sets the deck's own .param lines by name;
    one that the deck does not hold is an error."""
    params = dict(params or {})
    unset = set(params)
    netlist = Path(environment("NETLIST"))
    held = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I))
    title, *body = (ROOT / "benches" / deck).read_text().splitlines()
    lines = [title, f".include {environment('HEADER')}", f".include {netlist}"]
    for line in body:
        include = re.match(r"\.include\s+\$ROOT/(\S+)", line)
        if include:
            path = ROOT / include.group(1)
            cells = set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))
            if cells and cells <= held:
                continue
            line = f".include {path}"
        else:
            given = re.match(r"\.param\s+(\w+)\s*=", line)
            if given and given.group(1) in params:
                line = f".param {given.group(1)}={params[given.group(1)]:.6g}"
                unset.discard(given.group(1))
        lines.append(line.replace("$ROOT", str(ROOT)))
    if unset:
        raise DataError(f"{deck} has no .param {', '.join(sorted(unset))}")
    path = Path(folder) / deck
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(deck, folder, params=None):
    """Run one deck with ngspice; any error in the run is a failed simulation."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = compose(deck, folder, params)
    log = folder / (path.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or errors:
        raise DataError(f"{path.name} failed (exit {result.returncode}): {'; '.join(errors[:3]) or 'see ' + log.name}")
    return log


def same_die(folder):
    """delvto of one bias device in every run of this sample: the model's, the bench's, and any other."""
    folder = Path(folder)
    names = {"model_die.txt", "bench_die.txt"} | {path.name for path in folder.glob("*_die.txt")}
    values = {}
    for name in sorted(names):
        path = folder / name
        try:
            label, value = path.read_text().split()
            values[name] = float(value)
        except (OSError, ValueError) as error:
            raise DataError(f"{path}: no die_delvto line") from error
    if len(set(values.values())) != 1:
        raise DataError(f"the runs ran on different dies: delvto {values}")
    return values["bench_die.txt"]


def check_load_copies():
    """The lna bench's copies of M3 and M4 must have the schematic's sizes."""
    def sizes(text, names):
        found = {}
        for name in names:
            line = re.search(rf"^{name}\s.*$", text, re.M | re.I)
            if not line:
                raise DataError(f"no {name} to compare")
            found[name] = tuple(re.search(rf"\b{key}=([0-9.]+)", line.group(0), re.I).group(1) for key in ("L", "W", "nf"))
        return found
    schematic = sizes((ROOT / "build" / "netlist" / "lna.spice").read_text(), ["XM3", "XM4"])
    copies = sizes((ROOT / "benches" / "lna.sp").read_text(), ["xsat3", "xsat4"])
    for device, copy in (("XM3", "xsat3"), ("XM4", "xsat4")):
        if tuple(map(float, schematic[device])) != tuple(map(float, copies[copy])):
            raise DataError(f"{copy} in the lna bench is L, W, nf = {copies[copy]}, {device} is {schematic[device]}")


# TESTER NOISE
# The model's readings carry no noise, and a tester's do. Each reading's NF
# gets a Gaussian offset of the tester's repeatability, drawn once for all 32
# codes from the corner and the sample's seed, so that every bench of one
# corner and sample reads the same die the same way and picks the same code.
def tester_draw(corner, sample):
    """Seed of this corner and sample's draw, and its NF offset in dB at each code."""
    seed = zlib.crc32(f"{corner} {sample}".encode())
    offsets = np.random.default_rng(seed).normal(0.0, trim.REPEATABILITY_DB, trim.CODES)
    return seed, [float(offset) for offset in offsets]


def noisy(tester, offsets):
    """Tester readings with each code's NF offset on its noise density."""
    def reading(code):
        gain_db, noise_nv = tester(code)
        return gain_db, noise_nv * 10 ** (offsets[code] / 20)
    return reading


@dataclass
class Draw:
    corner: str
    sample: str
    seed: int
    offsets: list


# TRIM AT THIS CORNER
def trimmed(folder):
    """Model from the block runs, then the production procedure on its tester readings with the tester's noise."""
    simulate("model.sp", folder)
    receiver = model.from_runs(folder, float(environment("TEMP")))
    corner = environment("CORNER")
    # A corner run without mismatch may carry no seed; it is sample 0.
    sample = os.environ.get("SIGNOFF_SEED") or "0"
    seed, offsets = tester_draw(corner, sample)
    result = trim.pick(noisy(receiver.tester, offsets))
    return receiver, result, Draw(corner, sample, seed, offsets)


# TWO-TONE LEVELS
# The front end at -30 dBm a tone, 20 mV EMF; the TIA at the IF current that
# the front end gives at -40 dBm a tone (6.3 mV EMF, half of it at a matched
# port), the level of the receiver's two-tone test.
FRONT_EMF = 20e-3
TEST_EMF = 6.325e-3


def trim_code(receiver, code):
    return {"trim_code": code}


def front_end(receiver, code):
    return {"trim_code": code, "front_emf": FRONT_EMF}


def tia_two_tone(receiver, code):
    tone = 2 / math.pi * abs(receiver.transadmittance(code)) * TEST_EMF / 2
    return {"trim_code": code, "tia_tone": tone, "tia_source": receiver.source_resistance(code)}


def trim_figures(folder, receiver, code, parameters):
    """The trim bench's figures, and the rule read without tester noise.

    The receiver NF that the rule reads, from the model's noiseless readings,
    at the picked code over its lowest; the code that those readings would
    pick, and its LNA NF over the best of all 32 codes. trim_curves.txt holds
    the noiseless readings and the LNA NF by .noise at every code."""
    figures = post.trim(folder, receiver, code, parameters)
    readings = [receiver.tester(each) for each in range(trim.CODES)]
    receiver_nf = [trim.noise_figure_db(*reading) for reading in readings]
    noiseless = trim.pick(receiver.tester).code
    path = os.path.join(folder, "trim_noise.txt")
    table = read_table(path)
    temp = float(environment("TEMP"))
    lna_nf = {int(round(each)): measure.noise_figure_db(inoise, post.SOURCE_OHMS, temp)
              for each, inoise in zip(column(table, "code", path), column(table, "inoise", path))}
    rows = [f"{each} {gain_db:.6f} {noise_nv:.6f} {lna_nf[each]:.6f}" for each, (gain_db, noise_nv) in enumerate(readings)]
    (Path(folder) / "trim_curves.txt").write_text("code gain_db noise_nv lna_nf_db\n" + "\n".join(rows) + "\n")
    figures.update({
        "rx_nf_over_lowest_db": receiver_nf[code] - min(receiver_nf),
        "code_noiseless": noiseless,
        "nf_loss_noiseless_db": lna_nf[noiseless] - figures["nf_best_db"],
    })
    return figures


# Decks that each bench runs at the picked code, with their parameters, and
# its figures.
BENCHES = {
    "receiver": ([("receiver.sp", trim_code), ("model_front.sp", front_end), ("model_tia_two_tone.sp", tia_two_tone)],
                 post.receiver),
    "lna": ([("lna.sp", trim_code), ("replica_loop.sp", trim_code)], post.lna),
    "trim": ([("trim.sp", trim_code)], trim_figures),
    "tia_loop": ([("tia_loop.sp", trim_code)], post.tia_loop),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tuprx.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[1]
    folder = environment("DIR")
    try:
        if name == "lna":
            check_load_copies()
        receiver, result, draw = trimmed(folder)
        decks, figures_of = BENCHES[name]
        parameters = {}
        for deck, given in decks:
            parameters[deck] = given(receiver, result.code)
            simulate(deck, folder, parameters[deck])
        figures = {"code": result.code, "codes_visited": len(result.visited)}
        figures.update(figures_of(folder, receiver, result.code, parameters))
        figures["die_delvto_uv"] = same_die(folder) * 1e6
    except DataError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"tester draw: SIGNOFF_CORNER {draw.corner}, SIGNOFF_SEED {os.environ.get('SIGNOFF_SEED') or 'unset'}, "
          f"draw seed {draw.seed} (sample {draw.sample}), "
          f"{trim.REPEATABILITY_DB} dB one sigma on each reading's NF")
    print(f"visited: {','.join(str(code) for code in result.visited)}")
    print("read NF, dB: " + ", ".join(f"{code}: {trim.noise_figure_db(*result.measurements[code]):.4f}" for code in result.visited))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
