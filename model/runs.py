"""Block runs of the model: ngspice decks in model/decks, each simulated through the sign-off
header and netlist of the corner and sample being judged."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.chain import CODE_TABLE, read_code_table
from model.parameters import BlockParameters
from model.waveform import BadWaveform, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

MIRROR_WIDTHS = (0, 1, 3, 7)
TONE_STEP_UA = 140.0
NOISE_BAND_HZ = (100e3, 3e6)
SAMPLE_RUN = (4.5e-9, 5, 3e-12)

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(?i)(^error|\berror:|timestep too small|singular matrix|transient op|"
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

def mixer_lines(context, steps, stop_s, periods, step_s):
    """Phasors of the carrier line at the driver input and the load for each DC step."""
    lines = []
    for index, step in enumerate(steps):
        lines.append(f"let bbi_{index} = {max(step, 0) * 1e-6:g}")
        lines.append(f"let bbq_{index} = {max(-step, 0) * 1e-6:g}")
    figures = simulate(context, "mixer", STEPS="\n".join(lines), TSTOP=f"{stop_s:g}", PERIODS=periods,
                       TSTEP=f"{step_s:g}",
                       INDICES=" ".join(str(index) for index in range(len(steps))))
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
    # differences between cases mean nothing.
    for index, case in enumerate(cases[1:], 1):
        turn = np.degrees(abs(np.angle(case["lo"] / cases[0]["lo"])))
        if turn > 45:
            raise RunError(f"the divider started {turn:.0f} degrees away in case {index}")
    return cases


def mixer_parameters(cases):
    """Conversion of each path and the LO feedthrough at the driver input, as in the mixmc bench."""
    rest = cases[0]
    step_i = next(case for case in cases if case["step_ua"] == TONE_STEP_UA)
    step_q = next(case for case in cases if case["step_ua"] == -TONE_STEP_UA)
    conversion_i = (step_i["input"] - rest["input"]) / (step_i["idc"] - rest["idc"])
    conversion_q = (step_q["input"] - rest["input"]) / (step_q["qdc"] - rest["qdc"])
    feedthrough = rest["input"] - conversion_i * rest["idc"] - conversion_q * rest["qdc"]
    return conversion_i, conversion_q, feedthrough


def driver_curve(cases):
    driven = sorted((case for case in cases if case["step_ua"] > 0), key=lambda case: abs(case["input"]))
    amplitude = np.array([abs(case["input"]) for case in driven])
    gain = np.array([case["output"] / case["input"] for case in driven])
    return amplitude, gain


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
    """full: the nominal run, which also measures the driver's compression; a mismatch sample takes
    only what the ratios need."""
    pairs = [(code, code) for code in range(16)] if full else list(zip(*read_code_table(CODE_TABLE)))
    code_i, code_q = code_currents(context, pairs)
    responses, noise = filter_responses(context)
    if full:
        cases = mixer_lines(context, [0.0, TONE_STEP_UA, 1.2 * TONE_STEP_UA, -TONE_STEP_UA], 11e-9, 8, 2e-12)
    else:
        cases = mixer_lines(context, [0.0, TONE_STEP_UA, -TONE_STEP_UA], SAMPLE_RUN[0], SAMPLE_RUN[1], SAMPLE_RUN[2])
    conversion_i, conversion_q, feedthrough = mixer_parameters(cases)
    if full:
        amplitude, gain = driver_curve(cases)
    else:
        amplitude, gain = np.array([0.0, 10.0]), np.array([1.0, 1.0], complex)
    frequency, filter_i, filter_q = responses[max(MIRROR_WIDTHS)]
    parameters = BlockParameters(
        corner=context.corner,
        code_current_i=code_i, code_current_q=code_q,
        filter_frequency=frequency, filter_i=filter_i, filter_q=filter_q,
        conversion_i=conversion_i, conversion_q=conversion_q, feedthrough=feedthrough,
        driver_input_v=amplitude, driver_gain=gain,
        noise_i=noise["i"], noise_q=noise["q"])
    return parameters, responses, cases
