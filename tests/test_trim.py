import math
from pathlib import Path

import numpy as np
import pytest

from tuprx import trim
from tuprx.wrdata import DataError

CASES = Path(__file__).parent / "cases"
SOURCE = 1.380649e-23 * 290 * 50


def reading(code, nf_db):
    gain_db = 33.0 + 0.1 * code
    return gain_db, math.sqrt(10 ** (nf_db / 10) * SOURCE) * 10 ** (gain_db / 20) / 1e-9


class Station:
    """Measures a curve of NF against code and counts the codes asked for."""

    def __init__(self, curve):
        self.readings = [reading(code, nf_db) for code, nf_db in enumerate(curve)]
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        return self.readings[code]


def full_sweep(log, tolerance_db):
    nf = {code: trim.noise_figure_db(*log[code]) for code in log}
    lowest = min(nf.values())
    return min(code for code in nf if nf[code] <= lowest + tolerance_db)


def pick_log(path, tolerance_db=trim.TOLERANCE_DB):
    return trim.pick(trim.from_log(trim.read_tester_log(path), path), tolerance_db)


def reversed_log(name, folder):
    header, *rows = (CASES / name).read_text().splitlines()
    path = folder / f"reversed_{name}"
    path.write_text("\n".join([header] + rows[::-1]) + "\n")
    return path


# NOISE FIGURE
def test_noise_figure_by_hand():
    # 40 nV / 10^(30/20) = 1.2649 nV; 1.6e-18 over k 290 K 50 ohm = 2.00194e-19 is 7.99224.
    assert trim.noise_figure_db(30.0, 40.0) == pytest.approx(9.02669, abs=1e-4)
    # Twice the source's noise at the port: 3.0103 dB.
    assert trim.noise_figure_db(20.0, 10 * math.sqrt(2 * SOURCE) / 1e-9) == pytest.approx(3.0103, abs=1e-4)


def test_noise_figure_follows_gain_and_noise_the_right_way():
    # 6 dB more gain at the same output noise is 6 dB less NF; twice the noise is 6 dB more.
    assert trim.noise_figure_db(36.0, 40.0) == pytest.approx(9.02669 - 6.0, abs=1e-4)
    assert trim.noise_figure_db(30.0, 80.0) == pytest.approx(9.02669 + 20 * math.log10(2), abs=1e-4)


@pytest.mark.parametrize("gain_db, noise_nv", [
    (float("nan"), 40.0), (30.0, float("inf")), (0.0, 40.0), (-3.0, 40.0), (30.0, 0.0), (30.0, -40.0),
    ("x", 40.0), (30.0, None),
])
def test_noise_figure_refuses_bad_input(gain_db, noise_nv):
    with pytest.raises(DataError):
        trim.noise_figure_db(gain_db, noise_nv)


def test_noise_figure_below_source_fails():
    # 1 nV at 30 dB of gain is far under the 50 ohm source's 0.447 nV at the port.
    with pytest.raises(DataError):
        trim.noise_figure_db(30.0, 1.0)


# PICK FROM TESTER LOGS
@pytest.mark.parametrize("name, tolerance_db, code", [
    ("tester_minimum_middle.txt", 0.1, 15),
    ("tester_minimum_middle.txt", 0.0, 19),
    ("tester_minimum_code0.txt", 0.1, 0),
    ("tester_minimum_code0.txt", 0.0, 0),
    ("tester_minimum_code31.txt", 0.1, 26),
    ("tester_minimum_code31.txt", 0.0, 31),
])
def test_pick_known_code(name, tolerance_db, code):
    path = CASES / name
    result = pick_log(path, tolerance_db)
    assert result.code == code
    assert result.code == full_sweep(trim.read_tester_log(path), tolerance_db)
    assert result.nf_db == pytest.approx(trim.noise_figure_db(*result.measurements[code]))
    assert len(result.visited) <= 10
    assert len(set(result.visited)) == len(result.visited)
    assert set(result.measurements) == set(result.visited)


def test_pick_middle_details():
    result = pick_log(CASES / "tester_minimum_middle.txt", 0.1)
    # NF 4.400 dB at 19; 4.472 at 15 is inside 0.1 dB, 4.513 at 14 is not.
    assert result.nf_db == pytest.approx(4.472, abs=2e-3)
    assert result.visited[:2] == [11, 19]
    assert 14 in result.visited and 15 in result.visited


