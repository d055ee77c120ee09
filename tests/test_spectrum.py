import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import spectrum  # noqa: E402

FLO = 4.8e9
CARRIER = FLO / 2
STEP = 10e-12


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def output(amplitudes, settle=100e-9):
    time = np.arange(0, settle + spectrum.WINDOW_S + STEP / 2, STEP)
    volts = 0.3 + sum(a * np.cos(2 * np.pi * f * time + 0.4) for f, a in amplitudes.items())
    return {"time": time, "v(out)": volts}


def test_known_power_tone(tmp_path):
    # 0.2 V peak into 100 ohm is 0.2 mW, -6.99 dBm
    write(tmp_path / "chain.txt", output({CARRIER + 4e6: 0.2, CARRIER - 4e6: 0.002, CARRIER: 0.02, CARRIER - 12e6: 0.001}))
    figures = spectrum.chain_figures(spectrum.read_wrdata(tmp_path / "chain.txt"), FLO)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(0.2 ** 2 / 200 / 1e-3), abs=0.01)
    assert figures["sideband_dbc"] == pytest.approx(40.0, abs=0.05)
    assert figures["lo_dbc"] == pytest.approx(20.0, abs=0.05)
    assert figures["cim3_dbc"] == pytest.approx(46.02, abs=0.05)


def test_image_larger_than_wanted_is_negative(tmp_path):
    write(tmp_path / "chain.txt", output({CARRIER + 4e6: 0.01, CARRIER - 4e6: 0.1}))
    figures = spectrum.chain_figures(spectrum.read_wrdata(tmp_path / "chain.txt"), FLO)
    assert figures["sideband_dbc"] == pytest.approx(-20.0, abs=0.05)


def test_baseband_lines(tmp_path):
    time = np.arange(0, 350e-9 + 0.25e-9, 0.5e-9)
    wanted = 400e-6 * np.exp(2j * np.pi * 4e6 * time)
    cim3 = 4e-6 * np.exp(-2j * np.pi * 12e6 * time)
    image = 40e-6 * np.exp(-2j * np.pi * 4e6 * time)
    current = wanted + cim3 + image
    standing = 800e-6
    columns = {"time": time, "i_oip": standing + current.real / 2, "i_oin": standing - current.real / 2,
               "i_oqp": standing + current.imag / 2, "i_oqn": standing - current.imag / 2}
    write(tmp_path / "bbline.txt", columns)
    figures = spectrum.baseband_figures(spectrum.read_wrdata(tmp_path / "bbline.txt"))
    assert figures["bb_tone_ua"] == pytest.approx(400.0, rel=1e-3)
    assert figures["bb_cim3_dbc"] == pytest.approx(40.0, abs=0.05)
    assert figures["bb_image_dbc"] == pytest.approx(20.0, abs=0.05)


def test_swapped_q_moves_the_tone_to_the_image(tmp_path):
    time = np.arange(0, 350e-9 + 0.25e-9, 0.5e-9)
    wanted = 400e-6 * np.exp(2j * np.pi * 4e6 * time)
    columns = {"time": time, "i_oip": wanted.imag, "i_oin": 0 * time, "i_oqp": wanted.real, "i_oqn": 0 * time}
    write(tmp_path / "bbline.txt", columns)
    figures = spectrum.baseband_figures(spectrum.read_wrdata(tmp_path / "bbline.txt"))
    assert figures["bb_image_dbc"] < -100


def test_short_run_fails(tmp_path):
    columns = output({CARRIER + 4e6: 0.2})
    short = {name: values[: len(values) // 3] for name, values in columns.items()}
    write(tmp_path / "chain.txt", short)
    with pytest.raises(spectrum.BadWaveform):
        spectrum.chain_figures(spectrum.read_wrdata(tmp_path / "chain.txt"), FLO)


def test_truncated_file_fails(tmp_path):
    write(tmp_path / "chain.txt", output({CARRIER + 4e6: 0.2}))
    text = (tmp_path / "chain.txt").read_text()
    (tmp_path / "chain.txt").write_text(text[: int(len(text) * 0.9) + 7])
    with pytest.raises(spectrum.BadWaveform):
        spectrum.chain_figures(spectrum.read_wrdata(tmp_path / "chain.txt"), FLO)


def test_garbled_value_fails(tmp_path):
    write(tmp_path / "chain.txt", output({CARRIER + 4e6: 0.2}))
    lines = (tmp_path / "chain.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "chain.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(spectrum.BadWaveform):
        spectrum.read_wrdata(tmp_path / "chain.txt")


def test_missing_file_fails_the_command(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["spectrum.py", "chain"]) == 1


def test_command_reads_the_lo_from_the_file(tmp_path, monkeypatch, capsys):
    columns = output({CARRIER + 4e6: 0.2, CARRIER - 12e6: 0.002})
    columns["lo_hz"] = np.full(len(columns["time"]), FLO)
    write(tmp_path / "chain.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["spectrum.py", "chain"]) == 0
    assert "cim3_dbc = 40.0000" in capsys.readouterr().out


def test_command_without_the_lo_column_fails(tmp_path, monkeypatch):
    write(tmp_path / "chain.txt", output({CARRIER + 4e6: 0.2}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["spectrum.py", "chain"]) == 1


def test_uneven_samples_fail(tmp_path):
    columns = output({CARRIER + 4e6: 0.2})
    columns["time"] = columns["time"] * (1 + 1e-2 * np.sin(np.arange(len(columns["time"]))))
    columns["time"].sort()
    write(tmp_path / "chain.txt", columns)
    with pytest.raises(spectrum.BadWaveform):
        spectrum.chain_figures(spectrum.read_wrdata(tmp_path / "chain.txt"), FLO)
