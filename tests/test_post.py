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
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "macro_schematic_devices.spice"))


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


class Model:
    """Stands in for the receiver model: a gain falling 0.1 dB a MHz of IF from
    29.5 dB at 10 MHz, an LNA NF that is a parabola in code, and a TIA noise
    that adds 2 to a DSB noise factor at a gain of 30."""

    tia_noise = math.sqrt(2 * 2 * 30**2 * K * 290 * 50)

    def gain_db(self, code, frequency=10e6):
        return 29.5 - 0.1 * (frequency / 1e6 - 10)

    def gain(self, code, frequency=10e6):
        return 30.0

    def lna_nf_db(self, code):
        return 3.0 + 0.001 * (code - 21) ** 2


def shares_table(folder, total, parts):
    names = ["frequency", "onoise_spectrum"] + list(parts)
    write_table(folder / "lna_shares.txt", names, [[1e9], [total]] + [[value] for value in parts.values()])


# LNA
def lna_case(folder):
    source = 4 * K * 290 * 50
    # T = 27 C: the source is at 300.15 K, the amplifier adds 1.0 of 290 K noise.
    inoise = math.sqrt(4 * K * 300.15 * 50 + source)
    # Matched but at 1 GHz, where v(rfin) is 2/3 of the EMF.
    write_table(folder / "s11.txt", ["frequency", "v(rfin)", "v(rfin)"], [[0.975e9, 1e9, 1.025e9], [0.5, 2 / 3, 0.5], [0.0] * 3])
    write_table(folder / "lna_noise.txt", ["frequency", "inoise_spectrum"], [[1e9], [inoise]])
    write_table(folder / "lna_margins.txt", ["m3_sat_margin", "m4_sat_margin"], [[2.5], [1.6]])
    # A PMOS at Vds -0.30 V with Vdsat -0.17 V: 130 mV from the triode edge.
    write_table(folder / "lna_ibcg.txt", ["xmpbcg_vds", "xmpbcg_vdsat"], [[-0.30], [-0.17]])
    # A loop gain of 3 with one pole at 1 MHz comes nearest -1 at high frequency: min |1 + T| = 1.
    frequency = np.logspace(3, 10, 141)
    loop = 3 / (1 + 1j * frequency / 1e6)
    write_table(folder / "loop_replica.txt", ["frequency", "loop", "loop"], [frequency, loop.real, loop.imag])
    # Output noise 10 (power 100): M1 9, M2 36, loads 16 + 4, sink 1, source 25, the rest 9.
    shares_table(folder, 10.0, {
        "onoise.m.x1.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8": 3.0,
        "onoise.m.x1.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8.id": 2.9,
        "onoise.m.x1.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8": 6.0,
        "onoise.m.x1.xcore.xlna.xm3.msky130_fd_pr__pfet_01v8": 4.0,
        "onoise.m.x1.xcore.xlna.xm4.msky130_fd_pr__pfet_01v8": 2.0,
        "onoise_r.x1.xcore.xlna.xr2.rbody": 0.6,
        "onoise_r.x1.xcore.xlna.xr2.rhead": 0.8,
        "onoise.m.x1.xtia.xota.xm3.msky130_fd_pr__pfet_01v8": 3.0,
        "onoise_rsource": 5.0,
    })


def test_lna_figures(tmp_path, corner):
    lna_case(tmp_path)
    figures = post.lna(str(tmp_path), Model(), 21, {})
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2))
    # F 2 from the run and 2 from the TIA.
    assert figures["rx_dsb_nf_db"] == pytest.approx(10 * math.log10(4))
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 3))
    assert figures["model_nf_db"] == pytest.approx(3.0)
    assert figures["m4_sat_margin"] == pytest.approx(1.6)
    assert figures["ibcg_sat_margin_mv"] == pytest.approx(130.0)
    assert figures["replica_modulus_margin"] == pytest.approx(1.0, abs=1e-3)
    assert figures["replica_peak_loop_gain"] == pytest.approx(3.0, rel=1e-3)
    assert figures["share_m1_pct"] == pytest.approx(9.0)
    assert figures["share_m2_pct"] == pytest.approx(36.0)
    assert figures["share_loads_pct"] == pytest.approx(20.0)
    assert figures["share_sink_pct"] == pytest.approx(1.0)
    assert figures["share_rest_pct"] == pytest.approx(9.0)


