import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.parameters import BlockParameters
from model.waveform import BadWaveform, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

MIRROR_WIDTHS = (0, 1, 3, 7)
NOISE_BAND_HZ = (100e3, 3e6)
# Mixer cases: differential DC steps at the diodes in uA, I positive and Q negative. 140 uA is the
# tone's peak (6.96 codes of 20 uA).
TONE_STEP_UA = 140.0
NOMINAL_STEPS = [0.0, TONE_STEP_UA, 1.2 * TONE_STEP_UA, -TONE_STEP_UA]
SAMPLE_STEPS = [0.0, TONE_STEP_UA, -TONE_STEP_UA]
NOMINAL_RUN = (11e-9, 8, 2e-12)  # stop, periods in the window, largest step
SAMPLE_RUN = (4.5e-9, 5, 3e-12)
SAMPLE_CODE_PAIRS = [(1, 14), (7, 8), (14, 1)]

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(?i)(^error|\berror:|timestep too small|transient op|"
                     r"measure.*fail|fail.*measure|no such vector|not found|aborted)")


class RunError(RuntimeError):
    pass


@dataclass
class Context:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    sample: int | None

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise RunError("not run by signoff: " + ", ".join(missing) + " unset")
        seed = os.environ.get("SIGNOFF_SEED", "")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                   float(os.environ["SIGNOFF_VDD"]), int(seed) if seed else None)


# SIMULATION

