import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.parameters import BlockParameters
from model.waveform import BadWaveform, Sweep, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

MIRROR_WIDTHS = (0, 1, 3, 7)  # MW2..MW0 for 1, 2, 4 and 8 units
TOP_WIDTH = 7
NOISE_BAND_HZ = (100e3, 3e6)
AC_SWEEP = Sweep.decade(20, 10e3, 100e6)
NOISE_SWEEP = Sweep.decade(10, 100e3, 10e6)
# Mixer cases: differential DC steps at the diodes in uA, I positive and Q negative. 140 uA is the
# tone's peak (6.96 codes of 20 uA).
TONE_STEP_UA = 140.0
SAMPLE_STEPS = [0.0, TONE_STEP_UA, -TONE_STEP_UA]
DRIVER_STEPS = [TONE_STEP_UA, 1.2 * TONE_STEP_UA]
DRIVER_RUN = (8e-9, 8, 4e-12)  # stop, periods in the window, largest step
SAMPLE_RUN = (3.5e-9, 2, 3e-12)
SETTLING_ENDS = (1e-9, 2e-9, 4.5e-9, 9e-9, 18e-9, 30e-9)  # ends of the averaged LO output periods
SAMPLE_CODE_PAIRS = [(1, 14), (14, 1), (8, 7), (7, 8)]
# Every width is read at the two codes of the 7/8 pattern.
WIDTH_CODE_PAIRS = [(8, 7), (7, 8)]
# The trim DACs' transfer is read with both paths at one word, at the codes of the 7/8 pattern:
# words 0 and 31 (sign 0), then 63 (sign 1, magnitude 31).
TRIM_PAIR = (7, 8)
TRIM_WORDS = (31, 63)
CODE_PERIOD = 1 / 32e6
TONE_MAX_STEP = 1e-9
TONE_LEAD_CODES = 2  # codes clocked ahead of the tone's period that is compared

# A run starts its decks as separate ngspice processes, at most this many at a time, one thread
# each. signoff reruns a planted fault's samples two at a time, and the cores left idle then take
# the other decks of each sample.
PROCESSES = 3
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(?i)(^error|\berror:|timestep too small|transient op|"
                     r"measure.*fail|fail.*measure|no such vector|not found|aborted)")


class RunError(RuntimeError):
    pass


SLOTS = threading.BoundedSemaphore(PROCESSES)


def in_parallel(*calls):
    """Results of the given calls, made in threads whose ngspice processes share SLOTS."""
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


@dataclass
class Context:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    sample: int | None
    step_scale: float = 1.0
    reltol: float | None = None
    length_scale: float = 1.0

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise RunError("not run by signoff: " + ", ".join(missing) + " unset")
        seed = os.environ.get("SIGNOFF_SEED", "")
        reltol = os.environ.get("MODEL_RELTOL", "")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                   float(os.environ["SIGNOFF_VDD"]), int(seed) if seed else None,
                   float(os.environ.get("MODEL_STEP_SCALE", "1")), float(reltol) if reltol else None,
                   float(os.environ.get("MODEL_LENGTH_SCALE", "1")))


# SIMULATION