def test_lna_s11_sweep_without_1ghz_fails(tmp_path, corner):
    lna_case(tmp_path)
    write_table(tmp_path / "s11.txt", ["frequency", "v(rfin)", "v(rfin)"], [[0.975e9, 1.025e9], [0.5, 0.5], [0.0, 0.0]])
    with pytest.raises(DataError, match="1e.09 Hz"):
        post.lna(str(tmp_path), Model(), 21, {})


def test_lna_missing_noise_fails(tmp_path, corner):
    write_table(tmp_path / "s11.txt", ["frequency", "v(rfin)", "v(rfin)"], [[1e9], [0.5], [0.0]])
    with pytest.raises(DataError):
        post.lna(str(tmp_path), Model(), 21, {})


def test_lna_shares_without_devices_fail(tmp_path, corner):
    lna_case(tmp_path)
    shares_table(tmp_path, 10.0, {"onoise_rsource": 5.0})
    with pytest.raises(DataError, match="no device noise"):
        post.lna(str(tmp_path), Model(), 21, {})


def test_lna_shares_missing_group_fail(tmp_path, corner):
    lna_case(tmp_path)
    shares_table(tmp_path, 10.0, {"onoise.m.x1.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8": 3.0, "onoise_rsource": 5.0})
    with pytest.raises(DataError, match="m2"):
        post.lna(str(tmp_path), Model(), 21, {})


def test_lna_ibcg_output_in_triode_is_negative(tmp_path, corner):
    lna_case(tmp_path)
    write_table(tmp_path / "lna_ibcg.txt", ["xmpbcg_vds", "xmpbcg_vdsat"], [[-0.148], [-0.194]])
    assert post.lna(str(tmp_path), Model(), 21, {})["ibcg_sat_margin_mv"] == pytest.approx(-46.0)


def test_lna_missing_ibcg_file_fails(tmp_path, corner):
    lna_case(tmp_path)
    (tmp_path / "lna_ibcg.txt").unlink()
    with pytest.raises(DataError, match="lna_ibcg.txt"):
        post.lna(str(tmp_path), Model(), 21, {})


def test_lna_garbled_ibcg_file_fails(tmp_path, corner):
    lna_case(tmp_path)
    (tmp_path / "lna_ibcg.txt").write_text((CASES / "garbled_ibcg.txt").read_text())
    with pytest.raises(DataError, match="unparsed"):
        post.lna(str(tmp_path), Model(), 21, {})


def test_lna_ibcg_of_another_device_fails(tmp_path, corner):
    # The deck measured a device that the netlist does not name as the ibcg output.
    lna_case(tmp_path)
    write_table(tmp_path / "lna_ibcg.txt", ["xmpfeed_vds", "xmpfeed_vdsat"], [[-0.30], [-0.17]])
    with pytest.raises(DataError, match="xmpbcg"):
        post.lna(str(tmp_path), Model(), 21, {})


def test_ibcg_outputs_of_schematic():
    assert post.ibcg_outputs((CASES / "macro_schematic_devices.spice").read_text()) == ["xmpbcg"]


def test_ibcg_outputs_of_drawn_bias():
    # Both pieces, either orientation; the pull-up on the gate line stays out.
    assert post.ibcg_outputs((CASES / "bias_drawn_devices.spice").read_text()) == ["x0", "x2"]