def simulate(context, name, **tokens):
    """Run one deck of model/decks and return the figures that it printed."""
    lines = (DECKS / f"{name}.spice").read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    for token, value in tokens.items():
        body = body.replace(f"${token}", str(value))
    deck = f"{lines[0]}\n.include {context.header}\n.include {context.netlist}\n{body}\n"
    path = context.folder / f"{name}.sp"
    path.write_text(deck)

    result = subprocess.run(["ngspice", "-b", path.name], cwd=context.folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (context.folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit status {result.returncode}"
        raise RunError(f"{name} run failed ({detail}), see {name}.log")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def columns(context, filename, needed):
    try:
        data = read_wrdata(context.folder / filename)
    except BadWaveform as error:
        raise RunError(str(error)) from None
    absent = [name for name in needed if name not in data]
    if absent:
        raise RunError(f"{filename} lacks the columns {' '.join(absent)}")
    return data


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise RunError(f"no samples between {start:.4g} and {stop:.4g} s")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


# CORE: DC TRANSFER PER CODE

def code_currents(context, pairs):
    """Quad currents of each path at the given (I, Q) code pairs; a code left out stays NaN."""
    lines = []
    for index, (code_i, code_q) in enumerate(pairs):
        lines += [f"let code_i_{index} = {code_i}", f"let code_q_{index} = {code_q}"]
    figures = simulate(context, "core", PAIRS="\n".join(lines),
                       INDICES=" ".join(str(index) for index in range(len(pairs))))
    currents = {"i": np.full(16, np.nan), "q": np.full(16, np.nan)}
    for index, codes in enumerate(pairs):
        for path, code in zip(("i", "q"), codes):
            name = f"current_{path}_{index}"
            if name not in figures:
                raise RunError(f"the core run printed no {name}")
            currents[path][code] = figures[name]
    return currents["i"], currents["q"]


# FILTER AND NOISE

def filter_responses(context):
    simulate(context, "filter")
    responses = {}
    for width in MIRROR_WIDTHS:
        data = columns(context, f"filter_w{width}", ["frequency", "re_i", "im_i", "re_q", "im_q"])
        responses[width] = (np.real(data["frequency"]), data["re_i"] + 1j * data["im_i"],
                            data["re_q"] + 1j * data["im_q"])
    noise = {}
    for path in ("i", "q"):
        data = columns(context, f"noise_{path}.txt", ["frequency", "onoise_spectrum"])
        frequency, density = data["frequency"], data["onoise_spectrum"]
        band = (frequency >= NOISE_BAND_HZ[0]) & (frequency <= NOISE_BAND_HZ[1])
        noise[path] = float(np.sqrt(np.mean(density[band] ** 2)))
    return responses, noise


# DIVIDER, MIXER AND DRIVER

def mixer_lines(context, steps, run):
    """Phasors of the carrier line at the driver input and the load, and the quad currents, for
    each DC step at the diodes."""
    stop_s, periods, step_s = run
    lines = []
    for index, step in enumerate(steps):
        lines.append(f"let bbi_{index} = {max(step, 0) * 1e-6:g}")
        lines.append(f"let bbq_{index} = {max(-step, 0) * 1e-6:g}")
    figures = simulate(context, "mixer", STEPS="\n".join(lines), TSTOP=f"{stop_s:g}", PERIODS=periods,
                       TSTEP=f"{step_s:g}", INDICES=" ".join(str(index) for index in range(len(steps))))
    cases = []
    for index, step in enumerate(steps):
        keys = [f"{name}_{index}" for name in
                ("in_re", "in_im", "out_re", "out_im", "idc", "qdc", "lo_pp", "lo_re", "lo_im")]
        absent = [key for key in keys if key not in figures]
        if absent:
            raise RunError("the mixer run printed no " + ", ".join(absent))
        value = {key.rsplit("_", 1)[0]: figures[key] for key in keys}
        if value["lo_pp"] < 0.4:
            raise RunError(f"divider output has {value['lo_pp']:.3f} V peak to peak in case {index}")
        cases.append({"step_ua": step,
                      "input": complex(value["in_re"], value["in_im"]),
                      "output": complex(value["out_re"], value["out_im"]),
                      "idc": value["idc"], "qdc": value["qdc"],
                      "lo": complex(value["lo_re"], value["lo_im"])})

    # The divider restarts in each case, and must start in the same state every time, or the
    # cases cannot be combined.
    for index, case in enumerate(cases[1:], 1):
        turn = np.degrees(abs(np.angle(case["lo"] / cases[0]["lo"])))
        if turn > 45:
            raise RunError(f"the divider started {turn:.0f} degrees away in case {index}")
    return cases


def mixer_parameters(cases):
    """Conversion of each path and the LO feedthrough at the driver input: the line of each case
    is conversion_i * idc + conversion_q * qdc + feedthrough, solved over the cases without a step
    and with the tone's step, as in the mixmc bench."""
    used = [case for case in cases if abs(case["step_ua"]) in (0.0, TONE_STEP_UA)]
    currents = np.array([[case["idc"], case["qdc"], 1.0] for case in used])
    lines = np.array([case["input"] for case in used])
    if np.linalg.matrix_rank(currents) < 3:
        raise RunError("the mixer cases do not separate I, Q and the feedthrough")
    solution = np.linalg.lstsq(currents, lines, rcond=None)[0]
    return complex(solution[0]), complex(solution[1]), complex(solution[2])


def driver_curve(cases):
    """Output line over input line against the input amplitude, from the steps in I."""
    driven = sorted((case for case in cases if case["step_ua"] > 0), key=lambda case: abs(case["input"]))
    amplitude = np.array([abs(case["input"]) for case in driven])
    gain = np.array([case["output"] / case["input"] for case in driven])
    if len(amplitude) < 2 or np.any(np.diff(amplitude) <= 0):
        raise RunError("the mixer cases give no rising driver curve")
    return amplitude, gain


def line_through(currents, path):
    """A path's transfer at every code as the least-squares line through its measured codes."""
    codes = np.flatnonzero(~np.isnan(currents))
    if len(codes) < 2:
        raise RunError(f"the core run holds one {path.upper()} code only")
    slope, offset = np.polyfit(codes, currents[codes], 1)
    return offset + slope * np.arange(16)


# WHOLE CHAIN, STATIC CODES

def chain_cw_dbm(context, code_i, code_q):
    figures = simulate(context, "chaincw", **latch_states(code_i, code_q, context.vdd))
    if "pout_dbm" not in figures:
        raise RunError("the chain run printed no pout_dbm")
    return figures["pout_dbm"]


def latch_states(code_i, code_q, vdd):
    """Code bits for the deck, and the slave latch states of both DACs for those codes. The clock
    stays low, so each slave latch holds, and its state is set for the operating point."""
    tokens, lines = {}, []
    for path, code in (("I", code_i), ("Q", code_q)):
        for bit in range(4):
            level = (code >> bit) & 1
            tokens[f"D{path}{bit}"] = level
            node = f"xdut.xdac{path.lower()}.xf{bit}"
            high, low = (vdd, 0.0) if level else (0.0, vdd)
            lines.append(f".ic v({node}.sa)={low:g} v({node}.sb)={high:g} v({node}.sc)={low:g}")
    tokens["LATCHES"] = "\n".join(lines)
    return tokens


# ALL PARAMETERS OF ONE CORNER OR SAMPLE

def block_parameters(context, full):
    """full: the nominal run, with every code of the core and the driver's compression. A mismatch
    sample needs only the ratios (image and LO leakage): it takes each path's transfer as the line
    through three measured codes, and leaves the driver's gain flat."""
    responses, noise = filter_responses(context)
    if full:
        code_i, code_q = code_currents(context, [(code, code) for code in range(16)])
        cases = mixer_lines(context, NOMINAL_STEPS, NOMINAL_RUN)
        amplitude, gain = driver_curve(cases)
    else:
        code_i, code_q = code_currents(context, SAMPLE_CODE_PAIRS)
        code_i, code_q = line_through(code_i, "i"), line_through(code_q, "q")
        cases = mixer_lines(context, SAMPLE_STEPS, SAMPLE_RUN)
        amplitude, gain = np.array([0.0, 10.0]), np.array([1.0, 1.0], complex)
    conversion_i, conversion_q, feedthrough = mixer_parameters(cases)
    frequency, filter_i, filter_q = responses[max(MIRROR_WIDTHS)]
    parameters = BlockParameters(
        corner=context.corner,
        code_current_i=code_i, code_current_q=code_q,
        filter_frequency=frequency, filter_i=filter_i, filter_q=filter_q,
        conversion_i=conversion_i, conversion_q=conversion_q, feedthrough=feedthrough,
        driver_input_v=amplitude, driver_gain=gain,
        noise_i=noise["i"], noise_q=noise["q"])
    return parameters, responses, cases
