import math
import sys
from dataclasses import dataclass

from .measure import BOLTZMANN, T0
from .wrdata import DataError

CODES = 32
BUDGET = 10
TOLERANCE_DB = 0.3
SOURCE_OHMS = 50.0
HEADER = ["code", "gain_db", "noise_nv"]


class TrimError(DataError):
    pass


@dataclass
class Trim:
    code: int
    nf_db: float
    visited: list
    measurements: dict


# NOISE FIGURE
def noise_figure_db(gain_db, noise_nv):
    """NF from the IF output noise (nV/rtHz) over the conversion gain from the antenna port.

    The port is taken as matched, so the source's own noise there is k T0 Rs."""
    values = []
    for name, value in (("gain", gain_db), ("output noise", noise_nv)):
        try:
            value = float(value)
        except (TypeError, ValueError) as error:
            raise DataError(f"{name} {value!r} is not a number") from error
        if not (math.isfinite(value) and value > 0):
            raise DataError(f"{name} {value} is not a positive number")
        values.append(value)
    gain_db, noise_nv = values
    input_noise = noise_nv * 1e-9 / 10 ** (gain_db / 20)
    factor = input_noise**2 / (BOLTZMANN * T0 * SOURCE_OHMS)
    if factor < 1:
        raise DataError(f"noise factor {factor:.4f} is below 1: less noise than the 50 ohm source")
    return 10 * math.log10(factor)


# SHAPE
def check_shape(nf_by_code):
    """Refuse NF that does not fall strictly to its lowest value, stay there, then rise strictly."""
    codes = sorted(nf_by_code)
    values = [nf_by_code[code] for code in codes]
    lowest = min(values)
    first = values.index(lowest)
    last = len(values) - 1 - values[::-1].index(lowest)
    falls = all(values[k] > values[k + 1] for k in range(first))
    flat = all(value == lowest for value in values[first:last + 1])
    rises = all(values[k] < values[k + 1] for k in range(last, len(values) - 1))
    if not (falls and flat and rises):
        listing = ", ".join(f"{code}: {nf_by_code[code]:.4f}" for code in codes)
        raise TrimError(f"NF does not fall then rise over the codes measured ({listing} dB)")


# SEARCH
# Exact for NF that falls strictly to its lowest value, may stay there over
# several codes, then rises strictly; check_shape refuses measured codes that
# break this. Ties go to the lower code.
# The minimum first, by Fibonacci search. The bracket runs from -2 to 32, and
# -2, -1 and 32 stand for an infinite NF, never measured. It is 34 = F(9)
# wide, so the first two codes at 13 = F(7) in from its ends (11 and 19),
# then one code each, cut it to 21, 13, 8, 5, 3 and 2 wide: seven codes at
# most, and the middle one is the minimum with both neighbours measured.
# Then the tolerance edge on the falling side, by bisection between the
# highest code outside the tolerance and the lowest inside.
# No schedule of ten finds both exactly on every curve: with the edge in 0 to
# 11 and the minimum in 11 to 31, twelve edges need four codes and 21 minima
# seven. So the minimum search stops as soon as one more code would leave too
# few for the edge, and the tolerance is taken from the lowest NF measured.
# The bracket is then at most 5 codes wide, where the NF is flat to well under
# the tolerance.
def pick(measure, tolerance_db=TOLERANCE_DB):
    """Lowest code whose NF lies within tolerance_db of the lowest, by at most BUDGET codes.

    measure(code) returns (gain_db, noise_nv)."""
    try:
        tolerance_db = float(tolerance_db)
    except (TypeError, ValueError) as error:
        raise DataError(f"tolerance {tolerance_db!r} is not a number") from error
    if not (math.isfinite(tolerance_db) and tolerance_db >= 0):
        raise DataError(f"tolerance {tolerance_db} dB is not a non-negative number")
    visited = []
    measurements = {}
    nf_by_code = {}

    def nf(code):
        if not 0 <= code < CODES:
            return math.inf
        if code not in nf_by_code:
            if len(visited) == BUDGET:
                order = ",".join(str(done) for done in visited)
                raise TrimError(f"the search needs more than {BUDGET} codes ({code} after {order})")
            reading = measure(code)
            try:
                gain_db, noise_nv = reading
            except (TypeError, ValueError) as error:
                raise DataError(f"code {code}: {reading!r} is not a gain and a noise") from error
            try:
                nf_by_code[code] = noise_figure_db(gain_db, noise_nv)
            except DataError as error:
                raise DataError(f"code {code}: {error}") from error
            visited.append(code)
            measurements[code] = (gain_db, noise_nv)
            check_shape(nf_by_code)
        return nf_by_code[code]

    # MINIMUM
    low, high = -2, CODES
    best, probe = low + 13, high - 13
    while high - low > 2:
        left, right = sorted((best, probe))
        if best in nf_by_code and probe not in nf_by_code and len(visited) + 1 + edge_cost(nf_by_code, best, tolerance_db) > BUDGET:
            break
        if nf(left) <= nf(right):
            high, best = right, left
        else:
            low, best = left, right
        probe = low + high - best
    limit = nf(best) + tolerance_db

    # TOLERANCE EDGE
    # The lower part of each cut is a power of two: the worst case stays
    # the same and an edge near the minimum costs fewer codes.
    edge, outside = edge_bracket(nf_by_code, best, limit)
    while edge - outside > 1:
        middle = outside + (1 << ((edge - outside - 1).bit_length() - 1))
        if nf(middle) <= limit:
            edge = middle
        else:
            outside = middle
    return Trim(edge, nf_by_code[edge], visited, measurements)


