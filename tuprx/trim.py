import math
import sys
from dataclasses import dataclass

import numpy as np

from .measure import BOLTZMANN, T0
from .wrdata import DataError

CODES = 32
BUDGET = 10
TOLERANCE_DB = 0.3
SOURCE_OHMS = 50.0
HEADER = ["code", "gain_db", "noise_nv"]

# TESTER REPEATABILITY
# One sigma of the NF that the tester's gain and IF noise density readings
# give at one code, read again on the same die: a production noise-density
# reading repeats to about 0.05 dB of NF at best.
REPEATABILITY_DB = 0.05

# Points of the valley fit's misfit, in units of the repeatability squared,
# for 1 to 10 codes read: readings of a flat curve exceed them once in 10^5
# checks (misfit_points, 10^7 draws from seed 1). Flat is where the fit pools
# most, the least favourable case for a monotone fit, so an honest die
# should pass each check at least as often, and the ten checks of a die
# refuse it at most once in 10^4. Generated: python3 -m tuprx.trim
# --misfit-points.
MISFIT_ODDS = 1e-5
MISFIT_DRAWS = 10**7
MISFIT_POINTS = (0.00, 0.00, 11.87, 14.52, 16.39, 18.51, 20.25, 21.71, 24.27, 25.57)


class TrimError(DataError):
    pass


@dataclass
class Trim:
    code: int
    nf_db: float
    visited: list
    measurements: dict
    fitted: dict
    limit_db: float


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
def rising_fit(values):
    """Least-squares fit that never falls: adjacent violators pooled to their mean."""
    blocks = []
    for value in values:
        blocks.append((value, 1))
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            (high, high_count), (low, low_count) = blocks[-2], blocks[-1]
            count = high_count + low_count
            blocks[-2:] = [((high * high_count + low * low_count) / count, count)]
    return [mean for mean, count in blocks for _ in range(count)]


def valley_fit(values):
    """Least-squares fit that falls then rises, and its sum of squared residuals.

    Readings that already fall then rise are their own fit, with no residual."""
    best = None
    for split in range(len(values) + 1):
        falling = [-value for value in rising_fit([-value for value in values[:split]])]
        fit = falling + rising_fit(values[split:])
        misfit = sum((value - fitted) ** 2 for value, fitted in zip(values, fit))
        if best is None or misfit < best[0]:
            best = (misfit, fit)
    return best[1], best[0]


def strict_shape(nf_by_code):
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
        raise TrimError(f"NF does not fall then rise over the codes measured ({listing(nf_by_code)} dB)")


def listing(nf_by_code):
    return ", ".join(f"{code}: {nf_by_code[code]:.4f}" for code in sorted(nf_by_code))


def check_shape(nf_by_code, repeatability_db=REPEATABILITY_DB):
    """NF of the nearest curve that falls then rises, by code; refuse readings too far from any.

    With no repeatability the readings must fall strictly, then rise strictly."""
    if repeatability_db == 0:
        strict_shape(nf_by_code)
        return dict(nf_by_code)
    codes = sorted(nf_by_code)
    if len(codes) > len(MISFIT_POINTS):
        raise TrimError(f"{len(codes)} codes measured; the shape check holds points for {len(MISFIT_POINTS)}")
    fit, misfit = valley_fit([nf_by_code[code] for code in codes])
    misfit /= repeatability_db**2
    point = MISFIT_POINTS[len(codes) - 1]
    if misfit > point:
        raise TrimError(
            f"NF does not fall then rise within the tester's repeatability of {repeatability_db} dB over the codes "
            f"measured ({listing(nf_by_code)} dB): misfit {misfit:.1f} against {point}")
    return dict(zip(codes, fit))


# MISFIT POINTS
def rising_misfits(rows):
    """Misfit of the least-squares fit that never falls, for each row at once.

    The fit at i is the largest over j <= i of the smallest mean of rows j to k, k >= i."""
    count, length = rows.shape
    sums = np.concatenate([np.zeros((count, 1)), np.cumsum(rows, axis=1)], axis=1)
    misfit = np.zeros(count)
    for i in range(length):
        fit = None
        for j in range(i + 1):
            lowest = None
            for k in range(i, length):
                mean = (sums[:, k + 1] - sums[:, j]) / (k - j + 1)
                lowest = mean if lowest is None else np.minimum(lowest, mean)
            fit = lowest if fit is None else np.maximum(fit, lowest)
        misfit += (rows[:, i] - fit) ** 2
    return misfit