def test_nf_exactly_at_tolerance_is_within():
    path = CASES / "tester_minimum_middle.txt"
    nf = {code: trim.noise_figure_db(*values) for code, values in trim.read_tester_log(path).items()}
    tolerance_db = nf[14] - nf[19]
    assert nf[19] + tolerance_db == nf[14]
    assert pick_log(path, tolerance_db).code == 14
    assert pick_log(path, tolerance_db - 1e-12).code == 15


def test_pick_default_tolerance():
    # NF 4.400 dB at 19; 4.688 at 11 is inside 0.3 dB, 4.765 at 10 is not.
    assert trim.TOLERANCE_DB == 0.3
    assert pick_log(CASES / "tester_minimum_middle.txt").code == 11


# NEAR TIES
@pytest.mark.parametrize("name, tolerance_db, code", [
    # 4.530 dB at 20 against 4.500 at 21: the lower code wins.
    ("tester_near_tie.txt", 0.1, 20),
    ("tester_near_tie.txt", 0.0, 21),
    # Mirrored: 4.500 at 10 against 4.530 at 11.
    ("tester_near_tie_mirrored.txt", 0.1, 10),
    ("tester_near_tie_mirrored.txt", 0.0, 10),
    # Codes 16 and 17 on identical lines; 4.600 at 15 is outside.
    ("tester_equal.txt", 0.1, 16),
    ("tester_equal.txt", 0.0, 16),
    # Mirrored: 14 and 15 identical; 4.470 at 13 and 4.530 at 11 are inside 0.1 dB, 4.605 at 10 is not.
    ("tester_equal_mirrored.txt", 0.1, 11),
    ("tester_equal_mirrored.txt", 0.0, 14),
])
def test_near_tie_in_both_line_orders(name, tolerance_db, code, tmp_path):
    assert pick_log(CASES / name, tolerance_db).code == code
    assert pick_log(reversed_log(name, tmp_path), tolerance_db).code == code
    assert full_sweep(trim.read_tester_log(CASES / name), tolerance_db) == code


# EVERY MINIMUM AND EDGE
def curve_with(edge, minimum):
    # Inside the band: 0.004 dB a code down to the minimum; outside: 0.3 dB a code.
    curve = []
    for code in range(32):
        if code < edge:
            nf = 4.5 + 0.004 * (minimum - edge) + 0.2 + 0.3 * (edge - code)
        elif code <= minimum:
            nf = 4.5 + 0.004 * (minimum - code)
        else:
            nf = 4.5 + 0.05 * (code - minimum)
        curve.append(nf)
    return curve


@pytest.mark.parametrize("minimum", range(32))
def test_every_edge_found_in_ten(minimum):
    for edge in range(minimum + 1):
        curve = curve_with(edge, minimum)
        station = Station(curve)
        result = trim.pick(station)
        nf = [trim.noise_figure_db(*values) for values in station.readings]
        lowest = min(nf[code] for code in result.visited)
        assert lowest - min(nf) <= 0.004 * 2 + 1e-9
        assert result.code == min(code for code in range(32) if nf[code] <= lowest + trim.TOLERANCE_DB)
        if curve[edge] - min(curve) <= trim.TOLERANCE_DB - 0.004 * 2:
            assert result.code == edge
        assert result.visited == station.asked
        assert len(station.asked) <= 10
        assert len(set(station.asked)) == len(station.asked)


def test_flat_bottom_takes_its_first_code():
    # Identical readings from 9 to 23, so the NF there is equal to the last bit.
    curve = [5.0 - 0.1 * code if code < 9 else 4.1 if code <= 23 else 4.1 + 0.1 * (code - 23) for code in range(32)]
    station = Station(curve)
    station.readings[9:24] = [station.readings[9]] * 15
    assert trim.pick(station, tolerance_db=0.0).code == 9
    # 4.2 at 8 is 0.1 above: a 0.11 dB tolerance takes it, 0.09 does not.
    assert trim.pick(station, tolerance_db=0.11).code == 8
    assert trim.pick(station, tolerance_db=0.09).code == 9


def test_flat_at_every_code_takes_code_0():
    station = Station([4.5] * 32)
    station.readings = [station.readings[16]] * 32
    result = trim.pick(station, tolerance_db=0.0)
    assert result.code == 0
    assert len(result.visited) <= 6


