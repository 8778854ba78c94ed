import subprocess
import sys

import numpy as np
import pytest

from dhara import records

CURRENT = np.arange(-80e-6, 100.01e-6, 0.5e-6)


def tanh_node(swing, scale, balance):
    """A stage that saturates at +-swing, with small-signal gain swing/scale at its balance point.
    Its 1 dB window lies at +-0.6125 scale about the balance point (tanh(x)/x = 10^(-1/20))."""
    return swing * np.tanh((CURRENT - balance) / scale)


def write(tmp_path, x2, lop, out, name="transfer.dat"):
    path = tmp_path / name
    np.savetxt(path, np.column_stack([CURRENT, x2, CURRENT, lop, CURRENT, out]))
    return path


def test_known_balance_gain_and_window():
    node = records.node_transfer(CURRENT, tanh_node(0.2, 25e-6, -4e-6))
    assert node["zero_ua"] == pytest.approx(-4, abs=0.01)
    assert node["gain_kohm"] == pytest.approx(0.2 / 25e-6 * 1e-3, rel=1e-3)
    assert node["low_ua"] == pytest.approx(-4 - 0.6125 * 25, abs=0.1)
    assert node["high_ua"] == pytest.approx(-4 + 0.6125 * 25, abs=0.1)
    assert node["offset_mv"] == pytest.approx(200 * np.tanh(4 / 25), rel=1e-3)
    assert node["full_mv"] == pytest.approx(200, rel=5e-3)


def test_inverting_node_and_linear_node():
    node = records.node_transfer(CURRENT, -tanh_node(0.2, 25e-6, 3e-6))
    assert node["gain_kohm"] < 0
    assert node["zero_ua"] == pytest.approx(3, abs=0.01)
    assert node["high_ua"] == pytest.approx(3 + 0.6125 * 25, abs=0.1)

    line = records.node_transfer(CURRENT, -2.7e3 * (CURRENT - 1e-6))
    assert line["low_ua"] is None and line["high_ua"] is None and line["full_mv"] is None
    assert records.margin_ua(line, CURRENT) == pytest.approx(78.5)


def test_margin_picks_the_worse_level_in_both_orders():
    inside = records.node_transfer(CURRENT, tanh_node(0.2, 25e-6, 10e-6))        # window -5.3 to 25.3 uA
    assert records.margin_ua(inside, CURRENT) == pytest.approx(10 + 15.31 - 21.5, abs=0.1)
    toward_one = records.node_transfer(CURRENT, tanh_node(0.2, 25e-6, -6e-6))
    toward_zero = records.node_transfer(CURRENT, tanh_node(0.2, 25e-6, 30e-6))
    assert records.margin_ua(toward_one, CURRENT) == pytest.approx(-6 + 15.31 - 21.5, abs=0.1)
    assert records.margin_ua(toward_zero, CURRENT) == pytest.approx(2.5 - (30 - 15.31), abs=0.1)


def test_stage_offsets_add_up(tmp_path):
    path = write(tmp_path, -tanh_node(0.5, 200e-6, -3e-6), tanh_node(0.4, 45e-6, -4e-6), tanh_node(0.17, 20e-6, -4.5e-6))
    r = subprocess.run([sys.executable, "-m", "dhara.records", "transfer", str(path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    figures = dict(line.split(" = ") for line in r.stdout.splitlines())
    f = {key: float(value) for key, value in figures.items()}
    assert f["x2_zero_ua"] == pytest.approx(-3, abs=0.01)
    assert records.own_offset(f, "lop", "x2") == pytest.approx(-1, abs=0.02)
    assert records.own_offset(f, "out", "lop") == pytest.approx(-0.5, abs=0.02)
    assert f["out_one_level_mv"] == pytest.approx(170 * np.tanh(26 / 20), rel=1e-3)


def test_stage_gains():
    gains = records.stage_gains({"x2_mean_gain_kohm": -2.7, "lop_mean_gain_kohm": 8.1, "out_mean_gain_kohm": 6.48})
    assert gains["gain2"] == pytest.approx(2.7)
    assert gains["lshift"] == pytest.approx(3.0)
    assert gains["cml_buf"] == pytest.approx(0.8)


def test_bad_records_fail(tmp_path):
    stuck = write(tmp_path, -tanh_node(0.5, 200e-6, 0), tanh_node(0.4, 45e-6, 0), 0.1 + 0 * CURRENT, "stuck.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 0 1 0 1\n1 x 1 2 1 2\n")
    short = tmp_path / "short.dat"
    np.savetxt(short, np.zeros((5, 4)))
    for path in (stuck, garbled, short, tmp_path / "none.dat"):
        r = subprocess.run([sys.executable, "-m", "dhara.records", "transfer", str(path)], capture_output=True)
        assert r.returncode != 0
    with pytest.raises(records.RecordError):
        records.node_transfer(CURRENT, np.cos(CURRENT / 20e-6))


def test_figures_from_logs(tmp_path):
    (tmp_path / "run.log").write_text("z10                 =  7.638632e+01\nzmax = 7.6e+01 at= 2.1e+07\n"
                                      "No. of Data Rows : 361\nname = 1.2.3\n")
    (tmp_path / "post.log").write_text("open_mv = 110\nbit_errors = 0\n")
    f = records.read_figures(tmp_path)
    assert f == {"z10": pytest.approx(76.38632), "zmax": 76.0, "open_mv": 110.0, "bit_errors": 0.0}


def test_splice(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("# Title\n\n<!-- records:a -->\nold\n<!-- records:end -->\n\ntext\n")
    records.splice(doc, {"a": "| new |"})
    assert doc.read_text() == "# Title\n\n<!-- records:a -->\n| new |\n<!-- records:end -->\n\ntext\n"
    with pytest.raises(records.RecordError):
        records.splice(doc, {"b": "x"})
