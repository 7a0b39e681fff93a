import math
from pathlib import Path

import numpy as np
import pytest

from tuprx import post
from tuprx.wrdata import DataError, read_table

CASES = Path(__file__).parent / "cases"
K = 1.380649e-23


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


# TABLE READER
def test_read_table_complex_columns(tmp_path):
    path = tmp_path / "s11.txt"
    write_table(path, ["frequency", "v(rfin)", "v(rfin)"], [[1e9], [0.41], [-0.02]])
    table = read_table(path)
    assert table["v(rfin)"][0] == pytest.approx(0.41 - 0.02j)
    assert table["frequency"][0] == 1e9


@pytest.mark.parametrize("name", ["garbled_noise.txt", "headless_noise.txt", "short_row.txt"])
def test_read_table_garbled_fails(name):
    with pytest.raises(DataError):
        read_table(CASES / name)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        read_table(tmp_path / "none.txt")


# LNA
def test_lna_figures(tmp_path, corner):
    source = 4 * K * 290 * 50
    # T = 27 C: the source is at 300.15 K, the amplifier adds 1.0 of 290 K noise.
    inoise = math.sqrt(4 * K * 300.15 * 50 + source)
    write_table(tmp_path / "s11.txt", ["frequency", "v(rfin)", "v(rfin)"], [[1e9], [2 / 3], [0.0]])
    write_table(tmp_path / "lna_noise.txt", ["frequency", "inoise_spectrum"], [[1e9], [inoise]])
    receiver = math.sqrt(4 * K * 300.15 * 50 + 3 * source)
    write_table(tmp_path / "rx_noise.txt", ["frequency", "inoise_spectrum"], [[1e9], [receiver]])
    figures = post.lna(str(tmp_path))
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2))
    assert figures["rx_dsb_nf_db"] == pytest.approx(10 * math.log10(4))
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 3))


def test_lna_missing_noise_fails(tmp_path, corner):
    write_table(tmp_path / "s11.txt", ["frequency", "v(rfin)", "v(rfin)"], [[1e9], [0.5], [0.0]])
    with pytest.raises(DataError):
        post.lna(str(tmp_path))


# TRIM
def test_trim_picks_lowest_noise(tmp_path, corner):
    codes = np.arange(32)
    source = 4 * K * 300.15 * 50
    excess = 4 * K * 290 * 50 * (1.2 + 0.002 * (codes - 21) ** 2)
    write_table(tmp_path / "trim_noise.txt", ["code", "inoise"], [codes, np.sqrt(source + excess)])
    figures = post.trim(str(tmp_path))
    assert figures["code"] == 21
    assert figures["nf_best_db"] == pytest.approx(10 * math.log10(2.2))
    assert figures["nf_code0_db"] > figures["nf_code31_db"]


def test_trim_missing_code_fails(corner):
    with pytest.raises(DataError):
        post.trim(str(CASES.parent / "cases" / "trim_missing"))


def test_trim_short_sweep_fails(tmp_path, corner):
    (tmp_path / "trim_noise.txt").write_text((CASES / "trim_missing_code.txt").read_text())
    with pytest.raises(DataError):
        post.trim(str(tmp_path))


# RECEIVER
def receiver_case(folder, gain_db, idle, active, tau):
    t = np.arange(0, 1.0e-6 + 2.5e-12, 5e-12)
    edge = 50e-9
    after = np.clip(t - edge, 0, None)
    on = (t > edge) * (1 - np.exp(-after / tau))
    supply = idle + (active - idle) * on + 0.5e-3 * on * np.sin(2 * np.pi * 990e6 * t)
    rf = 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    difference = 1e-3 * 10 ** (gain_db / 20) * np.sin(2 * np.pi * 10e6 * t) * on
    common = 0.45 * on
    en = 1.8 * np.clip((t - edge) / 100e-12 + 0.5, 0, 1)
    write_table(folder / "receiver.txt",
                ["time", "v(rfin)", "v(ifp)", "v(ifn)", "v(en)", "i(vsupply)"],
                [t, rf, common + difference / 2, common - difference / 2, en, -supply])


def test_receiver_figures(tmp_path, corner):
    receiver_case(tmp_path, 30.0, 0.8e-6, 7.5e-3, 20e-9)
    figures = post.receiver(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.05)
    assert figures["pd_current_ua"] == pytest.approx(0.8, rel=0.01)
    assert figures["power_mw"] == pytest.approx(1.8 * 7.5, rel=0.01)
    # Common mode 0.45 V to within 5 mV takes ln(90) time constants.
    assert figures["wakeup_ns"] == pytest.approx(20 * math.log(90), abs=2)


def test_receiver_missing_supply_column_fails(tmp_path, corner):
    write_table(tmp_path / "receiver.txt", ["time", "v(rfin)"], [[0, 1e-9], [0, 0]])
    with pytest.raises(DataError):
        post.receiver(str(tmp_path))


def test_post_exit_code_on_missing_file(tmp_path, monkeypatch, corner, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "lna"]) == 1
    assert post.main(["post", "nobench"]) == 2
