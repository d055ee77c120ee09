import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class BadWaveform(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    """The abscissa that a deck asks for: its point count and its first and last value."""
    points: int
    first: float
    last: float

    @classmethod
    def decade(cls, per_decade, start, stop):
        return cls(round(per_decade * math.log10(stop / start)) + 1, float(start), float(stop))

    @classmethod
    def linear(cls, step, stop, start=0.0):
        return cls(round((stop - start) / step) + 1, float(start), float(stop))

    def check(self, path, abscissa):
        abscissa = np.real(abscissa)
        if len(abscissa) != self.points:
            raise BadWaveform(f"{path} holds {len(abscissa)} points where the deck asked for {self.points}, "
                              f"so it was cut off or written by another run")
        tolerance = 1e-6 * max(abs(self.first), abs(self.last))
        if abs(abscissa[0] - self.first) > tolerance or abs(abscissa[-1] - self.last) > tolerance:
            raise BadWaveform(f"{path} spans {abscissa[0]:.6g} to {abscissa[-1]:.6g} where the deck asked for "
                              f"{self.first:.6g} to {self.last:.6g}")


def read_wrdata(path, sweep=None):
    """Columns by name from a file written with wr_singlescale and wr_vecnames, checked against the
    sweep that the deck asked for when one is given. ngspice writes a complex vector as two columns
    under one name, which come back as one complex column."""
    path = Path(path)
    if not path.exists():
        raise BadWaveform(f"{path} is missing")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise BadWaveform(f"{path} ends in the middle of a line, so it was cut off")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadWaveform(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BadWaveform(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BadWaveform(f"{path}:{number}: a value is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BadWaveform(f"{path}: a value is not finite")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise BadWaveform(f"{path}: the column {name} appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    if sweep is not None:
        sweep.check(path, data[:, 0])
    return columns


def read_ac_response(path, name, sweep):
    """Frequency and complex response of one vector of an AC run."""
    columns = read_wrdata(path, sweep)
    name = name.lower()
    if "frequency" not in columns or name not in columns:
        raise BadWaveform(f"{path}: the AC file needs the columns frequency and {name}")
    frequency = np.real(columns["frequency"])
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BadWaveform(f"{path}: the frequency column does not rise from above 0 Hz")
    response = columns[name]
    if not np.iscomplexobj(response):
        raise BadWaveform(f"{path}: {name} is real, so its phase was not written")
    return frequency, response