def test_ibcg_margin_takes_the_worst_piece():
    table = {"x0_vds": np.array([-0.30]), "x0_vdsat": np.array([-0.17]),
             "x2_vds": np.array([-0.25]), "x2_vdsat": np.array([-0.17])}
    assert post.ibcg_margin_mv(table, ["x0", "x2"]) == pytest.approx(80.0)


def test_drawn_bias_against_the_schematic_path_fails():
    table = {"xmpbcg_vds": np.array([-0.30]), "xmpbcg_vdsat": np.array([-0.17])}
    devices = post.ibcg_outputs((CASES / "bias_drawn_devices.spice").read_text())
    with pytest.raises(DataError, match="x0, x2 in the netlist"):
        post.ibcg_margin_mv(table, devices)


def test_ibcg_outputs_without_bias_fail():
    with pytest.raises(DataError, match="no bias block"):
        post.ibcg_outputs((CASES / "lna_schematic_devices.spice").read_text())


def test_ibcg_outputs_without_the_device_fail():
    with pytest.raises(DataError, match="no PMOS"):
        post.ibcg_outputs(".subckt bias vdd vss ibcg\nXM1 ibcg g vss vss sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n")


def test_lna_groups_of_schematic():
    groups = post.lna_groups((CASES / "lna_schematic_devices.spice").read_text())
    assert groups == {
        "m1": ["x1.xcore.xlna.xm1."], "m2": ["x1.xcore.xlna.xm2."],
        "loads": ["x1.xcore.xlna.xm3.", "x1.xcore.xlna.xm4."], "sink": ["x1.xcore.xlna.xr2."]}


def test_lna_groups_of_drawn_core():
    # Fingers in either orientation; the dummy, the switch, the replica and R3 stay out.
    groups = post.lna_groups((CASES / "rf_core_drawn_devices.spice").read_text())
    assert groups == {
        "m1": ["x1.xcore.x3.", "x1.xcore.x18."], "m2": ["x1.xcore.x1.", "x1.xcore.x9."],
        "loads": ["x1.xcore.x21.", "x1.xcore.x22."], "sink": ["x1.xcore.x431."]}


def test_lna_groups_without_lna_fail():
    with pytest.raises(DataError, match="neither lna nor rf_core"):
        post.lna_groups(".subckt ota a b\n.ends\n")


# TRIM
def trim_case(folder):
    codes = np.arange(32)
    source = 4 * K * 300.15 * 50
    excess = 4 * K * 290 * 50 * (1.2 + 0.002 * (codes - 21) ** 2)
    write_table(folder / "trim_noise.txt", ["code", "inoise"], [codes, np.sqrt(source + excess)])


def test_trim_figures(tmp_path, corner):
    trim_case(tmp_path)
    figures = post.trim(str(tmp_path), Model(), 11, {})
    assert figures["best_code"] == 21
    assert figures["nf_best_db"] == pytest.approx(10 * math.log10(2.2))
    assert figures["nf_loss_db"] == pytest.approx(10 * math.log10(2.4 / 2.2))
    assert figures["nf_code0_db"] > figures["nf_code31_db"]
    # The stand-in model's NF is 3 dB under at code 21, and 0.1 dB less so at 11.
    assert figures["model_nf_error_db"] == pytest.approx(max(
        abs(3.0 + 0.001 * (code - 21) ** 2 - 10 * math.log10(2.2 + 0.002 * (code - 21) ** 2)) for code in range(32)))


def test_trim_loss_at_best_code_is_zero(tmp_path, corner):
    trim_case(tmp_path)
    assert post.trim(str(tmp_path), Model(), 21, {})["nf_loss_db"] == 0


def test_trim_missing_sweep_fails(tmp_path, corner):
    with pytest.raises(DataError):
        post.trim(str(tmp_path), Model(), 21, {})


def test_trim_short_sweep_fails(tmp_path, corner):
    (tmp_path / "trim_noise.txt").write_text((CASES / "trim_missing_code.txt").read_text())
    with pytest.raises(DataError):
        post.trim(str(tmp_path), Model(), 21, {})


