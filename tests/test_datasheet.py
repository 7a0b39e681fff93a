import pytest

from tuprx import datasheet
from tuprx.wrdata import DataError


# PRINTED FIGURES
def test_printed_figures(tmp_path):
    (tmp_path / "command.log").write_text("visited: 11,19,24\ncode = 15\ngain_db = 35.3901\nlo2_at_rfin_dbm = -45.1417\n")
    assert datasheet.printed(tmp_path) == {"code": 15.0, "gain_db": 35.3901, "lo2_at_rfin_dbm": -45.1417}


@pytest.mark.parametrize("text", ["gain_db = 35.3x\n", "gain_db = nan\n", "visited: 1,2\n", ""])
def test_printed_garbled_or_empty_fails(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(DataError):
        datasheet.printed(tmp_path)


def test_printed_missing_log_fails(tmp_path):
    with pytest.raises(DataError):
        datasheet.printed(tmp_path)


def test_figure_missing_name_fails(tmp_path):
    (tmp_path / "command.log").write_text("code = 15\n")
    with pytest.raises(DataError, match="no gain_db"):
        datasheet.figure(tmp_path, "gain_db")


# ROWS
SPECS = {
    "gain": {"name": "gain", "about": "Gain", "min": 25, "unit": "dB"},
    "nf": {"name": "nf", "about": "NF", "max": 5.5, "unit": "dB"},
}


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_spread_in_either_order(order):
    values = {1: ("ss_hot", 33.7), 2: ("tt", 35.4), 3: ("ff_cold", 36.3)}
    table = [("gain", *values[index], "dB") for index in order]
    least, typical, greatest = datasheet.spread(table, "gain")
    assert least == ("ss_hot", 33.7)
    assert typical == 35.4
    assert greatest == ("ff_cold", 36.3)


def test_figure_table_marks_a_miss_at_the_limits_end():
    table = [("gain", "tt", 35.4, "dB"), ("gain", "ss_hot", 24.9, "dB"), ("nf", "tt", 4.2, "dB"), ("nf", "ff_hot", 5.1, "dB")]
    text = datasheet.figure_table(table, SPECS, ["gain", "nf"], "a run")
    gain, nf = [line for line in text.splitlines() if line.startswith("| Gain") or line.startswith("| NF")]
    assert "| missed |" in gain and "ss_hot, tt" in gain
    assert "| met |" in nf and "| 4.20 | 4.20 | 5.10 |" in nf
    assert text.endswith("Run: a run.")


def test_figure_table_range_row_missed_at_either_end():
    specs = {"code": {"name": "code", "about": "Code", "min": 1, "max": 30, "unit": "code"}}
    for values in ([5.0, 31.0], [0.0, 19.0]):
        table = [("code", where, value, "code") for where, value in zip(("tt", "ss_hot"), values)]
        row = datasheet.figure_table(table, specs, ["code"], "a run").splitlines()[2]
        assert "| missed |" in row
    table = [("code", "tt", 19.0, "code"), ("code", "ss_hot", 5.0, "code")]
    assert "| 5 | 19 | 19 |" in datasheet.figure_table(table, specs, ["code"], "a run").splitlines()[2]


def test_figure_table_keeps_a_pipe_in_a_row_inside_its_cell():
    specs = {"margin": {"name": "margin", "about": "Margin, |Vds| - |Vdsat|", "min": 100, "unit": "mV"}}
    row = datasheet.figure_table([("margin", "tt", 392.0, "mV")], specs, ["margin"], "a run").splitlines()[2]
    assert row.startswith("| Margin, \\|Vds\\| - \\|Vdsat\\| |")
    assert len(row.replace("\\|", "").split("|")) == 11


def test_figure_table_row_without_figure_says_so():
    text = datasheet.figure_table([("gain", "tt", 30.0, "dB")], SPECS, ["gain", "nf"], "a run")
    assert "not measured" in [line for line in text.splitlines() if line.startswith("| NF")][0]


def test_values_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,3x,dB,schematic\n")
    with pytest.raises(DataError, match="unparsed"):
        datasheet.values(path)


# AREA
def test_device_area_by_hand():
    text = (".subckt cell a b\n"
            "XM1 a b c d sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1 mult=2 m=2\n"
            "xc1 a b sky130_fd_pr__cap_mim_m3_1 W=20 L=10 MF=1 m=1\n"
            "xr1 a b c sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1\n"
            "vdd a 0 1.8\n.ends\n")
    # MOS 2 x 10 x (0.5 + 0.6) = 22, MIM 200, poly 14.1
    assert datasheet.device_area(text) == pytest.approx(22 + 200 + 14.1)


# DOCUMENTS
def test_fill_replaces_only_its_part(tmp_path):
    path = tmp_path / "doc.md"
    begin, end = datasheet.BEGIN.format("figures"), datasheet.END.format("figures")
    path.write_text(f"head\n{begin}\nold\n{end}\ntail\n")
    datasheet.fill(path, "figures", "new")
    assert path.read_text() == f"head\n{begin}\nnew\n{end}\ntail\n"


def test_fill_without_markers_fails(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text("no markers\n")
    with pytest.raises(DataError, match="no single generated part"):
        datasheet.fill(path, "figures", "new")
