import math
from pathlib import Path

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