# RECEIVER
TWO_TONE = {"model_tia_two_tone.sp": {"tia_tone": 50e-6}}


def receiver_case(folder, gain_db, idle, active, tau, ripple=0.0, leakage=0.0, second_tau=None, fall=1.0e-6, off=100e-9):
    """The bench's transient: en rises at 50 ns, falls at fall and rises again off later.

    The macro is off at once when en falls; each wake-up settles with its own time constant."""
    t = np.arange(0, 2.05e-6 + 2.5e-12, 5e-12)
    edge, second_edge = 50e-9, fall + off
    first = (t > edge) * (t < fall) * (1 - np.exp(-np.clip(t - edge, 0, None) / tau))
    second = (t > second_edge) * (1 - np.exp(-np.clip(t - second_edge, 0, None) / (second_tau or tau)))
    on = first + second
    supply = idle + (active - idle) * on + 0.5e-3 * on * np.sin(2 * np.pi * 990e6 * t)
    rf = 1e-3 * np.sin(2 * np.pi * 1e9 * t) + leakage * np.cos(2 * np.pi * 1.98e9 * t)
    difference = (1e-3 * 10 ** (gain_db / 20) * np.sin(2 * np.pi * 10e6 * t) + ripple * np.sin(2 * np.pi * 990e6 * t)) * on
    common = 0.45 * on
    en = 1.8 * (np.clip((t - edge) / 100e-12 + 0.5, 0, 1) - np.clip((t - fall) / 100e-12 + 0.5, 0, 1)
                + np.clip((t - second_edge) / 100e-12 + 0.5, 0, 1))
    write_table(folder / "receiver.txt",
                ["time", "v(rfin)", "v(ifp)", "v(ifn)", "v(en)", "i(vsupply)"],
                [t, rf, common + difference / 2, common - difference / 2, en, -supply])


