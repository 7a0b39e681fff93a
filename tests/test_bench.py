import zlib

import numpy as np
import pytest

from tuprx import bench, trim
from tuprx.wrdata import DataError


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def netlist(folder, cells):
    path = folder / "cells.spice"
    path.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
    return path


def test_compose_keeps_title_and_sets_code(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(signoff, ["lna", "trim_dac", "mixer", "ota", "bias"])))
    deck = bench.compose("lna.sp", signoff, {"trim_code": 7}).read_text().splitlines()
    assert deck[0] == "tuprx lna noise and match, LO held"
    assert deck[1] == f".include {signoff / 'header.spice'}"
    assert ".param trim_code=7" in deck
    assert not any("trim_code=16" in line for line in deck)
    assert f".include {bench.ROOT / 'spice' / 'rf_core.spice'}" in deck
    assert not any("$ROOT" in line for line in deck)


def test_compose_drops_a_level_the_netlist_holds(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(signoff, ["rf_core", "ota", "bias"])))
    deck = bench.compose("lna.sp", signoff).read_text()
    assert "rf_core.spice" not in deck
    assert "tia.spice" in deck
    assert ".param trim_code=16" in deck


def test_compose_sets_every_parameter(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(signoff, ["rf_core", "ota", "bias"])))
    deck = bench.compose("model_tia_two_tone.sp", signoff, {"trim_code": 9, "tia_tone": 7.25e-5, "tia_source": 151.5})
    lines = deck.read_text().splitlines()
    assert ".param trim_code=9" in lines
    assert ".param tia_tone=7.25e-05" in lines
    assert ".param tia_source=151.5" in lines


def test_compose_unknown_parameter_fails(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(signoff, ["rf_core", "ota", "bias"])))
    with pytest.raises(DataError, match="no .param front_emf"):
        bench.compose("lna.sp", signoff, {"trim_code": 9, "front_emf": 0.02})


def test_compose_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(DataError, match="SIGNOFF_"):
        bench.compose("lna.sp", tmp_path)


def test_same_die(tmp_path):
    (tmp_path / "model_die.txt").write_text("die_delvto -9.010245445e-05\n")
    (tmp_path / "bench_die.txt").write_text("die_delvto -9.010245445e-05\n")
    assert bench.same_die(tmp_path) == pytest.approx(-9.010245445e-05)


def test_different_dies_fail(tmp_path):
    (tmp_path / "model_die.txt").write_text("die_delvto -9.010245445e-05\n")
    (tmp_path / "bench_die.txt").write_text("die_delvto 2.1e-04\n")
    with pytest.raises(DataError, match="different dies"):
        bench.same_die(tmp_path)


def test_another_run_on_another_die_fails(tmp_path):
    for name in ("model_die.txt", "bench_die.txt"):
        (tmp_path / name).write_text("die_delvto -9.010245445e-05\n")
    (tmp_path / "front_die.txt").write_text("die_delvto 0\n")
    with pytest.raises(DataError, match="front_die.txt"):
        bench.same_die(tmp_path)


def test_missing_die_line_fails(tmp_path):
    (tmp_path / "model_die.txt").write_text("die_delvto 0\n")
    with pytest.raises(DataError, match="bench_die.txt"):
        bench.same_die(tmp_path)


def test_failed_simulation_fails(signoff, monkeypatch):
    # ngspice exits 0 on an error in a control block; the bench must not.
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(signoff, ["lna"])))
    root = signoff / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "broken_deck.sp").write_text((bench.ROOT / "tests" / "cases" / "broken_deck.sp").read_text())
    run = signoff / "run"
    run.mkdir()
    monkeypatch.setattr(bench, "ROOT", root)
    with pytest.raises(DataError, match="broken_deck.sp failed"):
        bench.simulate("broken_deck.sp", run)


def test_usage(capsys):
    assert bench.main(["bench", "nobench"]) == 2


# TESTER NOISE
def test_tester_draw_is_fixed_by_corner_and_sample():
    seed, offsets = bench.tester_draw("tt", "3")
    assert seed == zlib.crc32(b"tt 3")
    assert bench.tester_draw("tt", "3") == (seed, offsets)
    assert len(offsets) == 32
    assert bench.tester_draw("tt", "4")[1] != offsets
    assert bench.tester_draw("ss_hot", "3")[1] != offsets


def test_tester_draw_has_the_repeatability():
    offsets = [offset for sample in range(100) for offset in bench.tester_draw("tt", str(sample))[1]]
    assert np.mean(offsets) == pytest.approx(0, abs=0.005)
    assert np.std(offsets) == pytest.approx(trim.REPEATABILITY_DB, rel=0.05)


def test_noisy_reading_moves_the_nf_by_its_offset():
    def tester(code):
        return 33.0 + 0.1 * code, 40.0 + code
    offsets = [0.01 * code - 0.1 for code in range(32)]
    reading = bench.noisy(tester, offsets)
    for code in (0, 7, 31):
        assert reading(code)[0] == tester(code)[0]
        moved = trim.noise_figure_db(*reading(code)) - trim.noise_figure_db(*tester(code))
        assert moved == pytest.approx(offsets[code], abs=1e-12)


class Receiver:
    """Stands in for the model: a receiver NF falling to code 31, as at tt."""

    def tester(self, code):
        gain_db = 33.3 + 0.2 * code - 0.003 * code**2
        return gain_db, 61.5 * 10 ** ((gain_db - 33.3) / 20) * 10 ** (-0.5 * (1 - (1 - code / 31) ** 2) / 20)


def test_every_bench_of_a_corner_and_sample_reads_the_same_die(signoff, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda deck, folder, params=None: None)
    monkeypatch.setattr(bench.model, "from_runs", lambda folder, temp_c: Receiver())
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "5")
    first = bench.trimmed(signoff)
    again = bench.trimmed(signoff)
    assert first[1].code == again[1].code
    assert first[1].visited == again[1].visited
    assert first[2].seed == zlib.crc32(b"tt 5")
    # The readings carry the draw: the NF read at each code visited is the model's plus its offset.
    for code in first[1].visited:
        read = trim.noise_figure_db(*first[1].measurements[code])
        assert read - trim.noise_figure_db(*Receiver().tester(code)) == pytest.approx(first[2].offsets[code], abs=1e-9)
    # A corner run with no seed is sample 0.
    monkeypatch.delenv("SIGNOFF_SEED")
    assert bench.trimmed(signoff)[2].seed == zlib.crc32(b"tt 0")