def edge_bracket(nf_by_code, best, limit):
    """Lowest measured code within the limit, at or below best, and the highest measured code under it."""
    edge = min(code for code in nf_by_code if code <= best and nf_by_code[code] <= limit)
    outside = max((code for code in nf_by_code if code < edge), default=-1)
    return edge, outside


def edge_cost(nf_by_code, best, tolerance_db):
    """Codes the edge bisection can still need. A lower NF found later only narrows its bracket."""
    edge, outside = edge_bracket(nf_by_code, best, nf_by_code[best] + tolerance_db)
    return (edge - outside - 1).bit_length()


# TESTER LOG
def read_tester_log(path):
    """Measurements by code from a tester log: a header 'code gain_db noise_nv', one line a code."""
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    if not lines:
        raise DataError(f"{path}: empty, no header '{' '.join(HEADER)}'")
    if lines[0][1] != HEADER:
        raise DataError(f"{path}, line {lines[0][0]}: not the header '{' '.join(HEADER)}'")
    measurements = {}
    for number, fields in lines[1:]:
        where = f"{path}, line {number}"
        if len(fields) != len(HEADER):
            raise DataError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        try:
            code = int(fields[0])
        except ValueError as error:
            raise DataError(f"{where}: code {fields[0]!r} is not an integer") from error
        if not 0 <= code < CODES:
            raise DataError(f"{where}: code {code} is outside 0 to {CODES - 1}")
        if code in measurements:
            raise DataError(f"{where}: code {code} appears twice")
        values = []
        for name, text in zip(HEADER[1:], fields[1:]):
            try:
                value = float(text)
            except ValueError as error:
                raise DataError(f"{where}: {name} {text!r} is not a number") from error
            if not (math.isfinite(value) and value > 0):
                raise DataError(f"{where}: {name} {text} is not a positive number")
            values.append(value)
        measurements[code] = tuple(values)
    return measurements


def from_log(measurements, path):
    def measure(code):
        if code not in measurements:
            raise DataError(f"{path}: no measurement at code {code}")
        return measurements[code]
    return measure


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tuprx.trim LOG", file=sys.stderr)
        return 2
    path = argv[1]
    try:
        result = pick(from_log(read_tester_log(path), path))
    except DataError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"nf_db = {result.nf_db:.6g}")
    print(f"visited = {','.join(str(code) for code in result.visited)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
