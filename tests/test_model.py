import math

import numpy as np
import pytest

from tuprx import model, trim
from tuprx.wrdata import DataError

K = 1.380649e-23


def receiver(**changes):
    # Supply current 10 mA + 0.1 mA a code; the source's share D (referred to
    # 290 K) and the excess both quadratic in it, as the model takes them.
    codes = np.array([4.0, 16.0, 28.0])
    current = 10e-3 + 0.1e-3 * codes
    share = 290 / 300.15
    referred = 1e-18 * (1 + 100 * (current - 10e-3))
    excess = 1e-18 * (1.5 + 2e5 * (current - 11.6e-3) ** 2)
    source = referred / share
    values = dict(
        codes=codes, current=current, noise=source + excess, source=source,
        y21=np.array([30e-3, 35e-3, 40e-3]) + 0j,
        zs_frequency=np.array([990e6, 2970e6, 4950e6]), zs=np.tile([180.0 - 135j, 70.0 - 240j, 45.0 - 200j], (3, 1)),
        frequency=np.array([1e6, 10e6, 100e6]), zin=np.array([40.0, 100.0 + 100j, 400.0]),
        zt=np.array([4800.0, 4400.0 - 1000j, 1800.0]), tia_noise=50e-9, temp_c=27.0)
    values.update(changes)
    return model.Receiver(**values)


def test_lna_nf_follows_its_equation():
    r = receiver()
    for code in (0, 7, 16, 31):
        current = 10e-3 + 0.1e-3 * code
        signal = 1 + 100 * (current - 10e-3)
        assert r.lna_factor(code) == pytest.approx(1 + (1.5 + 2e5 * (current - 11.6e-3) ** 2) / signal, rel=1e-9)


def test_gain_by_hand():
    r = receiver()
    # Zs' = 225 * 8 / pi^2 + 250 * 8 / (3 pi)^2 + 205 * 8 / (5 pi)^2 (magnitudes); y21 35 mS at code 16.
    zs = 225 * 8 / math.pi**2 + 250 * 8 / (3 * math.pi) ** 2 + 205 * 8 / (5 * math.pi) ** 2
    assert r.source_resistance(16) == pytest.approx(zs, rel=1e-9)
    expected = 2 / math.pi * 35e-3 * abs(4400 - 1000j) * zs / abs(zs + 100 + 100j)
    assert r.gain(16) == pytest.approx(expected, rel=1e-9)
    assert r.gain_db(16) == pytest.approx(20 * math.log10(expected), rel=1e-9)
    # Between TIA points the impedances are interpolated.
    assert r.gain(16, 5.5e6) != r.gain(16)


def test_if_noise_and_tester_referral():
    r = receiver()
    gain_db, noise_nv = r.tester(16)
    lna = 2 * r.gain(16) ** 2 * K * 290 * 50 * r.lna_factor(16)
    assert noise_nv == pytest.approx(math.sqrt(lna + 50e-9**2) * 1e9, rel=1e-9)
    # Referred back by the procedure: twice F (both sidebands) plus the TIA's share.
    expected = 10 * math.log10(2 * r.lna_factor(16) + 50e-9**2 / (r.gain(16) ** 2 * K * 290 * 50))
    assert trim.noise_figure_db(gain_db, noise_nv) == pytest.approx(expected, abs=1e-9)


def test_quiet_tia_trim_tracks_the_lna():
    r = receiver(tia_noise=1e-12)
    assert trim.pick(r.tester, 0.0).code == min(range(32), key=r.lna_nf_db)


@pytest.mark.parametrize("changes", [
    dict(codes=np.array([4.0, 4.0, 28.0])),
    dict(noise=np.array([1e-18, np.nan, 1e-18])),
    dict(source=np.array([1e-18, 1e-18, -1e-18])),
    dict(tia_noise=float("nan")),
    dict(temp_c=-300.0),
    dict(frequency=np.array([1e6, 1e6, 100e6])),
    dict(zs_frequency=np.array([990e6, 990e6, 4950e6])),
])
def test_bad_block_runs_fail(changes):
    with pytest.raises(DataError):
        receiver(**changes)


def test_frequency_outside_tia_run_fails():
    with pytest.raises(DataError):
        receiver().gain(16, 1e9)


def test_lo_harmonic_missing_fails():
    with pytest.raises(DataError, match="not one of the run's frequencies"):
        receiver(zs_frequency=np.array([990e6, 2970e6, 5000e6])).gain(16)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(DataError):
        model.from_runs(str(tmp_path), 27.0)