def simulate(context, name, label=None, **tokens):
    """Run one deck of model/decks and return the figures that it printed. label names the run's
    files where a deck runs twice."""
    lines = (DECKS / f"{name}.spice").read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    for token, value in tokens.items():
        body = body.replace(f"${token}", str(value))
    options = f".options reltol={context.reltol:g}\n" if context.reltol else ""
    deck = f"{lines[0]}\n.include {context.header}\n.include {context.netlist}\n{options}{body}\n"
    label = label or name
    path = context.folder / f"{label}.sp"
    path.write_text(deck)

    with SLOTS:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=context.folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (context.folder / f"{label}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit status {result.returncode}"
        raise RunError(f"{label} run failed ({detail}), see {label}.log")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def columns(context, filename, needed, sweep):
    try:
        data = read_wrdata(context.folder / filename, sweep)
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


# CORE: DC TRANSFER PER CODE, TRIM WORD AND WIDTH

@dataclass(frozen=True)
class CorePoint:
    code_i: int
    code_q: int
    trim_i: int = 0  # 6-bit trim word, T5 the sign
    trim_q: int = 0
    width: int = TOP_WIDTH  # mirror width pins MW2..MW0 as a number


def core_plan(top_pairs, widths):
    """Steps of the core run as (code_i, code_q, trim word, widths): an operating point at the top
    width for each code pair, a sweep over the widths from the top down at the two codes of the 7/8
    pattern, and the trim DACs' words at the pattern's codes."""
    sweep = tuple(sorted(widths, reverse=True))
    if sweep[0] != TOP_WIDTH:
        raise RunError("the core run's width sweep must hold the top width")
    steps = [(code_i, code_q, 0, (TOP_WIDTH,)) for code_i, code_q in top_pairs if (code_i, code_q) not in WIDTH_CODE_PAIRS]
    steps += [(code_i, code_q, 0, sweep) for code_i, code_q in WIDTH_CODE_PAIRS]
    steps += [(*TRIM_PAIR, word, (TOP_WIDTH,)) for word in TRIM_WORDS]
    return steps


def core_points(steps):
    return [CorePoint(code_i, code_q, word, word, width) for code_i, code_q, word, widths in steps for width in widths]


def core_sources(sweep):
    """Sources behind resistors for the DAC data pins, the slave latch nodes and the trim bits, all
    set with alter, and the mirror width pins that follow seq."""
    lines = []
    for path in ("i", "q"):
        for bit in range(4):
            lines += [f"VD{path.upper()}{bit} d{path}{bit}r 0 0", f"RD{path.upper()}{bit} d{path}{bit}r d{path}{bit} 50"]
            for node in ("sa", "sb"):
                name = f"{path}{bit}{node}"
                lines += [f"VF{name.upper()} f{name} 0 0", f"RF{name.upper()} f{name} xdac{path}.xf{bit}.{node} 100"]
        for bit in range(6):
            lines += [f"VT{path.upper()}{bit} t{path}{bit}r 0 0", f"RT{path.upper()}{bit} t{path}{bit}r t{path}{bit} 1k"]
    widths = []
    for bit in range(3):
        levels = ", ".join(f"{index}, {(width >> bit) & 1}" for index, width in enumerate(sweep))
        widths += [f"BMW{bit} mw{bit}r 0 V = {{vdd}} * pwl(v(seq), {levels})", f"RMW{bit} mw{bit}r mw{bit} 1k"]
    return "\n".join(lines), "\n".join(widths)


def core_script(steps, vdd):
    lines, index = [], 0
    for code_i, code_q, word, widths in steps:
        for path, code in (("i", code_i), ("q", code_q)):
            for bit in range(4):
                level = (code >> bit) & 1
                lines += [f"alter vd{path}{bit} dc = {level * vdd:g}",
                          f"alter vf{path}{bit}sa dc = {(1 - level) * vdd:g}",
                          f"alter vf{path}{bit}sb dc = {level * vdd:g}"]
            lines += [f"alter vt{path}{bit} dc = {((word >> bit) & 1) * vdd:g}" for bit in range(6)]
        lines.append("op" if len(widths) == 1 else f"dc vseq 0 {len(widths) - 1} 1")
        lines += ["let current_i = i(vsip) - i(vsin)", "let current_q = i(vsqp) - i(vsqn)",
                  "let common = i(vsip) + i(vsin) + i(vsqp) + i(vsqn)", "let drop = 2 * vdd_now - v(mop) - v(mon)"]
        for offset in range(len(widths)):
            names = [f"{name}_{index}" for name in CORE_READINGS]
            item = "" if len(widths) == 1 else f"[{offset}]"
            lines += [f"let {name}_{index} = {name}{item}" for name in CORE_READINGS]
            lines.append("print " + " ".join(names))
            index += 1
    return "\n".join(lines)


CORE_READINGS = ("current_i", "current_q", "common", "drop")


def core_readings(printed, points):
    """What the core run printed for each point: both quad currents, the sum of the four quad
    currents and the drop across the two mixer loads."""
    readings = {}
    for index, point in enumerate(points):
        names = [f"{name}_{index}" for name in CORE_READINGS]
        absent = [name for name in names if name not in printed]
        if absent:
            raise RunError("the core run printed no " + ", ".join(absent))
        readings[point] = {name: printed[f"{name}_{index}"] for name in CORE_READINGS}
    return readings


def core_run(context, steps):
    sources, widths = core_sources(max((widths for *_, widths in steps), key=len))
    printed = simulate(context, "core", SOURCES=sources, WIDTHS=widths, POINTS=core_script(steps, context.vdd))
    return core_readings(printed, core_points(steps))


def code_currents(readings, width=TOP_WIDTH):
    """Quad currents of each path at every code read at one width with the trims at word 0; a code
    left out stays NaN."""
    currents = {"i": np.full(16, np.nan), "q": np.full(16, np.nan)}
    for point, reading in readings.items():
        if point.width == width and point.trim_i == 0 and point.trim_q == 0:
            currents["i"][point.code_i] = reading["current_i"]
            currents["q"][point.code_q] = reading["current_q"]
    return currents["i"], currents["q"]


# FILTER AND NOISE

def decade_sweep(sweep):
    per_decade = round((sweep.points - 1) / np.log10(sweep.last / sweep.first))
    return f"dec {per_decade} {sweep.first:g} {sweep.last:g}"


def filter_responses(context, widths=MIRROR_WIDTHS):
    simulate(context, "filter", WIDTHS=" ".join(str(width) for width in widths), AC_SWEEP=decade_sweep(AC_SWEEP),
             NOISE_SWEEP=decade_sweep(NOISE_SWEEP))
    responses = {}
    for width in widths:
        data = columns(context, f"filter_w{width}", ["frequency", "re_i", "im_i", "re_q", "im_q"], AC_SWEEP)
        responses[width] = (np.real(data["frequency"]), data["re_i"] + 1j * data["im_i"],
                            data["re_q"] + 1j * data["im_q"])
    noise = {}
    for path in ("i", "q"):
        data = columns(context, f"noise_{path}.txt", ["frequency", "onoise_spectrum"], NOISE_SWEEP)
        frequency, density = data["frequency"], data["onoise_spectrum"]
        band = (frequency >= NOISE_BAND_HZ[0]) & (frequency <= NOISE_BAND_HZ[1])
        noise[path] = float(np.sqrt(np.mean(density[band] ** 2)))
    return responses, noise


# DIVIDER, MIXER AND DRIVER

def mixer_lines(context, steps, run, label="mixer", aid=True):
    """Phasors of the carrier line at the driver input and the load, and the quad currents, for
    each DC step at the diodes. Each case is a process of its own on the same netlist and seed, so
    every case draws the same mismatch."""
    stop_s, periods, step_s = run
    step_s *= context.step_scale

    def case(index, step):
        lines = [f"let bbi_{index} = {max(step, 0) * 1e-6:g}", f"let bbq_{index} = {max(-step, 0) * 1e-6:g}"]
        return simulate(context, "mixer", f"{label}{index}", STEPS="\n".join(lines), TSTOP=f"{stop_s:g}",
                        PERIODS=periods, TSTEP=f"{step_s:g}", INDICES=str(index), AID=int(aid))

    printed = in_parallel(*(lambda index=index, step=step: case(index, step) for index, step in enumerate(steps)))
    cases = []
    for index, (step, figures) in enumerate(zip(steps, printed)):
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

    return cases


def settling(context):
    """Averages of the divider's and the mixer's bias nodes over one LO output period, at each of
    SETTLING_ENDS after a start from the operating point without a step."""
    _, _, step_s = SAMPLE_RUN
    ends = [f"let end_{index} = {end:g}" for index, end in enumerate(SETTLING_ENDS)]
    figures = simulate(context, "settling", ENDS="\n".join(ends), TSTEP=f"{step_s * context.step_scale:g}",
                       TSTOP=f"{SETTLING_ENDS[-1]:g}", INDICES=" ".join(str(index) for index in range(len(ends))))
    names = ("ibdiv", "vlob", "gate_cm", "lo_cm", "source_cm")
    table = {}
    for index, end in enumerate(SETTLING_ENDS):
        for name in names:
            key = f"{name}_{index}"
            if key not in figures:
                raise RunError(f"the settling run printed no {key}")
            table[f"{name}_{end * 1e9:g}ns".replace(".", "p")] = figures[key]
    return table


def same_divider_state(cases):
    """The divider restarts in each case, and must start in the same state every time, or the
    cases cannot be combined."""
    for index, case in enumerate(cases[1:], 1):
        turn = np.degrees(abs(np.angle(case["lo"] / cases[0]["lo"])))
        if turn > 45:
            raise RunError(f"the divider started {turn:.0f} degrees away in case {index}")


def mixer_parameters(cases, settled=None):
    """Conversion of each path and the LO feedthrough at the driver input: the line of each case
    is conversion_i * idc + conversion_q * qdc + feedthrough, solved over the cases without a step
    and with the tone's step, as in the mixmc bench. A settled case (a long run with the tone's
    step in I) scales all three to its own level, keeping their ratios."""
    used = [case for case in cases if abs(case["step_ua"]) in (0.0, TONE_STEP_UA)]
    currents = np.array([[case["idc"], case["qdc"], 1.0] for case in used])
    lines = np.array([case["input"] for case in used])
    if np.linalg.matrix_rank(currents) < 3:
        raise RunError("the mixer cases do not separate I, Q and the feedthrough")
    solution = np.linalg.lstsq(currents, lines, rcond=None)[0]
    conversion_i, conversion_q, feedthrough = (complex(value) for value in solution)
    if settled is not None:
        predicted = conversion_i * settled["idc"] + conversion_q * settled["qdc"] + feedthrough
        scale = settled["input"] / predicted
        conversion_i, conversion_q, feedthrough = conversion_i * scale, conversion_q * scale, feedthrough * scale
    return conversion_i, conversion_q, feedthrough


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


# CORE: CLOCKED CODE SEQUENCE

def bit_sources(codes_i, codes_q, vdd, edge=1e-9):
    """PWL data sources behind 50 ohm for a code sequence clocked at 32 MS/s: code n is captured at
    n code periods, and the data move to it half a period earlier."""
    lines = []
    for path, codes in (("I", codes_i), ("Q", codes_q)):
        for bit in range(4):
            levels = [(int(code) >> bit) & 1 for code in codes]
            points = [f"0 {levels[0] * vdd:g}"]
            for index in range(1, len(levels)):
                if levels[index] != levels[index - 1]:
                    change = (index - 0.5) * CODE_PERIOD
                    points.append(f"{change:.6g} {levels[index - 1] * vdd:g} {change + edge:.6g} {levels[index] * vdd:g}")
            name = f"d{path.lower()}{bit}"
            lines.append(f"V{name.upper()} {name}r 0 PWL({' '.join(points)})")
            lines.append(f"R{name.upper()} {name}r {name} 50")
    return "\n".join(lines)


def tone_currents(context, codes_i, codes_q, grid=CODE_PERIOD / 32, largest_step=TONE_MAX_STEP):
    """Quad currents of both paths on a grid of code periods / 32 from t = 0, for codes clocked
    from the DC state of the first code."""
    stop = len(codes_i) * CODE_PERIOD
    largest_step *= context.step_scale
    tokens = latch_states(codes_i[0], codes_q[0], context.vdd, prefix="")
    simulate(context, "tone", BITS=bit_sources(codes_i, codes_q, context.vdd), LATCHES=tokens["LATCHES"],
             GRID=f"{grid:.10g}", TSTOP=f"{stop:.10g}", TMAX=f"{largest_step:.10g}")
    data = columns(context, "tone.txt", ["time", "current_i", "current_q"], Sweep.linear(grid, stop))
    return data["current_i"], data["current_q"]


# WHOLE CHAIN, STATIC CODES

def chain_cw_dbm(context, code_i, code_q):
    stop, periods, _ = DRIVER_RUN
    figures = simulate(context, "chaincw", TSTOP=f"{stop * context.length_scale:g}", PERIODS=periods,
                       **latch_states(code_i, code_q, context.vdd))
    if "pout_dbm" not in figures:
        raise RunError("the chain run printed no pout_dbm")
    return figures["pout_dbm"]


def latch_states(code_i, code_q, vdd, prefix="xdut."):
    """Code bits for the deck, and the slave latch states of both DACs for those codes. The clock
    stays low, so each slave latch holds, and its state is set for the operating point."""
    tokens, lines = {}, []
    for path, code in (("I", code_i), ("Q", code_q)):
        for bit in range(4):
            level = (code >> bit) & 1
            tokens[f"D{path}{bit}"] = level
            node = f"{prefix}xdac{path.lower()}.xf{bit}"
            high, low = (vdd, 0.0) if level else (0.0, vdd)
            lines.append(f".ic v({node}.sa)={low:g} v({node}.sb)={high:g} v({node}.sc)={low:g}")
    tokens["LATCHES"] = "\n".join(lines)
    return tokens


# ALL PARAMETERS OF ONE CORNER OR SAMPLE

def block_parameters(context, full):
    """full: the nominal run, with every code of the core and the driver's compression. A mismatch
    sample takes each path's transfer as the line through four measured codes, and leaves the
    driver's gain flat. Both read the trim DACs and the other mirror widths in the same core run."""
    stop, periods, step = SAMPLE_RUN
    short = (stop * context.length_scale, periods, step)
    if full:
        stop, periods, step = DRIVER_RUN
        steps = core_plan([(code, code) for code in range(16)], MIRROR_WIDTHS)
        (responses, noise), readings, cases, driven = in_parallel(
            lambda: filter_responses(context, MIRROR_WIDTHS),
            lambda: core_run(context, steps),
            lambda: mixer_lines(context, SAMPLE_STEPS, short),
            lambda: mixer_lines(context, DRIVER_STEPS, (stop * context.length_scale, periods, step), "driver", aid=False))
        same_divider_state(cases + driven)
        amplitude, gain = driver_curve(driven)
        conversion_i, conversion_q, feedthrough = mixer_parameters(cases, driven[0])
        cases = cases + driven
    else:
        steps = core_plan(SAMPLE_CODE_PAIRS, MIRROR_WIDTHS)
        (responses, noise), readings, cases = in_parallel(
            lambda: filter_responses(context, MIRROR_WIDTHS),
            lambda: core_run(context, steps),
            lambda: mixer_lines(context, SAMPLE_STEPS, short))
        same_divider_state(cases)
        amplitude, gain = np.array([0.0, 10.0]), np.array([1.0, 1.0], complex)
        conversion_i, conversion_q, feedthrough = mixer_parameters(cases)
    frequency, filter_i, filter_q = responses[TOP_WIDTH]
    parameters = BlockParameters(
        corner=context.corner,
        code_current_i=np.full(16, np.nan), code_current_q=np.full(16, np.nan),
        filter_frequency=frequency, filter_i=filter_i, filter_q=filter_q,
        conversion_i=conversion_i, conversion_q=conversion_q, feedthrough=feedthrough,
        driver_input_v=amplitude, driver_gain=gain,
        noise_i=noise["i"], noise_q=noise["q"])
    return parameters, responses, cases, readings