def test_shape_check():
    # Exact readings: the NF must fall strictly, then rise strictly.
    trim.check_shape({3: 5.0, 9: 4.0, 12: 4.0, 20: 4.5}, repeatability_db=0.0)
    # A shelf away from the lowest NF, a rise before it, a fall after it.
    for nf_by_code in ({3: 5.0, 6: 5.0, 9: 4.0}, {3: 5.0, 6: 5.1, 9: 4.0}, {3: 4.0, 6: 4.5, 9: 4.5}, {3: 4.0, 6: 4.5, 9: 4.2}):
        with pytest.raises(trim.TrimError):
            trim.check_shape(nf_by_code, repeatability_db=0.0)


def test_shape_check_within_repeatability():
    # Shelves and steps of a few hundredths of a dB are reading noise at 0.05 dB.
    for nf_by_code in ({3: 5.0, 6: 5.0, 9: 4.0}, {3: 4.0, 6: 4.5, 9: 4.5}, {3: 4.50, 6: 4.53, 9: 4.49, 12: 4.52}):
        fitted = trim.check_shape(nf_by_code)
        assert sorted(fitted) == sorted(nf_by_code)
    # Exact valleys are their own fit.
    assert trim.check_shape({3: 5.0, 9: 4.0, 12: 4.0, 20: 4.5}) == {3: 5.0, 9: 4.0, 12: 4.0, 20: 4.5}
    # A hump of 0.6 dB between two valleys, a rise of 0.5 dB before the lowest NF, a fall of 0.5 dB after it.
    for nf_by_code in ({3: 4.0, 6: 4.6, 9: 4.0}, {3: 5.0, 6: 5.5, 9: 4.0}, {3: 4.0, 6: 4.9, 9: 4.4}):
        with pytest.raises(trim.TrimError, match="within the tester's repeatability"):
            trim.check_shape(nf_by_code)


def test_valley_fit_by_hand():
    # 4.5, 4.4, 4.6, 4.5: the last two pool to 4.55 on the rising side.
    fit, misfit = trim.valley_fit([4.5, 4.4, 4.6, 4.5])
    assert fit == pytest.approx([4.5, 4.4, 4.55, 4.55])
    assert misfit == pytest.approx(2 * 0.05**2)
    # A peak pools to its mean.
    fit, misfit = trim.valley_fit([4.0, 4.6, 4.0])
    assert misfit == pytest.approx(2 * 0.3**2)


# ELEVENTH CODE
def test_search_needing_eleventh_code_stays_in_ten():
    # Within 0.088 dB from code 3 to a minimum at 25: an exact search takes seven codes for
    # the minimum and four for the edge. This one stops the minimum at a bracket of 5 codes
    # and takes the tolerance from the lowest NF measured, which still finds code 3.
    station = Station(curve_with(3, 25))
    result = trim.pick(station)
    assert result.code == 3
    assert len(station.asked) == 10
    lowest = min(trim.noise_figure_db(*values) for values in result.measurements.values())
    assert lowest == pytest.approx(4.5, abs=0.004 * 3)


def test_budget_is_never_exceeded(monkeypatch):
    # With room for four codes only, the edge bisection runs out and the search stops, picking nothing.
    monkeypatch.setattr(trim, "BUDGET", 4)
    station = Station(curve_with(3, 25))
    with pytest.raises(trim.TrimError, match="more than 4 codes"):
        trim.pick(station)
    assert len(station.asked) == 4


def test_curve_not_falling_then_rising_fails():
    # A second, deeper dip at code 7, where the edge search looks, read exactly.
    # At 0.05 dB it lies 0.06 dB under a valley from code 8 on, within the
    # repeatability (test_second_valley_fails, for one beyond it).
    curve = curve_with(3, 25)
    curve[7] = 4.3
    station = Station(curve)
    with pytest.raises(trim.TrimError, match="fall then rise"):
        trim.pick(station, repeatability_db=0.0)
    assert len(station.asked) <= 10


def test_zigzag_fails():
    curve = [4.5 + 0.3 * (code % 2) + 0.01 * code for code in range(32)]
    station = Station(curve)
    with pytest.raises(trim.TrimError):
        trim.pick(station)
    assert len(station.asked) <= 10


@pytest.mark.parametrize("tolerance_db", [-0.1, float("nan"), float("inf"), "x"])
def test_bad_tolerance_fails(tolerance_db):
    with pytest.raises(DataError):
        trim.pick(Station(curve_with(15, 20)), tolerance_db)


