import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gaintable  # noqa: E402

TABLE = ROOT / "design" / "gaintable.csv"


def test_words_pack_mw_rl_dt_from_the_top_bit(tmp_path):
    output = tmp_path / "gaintable.hex"
    subprocess.run([sys.executable, str(ROOT / "tools" / "txctl_table.py"), str(TABLE), str(output)], check=True)
    words = [int(line, 16) for line in output.read_text().split()]
    table = gaintable.read(TABLE)
    assert len(words) == len(table)
    for word, entry in zip(words, table):
        assert word >> 4 == 4 * entry["mw2"] + 2 * entry["mw1"] + entry["mw0"]
        assert word >> 2 & 3 == 2 * entry["rl1"] + entry["rl0"]
        assert word & 3 == 2 * entry["dt1"] + entry["dt0"]


def test_unreadable_table_stops_the_writer(tmp_path):
    broken = tmp_path / "broken.csv"
    broken.write_text("setting,mw2\n0,1\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "txctl_table.py"), str(broken),
                             str(tmp_path / "out.hex")], capture_output=True, text=True)
    assert result.returncode != 0
