#!/usr/bin/env python3
"""Line levels of a coherent transient window written by ngspice's wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np

# Run as a script, only tools/ is on the path, so the project root is added for the model package.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.waveform import BadWaveform, read_wrdata  # noqa: E402

LOAD_OHM = 100.0
FBB = 4e6
WINDOW_S = 250e-9
SETTLE_S = 100e-9


def coherent_window(time, window=WINDOW_S, settle=SETTLE_S):
    """Indices of the last whole window of uniform samples, its end point left out. The run must
    start at zero and hold the settling time ahead of the window, so a cut-off file fails."""
    step = np.diff(time)
    if time[0] != 0 or time[-1] < (settle + window) * (1 - 1e-6):
        raise BadWaveform(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not 0 to {settle + window:.4g} s")
    if len(step) < 16 or np.any(step <= 0):
        raise BadWaveform("the time column does not rise")
    if np.max(np.abs(step - step.mean())) > 1e-3 * step.mean():
        raise BadWaveform("the samples are not evenly spaced; linearize the run first")
    count = int(round(window / step.mean()))
    if count < 16 or count > len(time) - 1:
        raise BadWaveform(f"the run holds {time[-1] - time[0]:.4g} s, shorter than the {window:.4g} s window")
    return slice(len(time) - 1 - count, len(time) - 1)


def line(time, values, frequency):
    """Complex amplitude (peak) of one line over a coherent window."""
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * time))


def power_dbm(peak_volts, load=LOAD_OHM):
    watts = abs(peak_volts) ** 2 / (2 * load)
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def dbc(wanted, other):
    return 20 * math.log10(abs(wanted) / abs(other)) if abs(other) > 0 else math.inf


def chain_figures(columns, flo):
    """Wanted, image, LO and counter-IM3 lines of the output, from the differential output voltage."""
    if "time" not in columns or "v(out)" not in columns:
        raise BadWaveform("the chain file needs the columns time and v(out)")
    time = columns["time"]
    part = coherent_window(time)
    carrier = flo / 2
    time, out = time[part], columns["v(out)"][part]
    out = out - out.mean()
    wanted = line(time, out, carrier + FBB)
    return {
        "pout_dbm": power_dbm(wanted),
        "sideband_dbc": dbc(wanted, line(time, out, carrier - FBB)),
        "lo_dbc": dbc(wanted, line(time, out, carrier)),
        "cim3_dbc": dbc(wanted, line(time, out, carrier - 3 * FBB)),
    }


def baseband_figures(columns):
    """Lines of the complex transconductor current I + jQ at +fBB, -fBB, -3fBB and DC."""
    needed = ["time", "i_oip", "i_oin", "i_oqp", "i_oqn"]
    if any(name not in columns for name in needed):
        raise BadWaveform("the baseband file needs the columns " + " ".join(needed))
    time = columns["time"]
    part = coherent_window(time)
    time = time[part]
    complex_current = (columns["i_oip"][part] - columns["i_oin"][part]) + 1j * (columns["i_oqp"][part] - columns["i_oqn"][part])

    def complex_line(frequency):
        return np.mean(complex_current * np.exp(-2j * np.pi * frequency * time))

    wanted = complex_line(FBB)
    return {
        "bb_tone_ua": 1e6 * abs(wanted),
        "bb_image_dbc": dbc(wanted, complex_line(-FBB)),
        "bb_cim3_dbc": dbc(wanted, complex_line(-3 * FBB)),
        "bb_dc_dbc": dbc(wanted, complex_line(0.0)),
    }


def main(argv):
    if len(argv) != 2 or argv[1] not in ("chain", "bbline"):
        print("usage: spectrum.py chain|bbline  (reads $SIGNOFF_DIR/NAME.txt)", file=sys.stderr)
        return 2
    name = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = read_wrdata(folder / f"{name}.txt")
        if name == "chain":
            if "lo_hz" not in columns:
                raise BadWaveform("the chain file needs the column lo_hz, the deck's LO frequency")
            figures = chain_figures(columns, float(columns["lo_hz"][0]))
        else:
            figures = baseband_figures(columns)
    except BadWaveform as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
