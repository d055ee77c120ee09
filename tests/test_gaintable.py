import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gaintable  # noqa: E402

TABLE = ROOT / "design" / "gaintable.csv"


def test_table_spans_and_orders():
    table = gaintable.read(TABLE)
    nominal = [entry["nominal_db"] for entry in table]
    assert len(table) >= 9
    assert max(nominal) - min(nominal) >= 24
    assert all(high > low for low, high in zip(nominal, nominal[1:]))


def test_mirror_units_follow_the_pins():
    table = gaintable.read(TABLE)
    top = table[-1]
    assert gaintable.mirror_units(top) == 8
    assert gaintable.mirror_units(table[0]) == 1


def test_committed_bench_is_current():
    assert (ROOT / "bench" / "gain.spice").read_text() == gaintable.deck(gaintable.read(TABLE))


def test_bench_judges_each_step_against_its_nominal():
    table = gaintable.read(TABLE)
    text = gaintable.deck(table)
    assert "let error0 = abs(step0 - (3.5))" in text
    assert "let error9 = abs(step9 - (2))" in text
    assert text.count("tran 4p") == len(table)


@pytest.mark.parametrize("text", [
    "setting,mw2,mw1,mw0,rl1,rl0,dt1,dt0\n0,0,0,0,0,0,1,1\n",
    "setting,mw2,mw1,mw0,rl1,rl0,dt1,dt0,nominal_db\n0,0,0,0,0,0,1,1,x\n",
    "setting,mw2,mw1,mw0,rl1,rl0,dt1,dt0,nominal_db\n0,0,0,2,0,0,1,1,0\n",
    "setting,mw2,mw1,mw0,rl1,rl0,dt1,dt0,nominal_db\n1,0,0,0,0,0,1,1,0\n",
    "setting,mw2,mw1,mw0,rl1,rl0,dt1,dt0,nominal_db\n0,0,0,0,0,0,1,1\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        gaintable.read(path)