def valley_misfits(rows):
    """Misfit of valley_fit for each row at once."""
    return np.min([rising_misfits(-rows[:, :split]) + rising_misfits(rows[:, split:])
                   for split in range(rows.shape[1] + 1)], axis=0)


def misfit_points(draws=MISFIT_DRAWS, seed=1, odds=MISFIT_ODDS, chunk=10**6):
    """Misfits that readings of a flat curve with unit noise exceed with these odds, for 1 to BUDGET codes."""
    generator = np.random.default_rng(seed)
    points = []
    for count in range(1, BUDGET + 1):
        misfits = np.concatenate([valley_misfits(generator.normal(size=(min(chunk, draws - start), count)))
                                  for start in range(0, draws, chunk)])
        points.append(float(np.quantile(misfits, 1 - odds)))
    return points


# SEARCH
# Every decision is taken on the valley fit of the readings so far, the
# nearest curve that falls then rises; exact readings of such a curve are
# their own fit. Ties go to the lower code.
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
# few for the edge, and the tolerance is taken from the lowest NF of the fit.
# The bracket is then at most 5 codes wide, where the NF is flat to well under
# the tolerance.
# Under reading noise the search can turn the wrong way where two codes
# differ by less than the repeatability; it then settles on a code whose NF
# is within about that of the minimum, and the pick moves by as much.
def pick(measure, tolerance_db=TOLERANCE_DB, repeatability_db=REPEATABILITY_DB):
    """Lowest code whose fitted NF lies within tolerance_db of the lowest, by at most BUDGET codes.

    measure(code) returns (gain_db, noise_nv); repeatability_db is one sigma of the NF read."""
    tolerance_db = non_negative("tolerance", tolerance_db)
    repeatability_db = non_negative("repeatability", repeatability_db)
    visited = []
    measurements = {}
    nf_by_code = {}
    fitted = {}

    def nf(code):
        nonlocal fitted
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
            fitted = check_shape(nf_by_code, repeatability_db)
        return fitted[code]

    # MINIMUM
    low, high = -2, CODES
    best, probe = low + 13, high - 13
    while high - low > 2:
        left, right = sorted((best, probe))
        if best in nf_by_code and probe not in nf_by_code and len(visited) + 1 + edge_cost(fitted, tolerance_db) > BUDGET:
            break
        if nf(left) <= nf(right):
            high, best = right, left
        else:
            low, best = left, right
        probe = low + high - best
    nf(best)

    # TOLERANCE EDGE
    # The lower part of each cut is a power of two: the worst case stays
    # the same and an edge near the minimum costs fewer codes. Each code
    # measured moves the fit, so the bracket is taken again.
    edge, outside = edge_bracket(fitted, tolerance_db)
    while edge - outside > 1:
        nf(outside + (1 << ((edge - outside - 1).bit_length() - 1)))
        edge, outside = edge_bracket(fitted, tolerance_db)
    return Trim(edge, nf_by_code[edge], visited, measurements, fitted, min(fitted.values()) + tolerance_db)


def non_negative(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise DataError(f"{name} {value!r} is not a number") from error
    if not (math.isfinite(value) and value >= 0):
        raise DataError(f"{name} {value} dB is not a non-negative number")
    return value


def edge_bracket(fitted, tolerance_db):
    """Lowest measured code whose fitted NF lies within the tolerance of the lowest, and the highest measured code under it."""
    limit = min(fitted.values()) + tolerance_db
    edge = min(code for code in fitted if fitted[code] <= limit)
    outside = max((code for code in fitted if code < edge), default=-1)
    return edge, outside


def edge_cost(fitted, tolerance_db):
    """Codes the edge bisection can still need. A lower NF found later only narrows its bracket."""
    edge, outside = edge_bracket(fitted, tolerance_db)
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
    if argv[1:] == ["--misfit-points"]:
        points = ", ".join(f"{point:.2f}" for point in misfit_points())
        print(f"MISFIT_POINTS = ({points})")
        return 0
    if len(argv) != 2:
        print("usage: python3 -m tuprx.trim LOG, or python3 -m tuprx.trim --misfit-points", file=sys.stderr)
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
