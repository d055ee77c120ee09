import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import codetable  # noqa: E402

TABLE = ROOT / "bench" / "codetable.csv"


def ideal_tone(amplitude, phase=0.0):
    k = np.arange(codetable.SAMPLES)
    angle = 2 * np.pi * k / codetable.SAMPLES + phase
    return codetable.MIDSCALE + amplitude * np.cos(angle), codetable.MIDSCALE + amplitude * np.sin(angle)


def test_committed_table_lines():
    i_codes, q_codes = codetable.read(TABLE)
    lines = codetable.lines_dbc(i_codes, q_codes)
    assert lines["cim3"] < -50
    assert lines["image"] < -45
    assert lines["lo"] < -45
    assert 6.5 < lines["wanted_codes"] < 7.5


def test_unrounded_tone_has_only_the_wanted_line():
    i_codes, q_codes = ideal_tone(6.5)
    lines = codetable.lines_dbc(i_codes, q_codes)
    assert lines["wanted_codes"] == pytest.approx(6.5)
    assert lines["image"] < -200 and lines["cim3"] < -200


def test_swapped_paths_move_the_tone_to_the_image():
    i_codes, q_codes = codetable.read(TABLE)
    straight = codetable.bins(i_codes, q_codes)
    swapped = codetable.bins(q_codes, i_codes)
    assert swapped[-1] == pytest.approx(straight[1])
    assert swapped[1] == pytest.approx(straight[-1])
    assert swapped[1] < 1e-2 * swapped[-1]


def test_known_third_harmonic():
    # a -3 bin at a quarter of the wanted amplitude is -12.04 dBc
    k = np.arange(codetable.SAMPLES)
    tone = 4 * np.exp(2j * np.pi * k / 8) + 1 * np.exp(-2j * np.pi * 3 * k / 8)
    lines = codetable.lines_dbc(codetable.MIDSCALE + tone.real, codetable.MIDSCALE + tone.imag)
    assert lines["cim3"] == pytest.approx(-12.041, abs=1e-3)
    assert lines["wanted_codes"] == pytest.approx(4.0)


def test_offset_shows_as_lo_line():
    i_codes, q_codes = ideal_tone(6.5)
    lines = codetable.lines_dbc(i_codes + 0.65, q_codes)
    assert lines["lo"] == pytest.approx(-20.0, abs=1e-6)


def test_search_keeps_the_least_amplitude():
    i_codes, q_codes = codetable.search(6.5, phases=1)
    lines = codetable.lines_dbc(i_codes, q_codes)
    assert lines["wanted_codes"] >= 6.25


@pytest.mark.parametrize("text", [
    "k,i,q\n0,1,2\n",
    "k,i,q\n" + "".join(f"{k},{k},{k}\n" for k in range(7)) + "7,16,0\n",
    "i,q\n" + "".join(f"{k},{k}\n" for k in range(8)),
    "k,i,q\n" + "".join(f"{k},x,{k}\n" for k in range(8)),
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        codetable.read(path)


def test_sources_follow_the_table(tmp_path):
    i_codes, q_codes = codetable.read(TABLE)
    path = tmp_path / "codes.spice"
    codetable.write_sources(path, i_codes, q_codes)
    text = path.read_text()
    msb = next(line for line in text.splitlines() if line.startswith("VDI3 "))
    # the MSB of I follows its codes: high for the first two samples, low from the third
    assert [code >> 3 & 1 for code in i_codes[:3]] == [1, 1, 0]
    assert msb.split("PWL(")[1].startswith("0.0000n {vdd} 62.5000n {vdd} 62.6000n 0")