def test_measure_error_passes_through():
    def measure(code):
        raise DataError(f"tester lost contact at code {code}")
    with pytest.raises(DataError, match="lost contact"):
        trim.pick(measure)


def test_measure_returning_garbage_fails():
    with pytest.raises(DataError):
        trim.pick(lambda code: (33.0,))


# TESTER LOG
def test_read_tester_log():
    log = trim.read_tester_log(CASES / "tester_minimum_middle.txt")
    assert sorted(log) == list(range(32))
    assert log[11] == (34.1, 38.916)


def test_missing_measurement_fails():
    path = CASES / "tester_missing_code.txt"
    assert 13 not in trim.read_tester_log(path)
    with pytest.raises(DataError, match="no measurement at code 13"):
        pick_log(path, 0.1)
    # At the default tolerance the search asks for code 10 on the same curve.
    path = CASES / "tester_missing_code_10.txt"
    with pytest.raises(DataError, match="no measurement at code 10"):
        pick_log(path)


@pytest.mark.parametrize("name, line", [
    ("tester_duplicate_code.txt", 4),
    ("tester_garbled_number.txt", 3),
    ("tester_short_line.txt", 3),
    ("tester_not_finite.txt", 3),
    ("tester_non_positive.txt", 3),
    ("tester_code_outside.txt", 3),
    ("tester_code_fraction.txt", 3),
])
def test_bad_line_fails_naming_file_and_line(name, line):
    with pytest.raises(DataError, match=rf"{name}, line {line}:"):
        trim.read_tester_log(CASES / name)


def test_headless_log_fails():
    with pytest.raises(DataError, match="tester_headless.txt, line 1: not the header"):
        trim.read_tester_log(CASES / "tester_headless.txt")


def test_missing_log_fails(tmp_path):
    with pytest.raises(DataError, match="none.txt"):
        trim.read_tester_log(tmp_path / "none.txt")


def test_empty_log_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(DataError, match="empty.txt: empty"):
        trim.read_tester_log(path)


