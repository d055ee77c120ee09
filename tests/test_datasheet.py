import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/datasheet"


def generate(signoff, out):
    return subprocess.run([sys.executable, str(ROOT / "tools/datasheet.py"), "--signoff", str(signoff), "--out", str(out)],
                          capture_output=True, text=True, timeout=300)


def result_rows(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("| `"):
            cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
            if len(cells) == 10:
                rows[cells[0].strip("`")] = cells
    return rows


@pytest.fixture(scope="module")
def datasheet(tmp_path_factory):
    out = tmp_path_factory.mktemp("datasheet")
    run = generate(CASE, out)
    assert run.returncode == 0, run.stderr
    return (out / "datasheet.md").read_text(), out


# RESULTS TABLE

def test_least_typical_greatest(datasheet):
    rows = result_rows(datasheet[0])
    assert rows["pout"][3:6] == ["-2", "-0.5", "1"]
    assert rows["div_start"][3:6] == ["0.4", "0.8", "0.9"]
    assert rows["core_dc_error"][3:6] == ["-2", "-1.5 to 1.4", "1.9"]


def test_source(datasheet):
    rows = result_rows(datasheet[0])
    expected = {
        "pout": "extracted layout",
        "core_dc_error": "extracted layout",
        "div_start": "schematic",
        "irr": "model",
        "logic_bench": "RTL",
        "flow_violations": "routed layout",
    }
    assert {name: rows[name][9] for name in expected} == expected


def test_rows_not_run(datasheet):
    rows = result_rows(datasheet[0])
    assert rows["pout"][7] == "met"
    assert rows["irr"][7] == "not run"
    assert rows["evm"][7] == "not run (stretch)"
    # a row that no open item names gives the run's own reason; one that is listed gives its entry
    assert "| `evm` | no value in the run |" in datasheet[0]
    assert "| `irr` | " in datasheet[0]


# GAIN TABLE AND PICTURES

def test_gain_table(datasheet):
    text, out = datasheet
    assert "| 0 | 000 | 11 | 01 | -27.5 | -30.00 | -31.00 |" in text
    assert "| 4 to 5 | 2.5 | 3.00 | 4.00 |" in text
    assert "the gain bench's logs at ss_hot_bcs, ss_cold, ff_cold" in text
    assert (out / "gain_by_corner.png").stat().st_size > 0
    assert "80,000 um2" in text


def test_missing_pieces_are_written(datasheet):
    text, out = datasheet
    assert "The output spectrum at tt is missing from this run" in text
    assert not (out / "spectrum_tt.png").exists()


# FAILURES

def test_missing_values_fail(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run/bbcore/spec/values.csv").unlink()
    run = generate(tmp_path / "run", tmp_path / "out")
    assert run.returncode != 0
    assert "values.csv is missing" in run.stderr


def test_missing_corner_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    values = tmp_path / "run/elmtx/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("pout,ss_cold")))
    run = generate(tmp_path / "run", tmp_path / "out")
    assert run.returncode != 0
    assert "pout but not at ss_cold" in run.stderr
