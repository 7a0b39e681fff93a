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
        # y21 flat from 980 to 1090 MHz but for a 2 mS rise at the top
        y21_frequency=np.array([980e6, 1000e6, 1060e6, 1090e6]),
        y21=np.array([[value, value, value, value + 2e-3] for value in (30e-3, 35e-3, 40e-3)]) + 0j,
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


def test_roll_off_takes_y21_at_the_tone():
    r = receiver()
    # At 100 MHz IF the tone is at 1090 MHz, where y21 is 37 mS at code 16.
    zs = r.source_resistance(16)
    assert r.transadmittance(16, 1090e6) == pytest.approx(37e-3, rel=1e-9)
    assert r.transadmittance(16, 1075e6) == pytest.approx(36e-3, rel=1e-9)
    assert r.gain(16, 100e6) == pytest.approx(2 / math.pi * 37e-3 * 1800 * zs / (zs + 400), rel=1e-9)
    assert r.gain(16, 1e6) == pytest.approx(2 / math.pi * 35e-3 * 4800 * zs / (zs + 40), rel=1e-9)


def test_tone_outside_y21_run_fails():
    with pytest.raises(DataError, match="outside the transadmittance run"):
        receiver().transadmittance(16, 1.2e9)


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
    dict(y21_frequency=np.array([980e6, 1000e6, 1000e6, 1090e6])),
    dict(y21=np.full((3, 4), np.nan + 0j)),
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


# RECEIVER NOISE ESTIMATE
def test_dsb_noise_figure_by_hand():
    # F 2, G 50, TIA 40 nV: the TIA adds 1.6e-15 / (2 * 2500 * k 290 * 50) = 1.598.
    share = (40e-9) ** 2 / (2 * 50**2 * K * 290 * 50)
    assert model.dsb_noise_figure_db(2.0, 50.0, 40e-9) == pytest.approx(10 * math.log10(2.0 + share), abs=1e-12)
    assert share == pytest.approx(1.598, rel=1e-3)


def test_dsb_noise_figure_matches_the_if_noise():
    r = receiver()
    density = r.if_noise(16)
    expected = 10 * math.log10(density**2 / (2 * r.gain(16) ** 2 * K * 290 * 50))
    assert model.dsb_noise_figure_db(r.lna_factor(16), r.gain(16), r.tia_noise) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("values", [(0.9, 50.0, 40e-9), (2.0, 0.0, 40e-9), (2.0, 50.0, float("nan")), (2.0, -50.0, 40e-9)])
def test_dsb_noise_figure_bad_inputs_fail(values):
    with pytest.raises(DataError):
        model.dsb_noise_figure_db(*values)


# DISTORTION
def test_dbm_of_emf():
    # 20 mV EMF from 50 ohm: 1 uW available, -30 dBm.
    assert model.dbm(20e-3) == pytest.approx(-30.0, abs=1e-9)
    assert model.dbm(2 * 20e-3) == pytest.approx(-30.0 + 20 * math.log10(2), abs=1e-9)


def test_products():
    assert model.products((10e6, 11e6)) == (9e6, 12e6)
    assert model.products((1000e6, 1020e6)) == (980e6, 1040e6)


def test_cascade_by_hand():
    # Front end 0.5 V EMF; g 20 mS, so 2/pi g = 12.7 mS; TIA 2 mA: 0.157 V at the antenna.
    d = model.Distortion(front_intercept=0.5, transconductance=20e-3, tia_intercept=2e-3)
    tia = 2e-3 / (2 / math.pi * 20e-3)
    assert d.tia_referred() == pytest.approx(tia, rel=1e-12)
    assert d.intercept() == pytest.approx((0.5**-2 + tia**-2) ** -0.5, rel=1e-12)
    assert d.iip3_dbm() == pytest.approx(model.dbm(d.intercept()), abs=1e-12)
    assert d.front_iip3_dbm() == pytest.approx(10 * math.log10(0.25 / 400 / 1e-3), abs=1e-12)
    # The cascade lies below both stages, and the weaker stage sets it.
    assert d.iip3_dbm() < min(d.front_iip3_dbm(), d.tia_iip3_dbm())
    assert d.tia_iip3_dbm() - d.iip3_dbm() < 0.5


def test_cascade_weaker_stage_either_way():
    strong_front = model.Distortion(front_intercept=5.0, transconductance=20e-3, tia_intercept=2e-3)
    strong_tia = model.Distortion(front_intercept=0.1, transconductance=20e-3, tia_intercept=200e-3)
    assert strong_front.iip3_dbm() == pytest.approx(strong_front.tia_iip3_dbm(), abs=0.01)
    assert strong_tia.iip3_dbm() == pytest.approx(strong_tia.front_iip3_dbm(), abs=0.01)


@pytest.mark.parametrize("changes", [dict(front_intercept=0.0), dict(transconductance=float("nan")), dict(tia_intercept=-1e-3)])
def test_distortion_bad_values_fail(changes):
    values = dict(front_intercept=0.5, transconductance=20e-3, tia_intercept=2e-3)
    values.update(changes)
    with pytest.raises(DataError):
        model.Distortion(**values)


def test_two_tone_runs_give_the_cubics_intercepts(tmp_path, two_tone_runs):
    # For y = x + c x^3 the intercept amplitude is sqrt(4 / (3 |c|)).
    two_tone_runs(tmp_path)
    d = model.from_two_tone_runs(str(tmp_path), 50e-6)
    assert d.front_intercept == pytest.approx(math.sqrt(4 / (3 * 2.0)), rel=0.01)
    assert d.tia_intercept == pytest.approx(math.sqrt(4 / (3 * 3.0e3)), rel=0.01)
    assert d.transconductance == pytest.approx(18e-3, rel=0.01)


def test_two_tone_runs_with_a_wrong_tone_current_move_the_tia(tmp_path, two_tone_runs):
    two_tone_runs(tmp_path)
    right = model.from_two_tone_runs(str(tmp_path), 50e-6)
    doubled = model.from_two_tone_runs(str(tmp_path), 100e-6)
    assert doubled.tia_intercept == pytest.approx(2 * right.tia_intercept, rel=1e-9)


def test_two_tone_unequal_emfs_fail(tmp_path, two_tone_runs):
    two_tone_runs(tmp_path, high_emf=22e-3)
    with pytest.raises(DataError, match="EMFs"):
        model.from_two_tone_runs(str(tmp_path), 50e-6)


def test_two_tone_run_missing_fails(tmp_path, two_tone_runs):
    two_tone_runs(tmp_path)
    (tmp_path / "model_tia_two_tone.txt").unlink()
    with pytest.raises(DataError):
        model.from_two_tone_runs(str(tmp_path), 50e-6)
