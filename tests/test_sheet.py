import json

import pytest

from dhara import sheet

CONFIG = """
[[spec]]
name = "zt_10mhz"
figure = "ac.zt_dbohm"
about = "Differential transimpedance at 10 MHz"

[[spec]]
name = "model_bw"
figure = "model.bw_error_pct"
about = "Model bandwidth against the transistors, relative error"

[[spec]]
name = "eye_1g25"
figure = "eye1g25.open_mv"
about = "Eye at 1.25 Gb/s (stretch)"
"""
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance at 10 MHz | at least 72 | 75.06 | dBohm | ss_hot | 75.06 | 76.99 | met |
| Model bandwidth against the transistors, relative error | at most 10 | 3.8 | % | ss_hot | 3.2 | 3.8 | met |
| Eye at 1.25 Gb/s (stretch) | at least 25 | 99 | mV | ss_hot | 99 | 126 | met (stretch) |
"""


def make_run(tmp_path, table=TABLE):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "netlists").mkdir()
    (run / "spec" / "table.md").write_text(table)
    for name in ("rgc_core.spice", "lshift.schematic.spice", "bias.schematic.spice"):
        (run / "netlists" / name).write_text("*\n")
    config = tmp_path / "c.toml"
    config.write_text(CONFIG)
    return run, config


def test_results_name_each_netlist(tmp_path):
    run, config = make_run(tmp_path)
    lines = sheet.results_table(run, config).splitlines()
    assert lines[0].endswith("Status | Netlist |")
    assert lines[2].endswith("| rgc_core extracted; bias, lshift schematic |")
    assert lines[3].endswith("| model, fitted to the run's blocks |")
    assert lines[4].endswith("| met (stretch) | rgc_core extracted; bias, lshift schematic |")


def test_results_refuse_unknown_rows_and_missing_tables(tmp_path):
    run, config = make_run(tmp_path, TABLE.replace("Differential", "Single-ended"))
    with pytest.raises(sheet.SheetError, match="in no configuration"):
        sheet.results_table(run, config)
    (run / "spec" / "table.md").unlink()
    with pytest.raises(sheet.SheetError, match="cannot read"):
        sheet.results_table(run, config)


def test_fill_needs_its_markers(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text("a\n" + sheet.BEGIN.format(name="results") + "\nold\n"
                   + sheet.END.format(name="results") + "\nb\n")
    sheet.fill(doc, "results", "new")
    text = doc.read_text()
    assert "new" in text and "old" not in text and text.endswith("b\n")
    with pytest.raises(sheet.SheetError, match="no markers"):
        sheet.fill(doc, "model parameters", "x")


def test_poles_are_written_once_a_pair():
    assert sheet._hz([[-2.3e9, 0], [-8.2e8, -8.9e8], [-8.2e8, 8.9e8]]) == "2.3, 0.82 ± j0.89"
    assert sheet._hz([]) == "none"


def test_model_table_refuses_a_short_file(tmp_path):
    path = tmp_path / "run" / "spec" / "model" / "tt"
    path.mkdir(parents=True)
    (path / "model.json").write_text(json.dumps({"parameters": {}, "report": {}}))
    with pytest.raises(sheet.SheetError, match="has no"):
        sheet.model_table(sheet.load_models(tmp_path / "run", ["tt"]))
    (path / "model.json").write_text("{")
    with pytest.raises(sheet.SheetError):
        sheet.load_models(tmp_path / "run", ["tt"])
