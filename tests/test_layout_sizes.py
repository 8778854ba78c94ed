import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("rgc_core_layout", ROOT / "layout" / "rgc_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def netlists(root=ROOT):
    return [str(root / path) for path in layout.NETLISTS]


def copy_circuits(tmp_path, edit):
    """The core's netlists under tmp_path/circuits, with gain2.spice passed through edit."""
    (tmp_path / "circuits").mkdir()
    for path in layout.NETLISTS:
        shutil.copy(ROOT / path, tmp_path / path)
    gain2 = tmp_path / "circuits" / "gain2.spice"
    gain2.write_text(edit(gain2.read_text()))
    return netlists(tmp_path)


def test_sizes_and_nets_come_from_the_netlists():
    devices, ports = layout.read_devices(netlists())
    m1 = devices["M1p"]
    assert (m1["kind"], m1["w"], m1["l"], m1["ng"], m1["count"]) == ("nmos", 96, 0.2, 12, 2)
    assert m1["nets"][:3] == ("d1p", "g1p", "inp")
    assert devices["M2n"]["w"] == 135.6 and devices["M2n"]["nets"][0] == "d2n"
    assert (devices["Rt"]["kind"], devices["Rt"]["l"], devices["Rt"]["half"]) == ("rhigh", 23.06, "")
    assert (devices["CCp"]["w"], devices["CCp"]["l"]) == (25.8, 25.8)
    assert ports[:4] == ["inp", "inn", "bp", "bn"] and ports[-2:] == ["vdd", "vss"]
    layout.check_floorplan(devices)


def test_garbled_line_raises():
    paths = netlists()
    paths[1] = str(CASES / "layout_garbled.spice")
    with pytest.raises(layout.NetlistError, match=r"layout_garbled.spice:3: cannot read w=10,5u"):
        layout.read_devices(paths)


def test_netlist_device_without_layout_entry_raises(tmp_path):
    extra = "XRX fb d1 vss rppd w=1u l=1u\n.ends gain2"
    paths = copy_circuits(tmp_path, lambda text: text.replace(".ends gain2", extra))
    with pytest.raises(layout.NetlistError, match="RXp has no entry"):
        layout.read_devices(paths)


def without_rf(text):
    return "".join(line for line in text.splitlines(True) if not line.startswith("XRF"))


def test_layout_entry_without_netlist_device_fails_the_build(tmp_path):
    paths = copy_circuits(tmp_path, without_rf)
    with pytest.raises(layout.NetlistError, match="for RFp RFn"):
        layout.read_devices(paths)
    r = subprocess.run([sys.executable, str(ROOT / "layout" / "rgc_core.py")], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 1 and "rgc_core: no device" in r.stderr
    assert not (tmp_path / "build").exists()
