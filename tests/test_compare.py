import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tuprx import bench, compare, model
from tuprx.wrdata import DataError


def write_tones(folder, emf, rfin, output):
    t = np.linspace(0, 1.4e-6, 280001)
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(t, emf(t), rfin(t), output(t))]
    (folder / "receiver_tones.txt").write_text("time v(tone) v(rfin) output\n" + "\n".join(rows) + "\n")


def test_transistor_gain_at_an_if(tmp_path):
    # 1 mV at 1010 MHz on the port, 50 mV at 20 MHz on the IF with LO ripple: 34 dB.
    write_tones(tmp_path, lambda t: 2e-3 * np.sin(2 * np.pi * 1010e6 * t), lambda t: 1e-3 * np.sin(2 * np.pi * 1010e6 * t),
                lambda t: 50e-3 * np.cos(2 * np.pi * 20e6 * t) + 5e-3 * np.sin(2 * np.pi * 990e6 * t) + 0.01)
    assert compare.transistor_gain_db(tmp_path, 20e6) == pytest.approx(20 * math.log10(50), abs=0.01)


def test_transistor_intercept_of_a_cubic(tmp_path):
    # The IF is 30 dB over the EMF with y = x + c x^3: intercept EMF sqrt(4 / (3 |c|)).
    emf = lambda t: 6.325e-3 * (np.sin(2 * np.pi * 1000e6 * t) + np.sin(2 * np.pi * 1001e6 * t))
    base = lambda t: 6.325e-3 * (np.sin(2 * np.pi * 10e6 * t) + np.sin(2 * np.pi * 11e6 * t))
    cubic = -40.0
    write_tones(tmp_path, emf, lambda t: emf(t) / 2, lambda t: 31.6 * (base(t) + cubic * base(t) ** 3))
    amplitude, im3_db, iip3_dbm = compare.transistor_intercept(tmp_path)
    assert amplitude == pytest.approx(6.325e-3, rel=1e-3)
    intercept = math.sqrt(4 / (3 * 40.0))
    assert iip3_dbm == pytest.approx(10 * math.log10(intercept**2 / 400 / 1e-3), abs=0.05)
    assert im3_db == pytest.approx(20 * math.log10(6.325e-3**2 / intercept**2), abs=0.1)


def test_missing_run_fails(tmp_path):
    with pytest.raises(DataError):
        compare.transistor_gain_db(tmp_path, 10e6)


def test_usage():
    assert compare.main(["compare", "roll_off"]) == 2
    assert compare.main(["compare", "nothing"]) == 2


# BENCH PATH
# The model's block runs stored from one tt run of benches/model.sp stand in
# for its simulation, and the transistor run is a written tone with 34 dB of
# gain, so a change of the bench's interface (trim, simulate, die check)
# fails here rather than in `make compare`.
RUNS = Path(__file__).parent / "cases" / "model_runs_tt"


def test_roll_off_through_the_bench(tmp_path, monkeypatch, capsys):
    decks = []

    def simulate(deck, folder, params=None):
        decks.append(deck)
        folder = Path(folder)
        if deck == "model.sp":
            for path in RUNS.glob("model_*.txt"):
                shutil.copy(path, folder)
            return
        assert deck == "receiver_tones.sp" and 0 <= params["trim_code"] <= 31
        rf = params["tone_low"]
        intermediate = rf - model.LO_HZ
        write_tones(folder, lambda t: 2e-3 * np.sin(2 * np.pi * rf * t), lambda t: 1e-3 * np.sin(2 * np.pi * rf * t),
                    lambda t: 50e-3 * np.sin(2 * np.pi * intermediate * t))
        shutil.copy(RUNS / "model_die.txt", folder / "bench_die.txt")

    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert compare.main(["compare", "roll_off", "10e6"]) == 0
    assert decks == ["model.sp", "receiver_tones.sp"]
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    receiver = model.from_runs(str(tmp_path), 27.0)
    code = int(figures["code"])
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(50), abs=0.01)
    assert float(figures["model_gain_db"]) == pytest.approx(receiver.gain_db(code, 10e6), abs=1e-4)
    assert float(figures["model_error_db"]) == pytest.approx(receiver.gain_db(code, 10e6) - 20 * math.log10(50), abs=0.01)