def test_receiver_figures(tmp_path, corner, two_tone_runs):
    two_tone_runs(tmp_path)
    # 10 mV of LO on the IF; 1 mV of second harmonic at the port is 10 log(1e-8 / 1e-3) = -50 dBm.
    receiver_case(tmp_path, 30.0, 0.8e-6, 7.5e-3, 20e-9, ripple=10e-3, leakage=1e-3, second_tau=60e-9)
    figures = post.receiver(str(tmp_path), Model(), 21, TWO_TONE)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.05)
    assert figures["pd_current_ua"] == pytest.approx(0.8, rel=0.01)
    assert figures["power_mw"] == pytest.approx(1.8 * 7.5, rel=0.01)
    # Common mode 0.45 V to within 5 mV takes ln(90) time constants.
    assert figures["wakeup_ns"] == pytest.approx(20 * math.log(90), abs=2)
    assert figures["wakeup_short_power_down_ns"] == pytest.approx(60 * math.log(90), abs=2)
    assert figures["short_power_down_ns"] == pytest.approx(100, abs=0.1)
    assert figures["model_gain_db"] == 29.5
    assert figures["model_error_db"] == pytest.approx(0.5, abs=0.05)
    assert figures["lo_ripple_mv"] == pytest.approx(10.0, rel=0.01)
    assert figures["lo2_at_rfin_dbm"] == pytest.approx(-50.0, abs=0.1)
    assert [figures[f"model_gain_{mhz}mhz_db"] for mhz in (1, 5, 20, 50)] == pytest.approx([30.4, 30.0, 28.5, 25.5])
    # The cubics of the two-tone runs: front 0.816 V EMF, TIA 21.1 uA over 2/pi 18 mS.
    front = math.sqrt(4 / 6)
    tia = math.sqrt(4 / 9e3) / (2 / math.pi * 18e-3)
    assert figures["front_iip3_dbm"] == pytest.approx(10 * math.log10(front**2 / 400 / 1e-3), abs=0.05)
    assert figures["tia_iip3_dbm"] == pytest.approx(10 * math.log10(tia**2 / 400 / 1e-3), abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(10 * math.log10(1 / (front**-2 + tia**-2) / 400 / 1e-3), abs=0.05)


def test_receiver_without_the_tia_tone_fails(tmp_path, corner, two_tone_runs):
    two_tone_runs(tmp_path)
    receiver_case(tmp_path, 30.0, 0.8e-6, 7.5e-3, 20e-9)
    with pytest.raises(DataError, match="tone current"):
        post.receiver(str(tmp_path), Model(), 21, {})


def test_receiver_model_error_is_absolute(tmp_path, corner, two_tone_runs):
    two_tone_runs(tmp_path)
    receiver_case(tmp_path, 29.0, 0.8e-6, 7.5e-3, 20e-9)
    assert post.receiver(str(tmp_path), Model(), 21, TWO_TONE)["model_error_db"] == pytest.approx(0.5, abs=0.05)


def test_receiver_wakeups_in_both_orders(tmp_path, corner, two_tone_runs):
    two_tone_runs(tmp_path)
    receiver_case(tmp_path, 30.0, 0.8e-6, 7.5e-3, 60e-9, second_tau=20e-9)
    figures = post.receiver(str(tmp_path), Model(), 21, TWO_TONE)
    assert figures["wakeup_ns"] == pytest.approx(60 * math.log(90), abs=2)
    assert figures["wakeup_short_power_down_ns"] == pytest.approx(20 * math.log(90), abs=2)


def test_receiver_without_second_edge_fails(tmp_path, corner, two_tone_runs):
    two_tone_runs(tmp_path)
    receiver_case(tmp_path, 30.0, 0.8e-6, 7.5e-3, 20e-9, fall=2.1e-6)
    with pytest.raises(DataError, match="falling crossing"):
        post.receiver(str(tmp_path), Model(), 21, TWO_TONE)


def test_receiver_fall_inside_final_window_fails(tmp_path, corner, two_tone_runs):
    two_tone_runs(tmp_path)
    receiver_case(tmp_path, 30.0, 0.8e-6, 7.5e-3, 20e-9, fall=0.95e-6)
    with pytest.raises(DataError, match="inside the first reception"):
        post.receiver(str(tmp_path), Model(), 21, TWO_TONE)


def test_receiver_second_wakeup_not_settled_fails(tmp_path, corner, two_tone_runs):
    two_tone_runs(tmp_path)
    receiver_case(tmp_path, 30.0, 0.8e-6, 7.5e-3, 20e-9, second_tau=1e-6)
    with pytest.raises(DataError, match="not settled"):
        post.receiver(str(tmp_path), Model(), 21, TWO_TONE)


def test_receiver_missing_supply_column_fails(tmp_path, corner):
    write_table(tmp_path / "receiver.txt", ["time", "v(rfin)"], [[0, 1e-9], [0, 0]])
    with pytest.raises(DataError):
        post.receiver(str(tmp_path), Model(), 21, TWO_TONE)


# TIA LOOP
def test_tia_input_impedance(tmp_path):
    frequency = np.logspace(3, 10, 141)
    loop = 1e3 / (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 3e8)
    write_table(tmp_path / "loop_dm.txt", ["frequency", "loop", "loop"], [frequency, loop.real, loop.imag])
    write_table(tmp_path / "loop_cm.txt", ["frequency", "loop", "loop"], [frequency, loop.real, loop.imag])
    write_table(tmp_path / "zin.txt", ["frequency", "zin", "zin"], [[10e6], [90.0], [120.0]])
    figures = post.tia_loop(str(tmp_path), Model(), 21, {})
    assert figures["zin_10mhz_ohm"] == pytest.approx(150.0)
    assert figures["model_gain_db"] == 29.5
    assert figures["pm_deg"] == pytest.approx(figures["cm_pm_deg"])
