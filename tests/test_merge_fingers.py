import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import merge  # noqa: E402


def devices_of(lines):
    kept, devices, dropped, fingers = merge(lines)
    return kept, {line.split()[0]: line.split() for line in devices}, dropped, fingers


def test_fingers_merge_with_their_junctions():
    lines = (ROOT / "tests/cases/fingers.spice").read_text().splitlines()
    kept, devices, dropped, fingers = devices_of(lines)
    assert (dropped, fingers) == (1, 4)
    output = dict(word.split("=") for word in devices["X0"][6:])
    assert devices["X0"][1:5] == ["OUT", "IN", "VSS", "VSS"]
    assert output["ng"] == "2" and float(output["w"]) == pytest.approx(8e-6)
    assert float(output["ad"]) == pytest.approx(4e-12) and float(output["as"]) == pytest.approx(2e-12)
    assert float(output["pd"]) == pytest.approx(20e-6) and float(output["ps"]) == pytest.approx(10e-6)
    diode = dict(word.split("=") for word in devices["X2"][6:])
    assert diode["ng"] == "2"
    assert any(line.startswith("Cw0") for line in kept) and any(line.startswith("X5") for line in kept)


def test_a_multiplied_device_is_refused():
    with pytest.raises(ValueError):
        merge(["X0 A B C D sg13_lv_nmos w=1u l=1u m=2"])


def test_a_file_without_a_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    run = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(empty), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
