import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import model, post, trim
from .wrdata import DataError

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


# TRIM AT THIS CORNER
def trimmed(folder):
    """Model from the block runs, then the production procedure on its tester readings."""
    simulate("model.sp", folder)
    receiver = model.from_runs(folder, float(environment("TEMP")))
    result = trim.pick(receiver.tester)
    return receiver, result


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


# Decks that each bench runs at the picked code, with their parameters, and
# its figures.
BENCHES = {
    "receiver": ([("receiver.sp", trim_code), ("model_front.sp", front_end), ("model_tia_two_tone.sp", tia_two_tone)],
                 post.receiver),
    "lna": ([("lna.sp", trim_code), ("replica_loop.sp", trim_code)], post.lna),
    "trim": ([("trim.sp", trim_code)], post.trim),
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
        receiver, result = trimmed(folder)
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
    print(f"visited: {','.join(str(code) for code in result.visited)}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