# COMMAND LINE
def test_command_line_prints_pick(capsys):
    assert trim.main(["trim", str(CASES / "tester_minimum_middle.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "code = 11"
    assert lines[1].startswith("nf_db = 4.68")
    assert lines[2] == "visited = 11,19,24,16,21,18,7,9,10"


@pytest.mark.parametrize("name", ["tester_missing_code_10.txt", "tester_garbled_number.txt", "none.txt"])
def test_command_line_refuses(name, capsys):
    assert trim.main(["trim", str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert name in captured.err


def test_command_line_usage(capsys):
    assert trim.main(["trim"]) == 2


# MISFIT POINTS
def test_valley_misfits_match_valley_fit():
    rows = np.random.default_rng(5).normal(size=(300, 10))
    for count in range(1, 11):
        expected = [trim.valley_fit(list(row[:count]))[1] for row in rows]
        assert trim.valley_misfits(rows[:, :count]) == pytest.approx(expected, abs=1e-12)


def test_misfit_points_hold_their_odds():
    # A fresh 2 10^5 draws of a flat curve: at 10^-5 about 2 exceed each point; 20 would be ten times the odds.
    generator = np.random.default_rng(2)
    for count in range(1, 11):
        misfits = trim.valley_misfits(generator.normal(size=(200000, count)))
        assert np.sum(misfits > trim.MISFIT_POINTS[count - 1]) <= 20
    # One, two and three readings: any one or two fall then rise; three only when the middle one is not the highest.
    assert trim.MISFIT_POINTS[:2] == (0.0, 0.0)
    assert 0 < trim.MISFIT_POINTS[2] < trim.MISFIT_POINTS[-1]


def test_misfit_points_generator():
    points = trim.misfit_points(draws=20000, seed=1, odds=1e-3)
    assert len(points) == trim.BUDGET
    assert points[:2] == [0.0, 0.0]
    assert all(low < high for low, high in zip(points[2:], points[3:]))


# TESTER NOISE
# Each curve is read DRAWS times, each draw with its own fixed seed (1 to
# DRAWS): a Gaussian offset of the tester's repeatability on every code's NF.
# The share refused and the worst NF loss of the picks are printed at the
# end of the run (conftest), with every draw that misses by its seed.
# A pick misses when its NF lies more than the tolerance and ALLOWANCE_DB over
# the lowest NF of the curve read exactly, or when it lies above the lowest
# code within the tolerance less ALLOWANCE_DB (power given away). The
# allowance is four sigma of the difference of two readings: the edge is a
# reading against the lowest. An honest curve refused is a miss; so is a
# pick on a curve that must be refused.
DRAWS = 300
ALLOWANCE_DB = 4 * math.sqrt(2) * trim.REPEATABILITY_DB


def offsets(seed):
    return np.random.default_rng(seed).normal(0.0, trim.REPEATABILITY_DB, 32)


def draws(readings):
    """(seed, result or the refusal's text) for every draw."""
    outcomes = []
    for seed in range(1, DRAWS + 1):
        offset = offsets(seed)
        def measure(code):
            gain_db, noise_nv = readings[code]
            return gain_db, noise_nv * 10 ** (offset[code] / 20)
        try:
            outcomes.append((seed, trim.pick(measure)))
        except DataError as error:
            outcomes.append((seed, str(error)))
    return outcomes


def listed(misses):
    return "; ".join(misses[:12]) + (f"; and {len(misses) - 12} more" if len(misses) > 12 else "") if misses else "none"


def judge(name, readings, nf, outcomes, noise_figures):
    """Misses of the rule on the curve nf (dB by code), with its figures printed."""
    lowest = min(nf)
    rule = min(code for code in range(32) if nf[code] <= lowest + trim.TOLERANCE_DB)
    highest = min(code for code in range(32) if nf[code] <= lowest + trim.TOLERANCE_DB - ALLOWANCE_DB)
    picks = [(seed, result.code) for seed, result in outcomes if not isinstance(result, str)]
    refused = [f"seed {seed} refused" for seed, result in outcomes if isinstance(result, str)]
    misses = refused + [f"seed {seed} code {code}, {nf[code] - lowest:.3f} dB" for seed, code in picks
                        if nf[code] - lowest > trim.TOLERANCE_DB + ALLOWANCE_DB or code > highest]
    codes = [code for seed, code in picks]
    worst = max((nf[code] - lowest for code in codes), default=float("nan"))
    noise_figures.append(
        f"{name}: {DRAWS} draws, refused {len(refused)} ({100 * len(refused) / DRAWS:.1f}%), "
        f"picks {min(codes, default='-')} to {max(codes, default='-')} (exact {rule}), "
        f"worst NF loss {worst:.3f} dB (bound {trim.TOLERANCE_DB + ALLOWANCE_DB:.3f}), misses {len(misses)}: {listed(misses)}")
    return misses


def refusals(name, outcomes, noise_figures):
    """Misses on a curve that must be refused: every pick."""
    picked = [f"seed {seed} code {result.code}" for seed, result in outcomes if not isinstance(result, str)]
    noise_figures.append(
        f"{name}: {DRAWS} draws, refused {DRAWS - len(picked)} ({100 * (DRAWS - len(picked)) / DRAWS:.1f}%), "
        f"misses {len(picked)}: {listed(picked)}")
    return picked


def readings_of(curve):
    return [reading(code, nf_db) for code, nf_db in enumerate(curve)]


def flat_bottom():
    return [5.0 - 0.1 * code if code < 9 else 4.1 if code <= 23 else 4.1 + 0.1 * (code - 23) for code in range(32)]


SYNTHETIC = {
    "minimum at 19": None,
    "minimum at code 0": None,
    "minimum at code 31": None,
    "flat at every code": [4.5] * 32,
    "flat from 9 to 23": flat_bottom(),
    "edge 3, minimum 25, 0.004 dB a code": curve_with(3, 25),
    "edge 15, minimum 20": curve_with(15, 20),
    "edge 0, minimum 31": curve_with(0, 31),
}
LOGS = {"minimum at 19": "tester_minimum_middle.txt", "minimum at code 0": "tester_minimum_code0.txt",
        "minimum at code 31": "tester_minimum_code31.txt"}


@pytest.mark.parametrize("name", SYNTHETIC)
def test_noise_on_synthetic_curves(name, noise_figures):
    if name in LOGS:
        log = trim.read_tester_log(CASES / LOGS[name])
        readings = [log[code] for code in range(32)]
    else:
        readings = readings_of(SYNTHETIC[name])
    nf = [trim.noise_figure_db(*values) for values in readings]
    misses = judge(f"synthetic, {name}", readings, nf, draws(readings), noise_figures)
    assert not misses


def curves(corner):
    """Model readings and LNA NF by .noise, by code, from a trim bench run (tests/cases)."""
    lines = [line.split() for line in (CASES / f"trim_curves_{corner}.txt").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert lines[0] == ["code", "gain_db", "noise_nv", "lna_nf_db"]
    rows = sorted((int(code), float(gain), float(noise), float(lna)) for code, gain, noise, lna in lines[1:])
    assert [row[0] for row in rows] == list(range(32))
    return [(gain, noise) for code, gain, noise, lna in rows], [lna for code, gain, noise, lna in rows]


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_noise_on_extracted_core_curves(corner, noise_figures):
    readings, lna = curves(corner)
    outcomes = draws(readings)
    # The rule on the receiver NF that the model's readings give.
    receiver = [trim.noise_figure_db(*values) for values in readings]
    misses = judge(f"extracted core, {corner}, receiver NF read through the model", readings, receiver, outcomes, noise_figures)
    # The specification's row: the LNA NF by .noise at the pick within 0.3 dB of its best.
    picks = [(seed, result.code) for seed, result in outcomes if not isinstance(result, str)]
    losses = [(lna[code] - min(lna), seed, code) for seed, code in picks]
    over = [f"seed {seed} code {code}, {loss:.3f} dB" for loss, seed, code in losses if loss > trim.TOLERANCE_DB]
    noise_figures.append(
        f"extracted core, {corner}, LNA NF by .noise at the pick: worst loss {max(losses)[0]:.3f} dB "
        f"(row 0.3, best code {lna.index(min(lna))}), misses {len(over)}: {listed(over)}")
    assert not misses and not over


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_noise_on_lna_curves_at_a_fixed_gain(corner, noise_figures):
    # The design review's case: the LNA NF by .noise read as if it were the receiver's, at 35 dB.
    readings, lna = curves(corner)
    fixed = [(35.0, math.sqrt(10 ** (nf_db / 10) * SOURCE) * 10 ** (35.0 / 20) / 1e-9) for nf_db in lna]
    nf = [trim.noise_figure_db(*values) for values in fixed]
    misses = judge(f"extracted core, {corner}, LNA NF at a fixed gain", fixed, nf, draws(fixed), noise_figures)
    assert not misses


def two_valleys(hump_db=0.5):
    # 4.5 dB at codes 11 and 19, the first two codes read, with a hump at 15.
    return [4.5 + hump_db * math.sin(math.pi * (code - 11) / 8) ** 2 if 11 <= code <= 19 else 4.5 + 0.05 * abs(code - 15) - 0.2
            for code in range(32)]


def zigzag(step_db):
    return [4.5 + step_db * (code % 2) + 0.01 * code for code in range(32)]


# The search reads towards the lower NF only, so a curve that rises then falls
# with its peak between the first two codes read is never seen as one (nor
# was it before); these curves show their shape in the codes read. Features
# of 0.5 dB and less are listed misses: the valley fit takes a few readings
# 0.3 dB off a valley for reading noise.
BROKEN = {
    "two valleys, a hump of 0.7 dB between them": (two_valleys(0.7), None),
    "zigzag of 0.7 dB": (zigzag(0.7), None),
    "two valleys, a hump of 0.5 dB between them": (two_valleys(0.5), "about 2% of draws pick a code in one valley"),
    "zigzag of 0.3 dB, as in test_zigzag_fails": (zigzag(0.3), "about a third of draws pick a code"),
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(reason=f"listed miss: {miss}", strict=True)) if miss else name
    for name, (curve, miss) in BROKEN.items()])
def test_noise_on_curves_that_do_not_fall_then_rise(name, noise_figures):
    readings = readings_of(BROKEN[name][0])
    outcomes = draws(readings)
    misses = refusals(f"must be refused, {name}", outcomes, noise_figures)
    assert all("fall then rise" in result for seed, result in outcomes if isinstance(result, str))
    assert not misses


def test_second_valley_fails():
    # Read exactly, the two valleys of 4.5 dB at 11 and 19 with a hump of 0.5 dB at 15.
    station = Station(two_valleys())
    with pytest.raises(trim.TrimError, match="within the tester's repeatability"):
        trim.pick(station)
    assert len(station.asked) <= 10
