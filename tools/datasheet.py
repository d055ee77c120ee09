#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import shutil
import sys

import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/elmtx.toml", "signoff/bbcore.toml")
TOP = "elmtx"
TYPICAL = "tt"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
README_START = "<!-- results: written by make datasheet (tools/datasheet.py) from the last sign-off run; edit the generator, not this table -->"
README_END = "<!-- end of results -->"

# PINS
PINS = {
    "VDD": ("supply", "1.2 V supply (1.14 to 1.26 V)"),
    "VSS": ("supply", "ground and substrate"),
    "IREF": ("input", "50 uA reference current into the pin, mirrored to every block"),
    "CK": ("input", "32 MHz sample clock, codes are latched on the rising edge"),
    "DI": ("input", "I code, 4-bit offset binary"),
    "DQ": ("input", "Q code, 4-bit offset binary"),
    "LOP": ("input", "4.8 GHz LO, positive side, terminated in 50 ohm on chip"),
    "LON": ("input", "4.8 GHz LO, negative side, terminated in 50 ohm on chip"),
    "MW": ("input", "mirror output width, switches 1, 2 and 4 array units beside the fixed one"),
    "RL": ("input", "mixer load legs, 0 selects the largest load"),
    "DT": ("input", "driver tail level, 3 in every setting but the lowest"),
    "RFP": ("output", "2.4 GHz output, positive side, cascode drain with its load inductor to VDD"),
    "RFN": ("output", "2.4 GHz output, negative side, to the balun and 100 ohm"),
    "EN": ("input", "1 to operate, 0 for standby: the clock is stopped inside, the reference path opened and every block off"),
    "LOEN": ("input", "1 runs the divider and the driver; lotrim holds it low through the trim and in standby"),
    "TRIM": ("input", "1 for trim mode: the quad gate bias nodes follow HIP to HQN and the trim comparator is on"),
    "HIP": ("input", "trim mode: I quad gate bias, positive LO side, 1 for VDD and 0 for VSS"),
    "HIN": ("input", "trim mode: I quad gate bias, negative LO side"),
    "HQP": ("input", "trim mode: Q quad gate bias, positive LO side"),
    "HQN": ("input", "trim mode: Q quad gate bias, negative LO side"),
    "AZ": ("input", "trim comparator zeroing, high through chop state A; its fall samples state A"),
    "LATCH": ("input", "trim comparator decision on the rising edge, at the end of chop state B"),
    "TI": ("input", "I trim code, sign (TI5, 1 for the N side) and magnitude m, (m + 1/2) LSB of about 0.4 uA"),
    "TQ": ("input", "Q trim code, as TI"),
    "CMP": ("output", "trim comparator, 1 when the tested path is short of current on its P side; 0 when TRIM is low"),
}

# AREA ESTIMATES
# Blocks without a layout, in um2. The drawn core is taken from its sign-off run.
ESTIMATES = [
    ("driver", 135000, "two 8 nH load inductors at about 250 um a side each, plus two 55 um coupling capacitors and 2.4 mm of device width"),
    ("div2", 12000, "three capacitors of 45 to 50 um a side (6,550 um2) and the latches and buffers, drawn large for phase matching"),
    ("mixer", 12000, "nine capacitors of 20 to 30 um a side (5,200 um2), eight quad devices and the load legs with their switches"),
    ("dac4, two", 5000, "19 current-source units of 6u/3u and four latches in each DAC"),
    ("bias", 1000, "five mirror devices of 10 to 30 um width"),
    ("trimdac, two", 3000, "31.5 fingers of 1u/14u and the steering switches in each trim DAC"),
    ("comparator", 16000, "two 68 um sampling capacitors (9,250 um2), six smaller ones and four amplifier stages"),
    ("ckgate", 50, "a NAND gate and an inverter"),
    ("wiring between blocks", 50000, "about a fifth of the sum, for the LO, baseband and RF routes and the supply grid"),
]

IP_TEXT = (
    "elmtx is a 2.4 GHz direct-conversion transmit chain for an IEEE 802.15.4 radio, built as hard IP on "
    "IHP SG13G2 sg13_lv devices at 1.2 V. Each of the two 4-bit DACs feeds its differential current into "
    "two current mirrors, one for each baseband path. Each mirror holds a second-order RC filter between its diode and its output devices, and the output "
    "devices are at once the switched-width gain array and the transconductor of the I/Q Gilbert mixer, so "
    "the baseband has a single V-I conversion. A CML divider makes the quadrature LO from a 4.8 GHz input, "
    "and a cascode driver with a switched tail drives a lumped balun into 100 ohm. The gain table has "
    "eleven settings over 27.5 dB."
)


class DatasheetError(Exception):
    pass


def fail(text):
    raise DatasheetError(text)


def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


# CONFIGURATION

def merged(base, extra):
    for key, value in extra.items():
        if key in base and isinstance(base[key], list) and isinstance(value, list):
            base[key] = base[key] + value
        elif key in base and isinstance(base[key], dict) and isinstance(value, dict):
            merged(base[key], value)
        else:
            base[key] = value
    return base


def read_config(path):
    path = ROOT / path
    if not path.is_file():
        fail(f"no configuration {path}")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    includes = config.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        with open(ROOT / name, "rb") as stream:
            merged(config, tomllib.load(stream))
    config["file"] = str(path.relative_to(ROOT))
    config["name"] = config.get("name", path.stem)
    return config


def layout_cells(config):
    library = config.get("library", {})
    cells = set(library.get("cells", [])) if library.get("layout") else set()
    for cell in config.get("cell", []):
        if cell.get("layout"):
            cells.add(cell["name"])
        elif "layout" in cell:
            cells.discard(cell["name"])
    return cells


def instantiated(deck, seen=None):
    seen = set() if seen is None else seen
    if deck in seen:
        return set()
    seen.add(deck)
    if not deck.is_file():
        fail(f"the deck {deck.relative_to(ROOT)} is missing")
    names = set()
    for line in deck.read_text().splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include" and len(words) > 1:
            target = words[1].strip("\"'").replace("$ROOT", str(ROOT))
            names |= instantiated((deck.parent / target).resolve(), seen)
        elif words[0][0] in "xX":
            subckt = [word for word in words[1:] if "=" not in word]
            if subckt:
                names.add(subckt[-1].lower())
    return names


def source_of(config, row):
    bench = row["figure"].partition(".")[0]
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed layout"
    entries = {entry["name"]: entry for entry in config.get("bench", [])}
    if bench in layout_cells(config):
        return "extracted layout"
    if bench not in entries:
        fail(f"row {row['name']} reads bench {bench}, which {config['file']} does not list")
    entry = entries[bench]
    if "deck" in entry:
        used = instantiated((ROOT / entry["deck"]).resolve())
    else:
        cell = entry.get("cell", [])
        used = {name.lower() for name in ([cell] if isinstance(cell, str) else cell)}
    return "extracted layout" if used & {name.lower() for name in layout_cells(config)} else "schematic"


def pending_reasons():
    path = ROOT / "signoff/pending"
    if not path.is_file():
        fail("signoff/pending is missing")
    reasons = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            reasons.append((key, reason.strip()))
    return reasons


# SIGN-OFF RUN

def read_log(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line):
            figures[match[1]] = float(match[2])
    return figures


def read_values(folder):
    path = folder / "spec/values.csv"
    if not path.is_file():
        fail(f"{path} is missing: the sign-off run did not finish, or SIGNOFF_BUILD points elsewhere")
    values = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames is None or not {"row", "where", "value"} <= set(table.fieldnames):
            fail(f"{path} has no row, where and value columns")
        for line, record in enumerate(table, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                fail(f"{path}, line {line}: the value {record['value']!r} is no number")
            corner = re.match(r"[^\s,]+", record["where"] or "")
            if not corner or not math.isfinite(value):
                fail(f"{path}, line {line}: cannot read {record}")
            values.setdefault(record["row"], []).append((corner[0], value))
    return values


def read_statuses(folder):
    path = folder / "spec/table.md"
    if not path.is_file():
        fail(f"{path} is missing")
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            fail(f"{path}: cannot read the line {line!r}")
        statuses[cells[0]] = cells[7]
    return statuses


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path}: {error}")
    if "verdict" not in report:
        fail(f"{path} holds no verdict")
    return report


def report_reason(report, name):
    spec = report.get("checks", {}).get("spec", {})
    for item in spec.get("items", []):
        if item.get("name") == name and item.get("text"):
            return item["text"]
    for note in spec.get("notes", []):
        if match := re.match(rf"stretch row {re.escape(name)}, not measured: (.*)", note):
            return match[1]
    return "no value in the run"


def changed_inputs(report):
    changed, absent = [], []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = (ROOT / name).resolve()
        shown = os.path.relpath(path, ROOT)
        if not path.is_file():
            absent.append(shown)
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(shown)
    return changed, absent


# RESULTS

def run_text(config, row):
    words = [row["figure"].partition(".")[0]]
    if row.get("samples"):
        words.append(f"{row['samples']} samples")
    return ", ".join(words + [f"`signoff run {config['file']}`"])


def row_corners(config, row):
    known = [corner["name"] for corner in config.get("corner", [])]
    if row.get("corners"):
        return row["corners"]
    if row.get("samples"):
        return [TYPICAL]
    return known


def results(config, folder, reasons):
    values = read_values(folder)
    statuses = read_statuses(folder)
    report = read_report(folder)
    rows = []
    for row in config.get("spec", []):
        found = values.get(row["name"], [])
        entry = {
            "row": row,
            "config": config,
            "values": found,
            "source": source_of(config, row),
            "run": run_text(config, row),
        }
        if found:
            missing = [corner for corner in row_corners(config, row) if corner not in {where for where, _ in found}]
            if missing:
                fail(f"{folder}/spec/values.csv has row {row['name']} but not at {', '.join(missing)}")
            label = row.get("about") or row["name"]
            if label not in statuses:
                fail(f"{folder}/spec/table.md has no status for row {row['name']}")
            entry["status"] = statuses[label].replace(" on the schematic", "").replace(" (stretch)", "")
        else:
            key = f"{config['name']}:spec:{row['name']}"
            listed = [reason for pattern, reason in reasons if fnmatch.fnmatchcase(key, pattern)]
            entry["status"] = "not run"
            entry["reason"] = listed[0] if listed else report_reason(report, row["name"])
        rows.append(entry)
    return rows, report


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    return f"at least {number(low)}" if low is not None else f"at most {number(high)}"


def result_cells(entry):
    row, found = entry["row"], entry["values"]
    numbers = [value for _, value in found]
    typical = [value for corner, value in found if corner == TYPICAL]
    return [
        f"`{row['name']}`",
        row.get("about") or row["name"],
        limit_text(row),
        number(min(numbers)) if numbers else "",
        span(typical) if typical else "",
        number(max(numbers)) if numbers else "",
        row.get("unit", ""),
        entry["status"] + " (stretch)" * bool(row.get("stretch")),
        entry["run"],
        entry["source"],
    ]


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def results_table(entries, columns):
    header = ["Row", "Parameter", "Limit", "Least", "Typical (tt)", "Greatest", "Unit", "Status", "Run", "Source"]
    keep = [header.index(name) for name in columns]
    return markdown_table(columns, [[cells[index] for index in keep] for cells in map(result_cells, entries)])


# GAIN TABLE

def read_gain_table():
    path = ROOT / "design/gaintable.csv"
    with open(path, newline="") as stream:
        settings = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not settings:
        fail(f"{path} holds no settings")
    if [setting["setting"] for setting in settings] != [str(index) for index in range(len(settings))]:
        fail(f"{path} does not list its settings in order from 0")
    return settings


def gain_runs(folder, corners, needed, settings):
    runs = {}
    for corner in corners:
        path = folder / "spec/gain" / corner / "run.log"
        if not path.is_file():
            if corner in needed:
                fail(f"{path} is missing, though the gain rows were run at {corner}")
            continue
        figures = read_log(path)
        names = [f"gain{index}_dbv" for index in range(len(settings))]
        names += [f"step{index}" for index in range(len(settings) - 1)]
        if missing := [name for name in names if name not in figures]:
            fail(f"{path} prints no {', '.join(missing)}")
        runs[corner] = figures
    return runs


def gain_section(settings, runs, plots):
    top = len(settings) - 1
    lines = []
    for index, setting in enumerate(settings):
        line = [setting["setting"], setting["mw2"] + setting["mw1"] + setting["mw0"], setting["rl1"] + setting["rl0"],
                setting["dt1"] + setting["dt0"], number(float(setting["nominal_db"]))]
        line += [f"{runs[corner][f'gain{index}_dbv'] - runs[corner][f'gain{top}_dbv']:.2f}" for corner in runs]
        lines.append(line)
    gains = markdown_table(["Setting", "MW[2:0]", "RL[1:0]", "DT[1:0]", "Nominal (dB)"] + [f"{corner} (dB)" for corner in runs], lines)

    lines = []
    for index in range(top):
        nominal = float(settings[index + 1]["nominal_db"]) - float(settings[index]["nominal_db"])
        lines.append([f"{index} to {index + 1}", number(nominal)] + [f"{runs[corner][f'step{index}']:.2f}" for corner in runs])
    steps = markdown_table(["Step", "Nominal (dB)"] + [f"{corner} (dB)" for corner in runs], lines)

    levels = ", ".join(f"{runs[corner][f'gain{top}_dbv']:.2f} dBV at {corner}" for corner in runs)
    text = [
        "Each setting is run as a CW carrier at constant code (gain bench). The table gives the output "
        "level against the top setting, whose own level at the balun output is " + levels + ".",
        "",
        gains,
        "",
        steps,
    ]
    if "gain" in plots:
        text += ["", "![Gain against setting at every corner](gain_by_corner.png)"]
    return text


# PLOTS

def start_plot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.grid(True, alpha=0.3)
    return pyplot, figure, axes


def save_plot(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def plot_gain(settings, runs, path):
    pyplot, figure, axes = start_plot()
    top = len(settings) - 1
    index = list(range(len(settings)))
    axes.plot(index, [float(setting["nominal_db"]) for setting in settings], "k--", label="nominal")
    for corner, figures in runs.items():
        axes.plot(index, [figures[f"gain{i}_dbv"] - figures[f"gain{top}_dbv"] for i in index], "o-", markersize=3, label=corner)
    axes.set_xlabel("gain setting")
    axes.set_ylabel("gain against the top setting (dB)")
    axes.set_xticks(index)
    axes.legend()
    save_plot(pyplot, figure, path)


def plot_histogram(samples, bounds, limits, label, path):
    pyplot, figure, axes = start_plot()
    for corner, values in samples.items():
        axes.hist(values, bins=12, histtype="step", linewidth=1.5, label=f"{corner}, {len(values)} samples")
    for corner, (low, high) in bounds.items():
        for bound in (low, high):
            axes.axvline(bound, color="tab:gray", linestyle=":", linewidth=1)
    for bound in limits:
        axes.axvline(bound, color="tab:red", linewidth=1.5)
    axes.set_xlabel(label)
    axes.set_ylabel("samples")
    axes.legend(loc="upper left")
    save_plot(pyplot, figure, path)


def plot_trim(before, after, limit, path):
    """Each model sample's LO leakage before and after the start-up trim, one colour a corner."""
    pyplot, figure, axes = start_plot()
    for corner in after:
        axes.plot(before[corner], after[corner], "o", markersize=4, label=f"{corner}, {len(after[corner])} samples")
    axes.axhline(limit, color="tab:red", linewidth=1.5)
    low = min(min(values) for values in before.values())
    high = max(max(values) for values in after.values())
    axes.plot([low, high], [low, high], color="tab:gray", linestyle=":", linewidth=1)
    axes.set_xlabel("LO leakage before trim (dBc)")
    axes.set_ylabel("LO leakage after trim (dBc)")
    axes.legend(loc="lower right")
    save_plot(pyplot, figure, path)


def three_sigma_low(values):
    values = np.asarray(values, dtype=float)
    return float(np.mean(values) - 3 * np.std(values, ddof=1))


def log_name(bench):
    """A deck's run writes run.log, a command bench's run command.log."""
    return "command.log" if bench in ("model", "logic", "flow") else "run.log"


def mismatch_samples(folder, bench, corners, figure):
    samples = {}
    for corner in corners:
        logs = sorted((folder / "spec" / bench).glob(f"{corner}_sample_*/{log_name(bench)}"))
        values = []
        for log in logs:
            figures = read_log(log)
            if figure not in figures:
                fail(f"{log} prints no {figure}")
            values.append(figures[figure])
        if values:
            samples[corner] = values
    return samples


# AREA

def core_area(report, cell):
    figure = report.get("figures", {}).get(f"{cell}.area_um2")
    if figure is not None:
        return float(figure), f"`signoff run signoff/{cell}.toml` (LVS figure {cell}.area_um2)"
    gds = ROOT / "build" / cell / f"{cell}.gds"
    if not gds.is_file():
        fail(f"the {cell} run reports no {cell}.area_um2 and {gds} is missing")
    try:
        import klayout.db
    except ImportError:
        fail(f"the {cell} run reports no {cell}.area_um2, and reading {gds} needs the klayout Python module")
    layout = klayout.db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width() * box.height(), f"the bounding box of {gds.relative_to(ROOT)} (`make layout`)"


# DOCUMENT

def diagram():
    text = (ROOT / "README.md").read_text()
    match = re.search(r"^```\n(.*?)^```$", text, re.S | re.M)
    if not match:
        fail("README.md holds no block diagram")
    return match[0]


def pins():
    deck = (ROOT / "design/elmtx.spice").read_text()
    joined = re.sub(r"\n\+", " ", deck)
    match = re.search(rf"^\.subckt\s+{TOP}\s+(.*)$", joined, re.M | re.I)
    if not match:
        fail(f"design/elmtx.spice holds no .subckt {TOP}")
    ports = match[1].split()
    groups = []
    for port in ports:
        bus = re.fullmatch(r"([A-Z]+)(\d+)", port)
        if bus and groups and groups[-1][0] == bus[1] and groups[-1][2] == int(bus[2]) + 1:
            groups[-1][2] = int(bus[2])
        elif bus and bus[1] in PINS:
            groups.append([bus[1], int(bus[2]), int(bus[2])])
        else:
            groups.append([port, None, None])
    lines = []
    for name, high, low in groups:
        if name not in PINS:
            fail(f"design/elmtx.spice has the pin {name}, which tools/datasheet.py does not describe")
        label = name if high is None else f"{name}[{high}:{low}]"
        lines.append([label, *PINS[name]])
    if unused := sorted(set(PINS) - {name for name, _, _ in groups}):
        fail(f"tools/datasheet.py describes {', '.join(unused)}, which design/elmtx.spice does not have")
    return markdown_table(["Pin", "Direction", "Function"], lines)


def corners_table(config):
    lines = []
    for corner in config.get("corner", []):
        lines.append([corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]),
                      corner.get("res", "typical"), corner.get("cap", "typical")])
    return markdown_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"], lines)


def write(signoff, out, readme):
    top = read_config(CONFIGS[0])
    core = read_config(CONFIGS[1])
    reasons = pending_reasons()
    corners = [corner["name"] for corner in top.get("corner", [])]
    if TYPICAL not in corners:
        fail(f"{top['file']} has no corner {TYPICAL}")

    entries, top_report = results(top, signoff / top["name"], reasons)
    core_entries, core_report = results(core, signoff / core["name"], reasons)
    entries += core_entries
    absent = []
    plots = set()
    out.mkdir(parents=True, exist_ok=True)

    # Gain table
    settings = read_gain_table()
    needed = {corner for entry in entries if entry["row"]["figure"].startswith("gain.") for corner, _ in entry["values"]}
    runs = gain_runs(signoff / top["name"], corners, needed, settings)
    if runs:
        plot_gain(settings, runs, out / "gain_by_corner.png")
        plots.add("gain")
    else:
        (out / "gain_by_corner.png").unlink(missing_ok=True)
    if missing := [corner for corner in corners if corner not in runs]:
        absent.append(f"the gain bench's logs at {', '.join(missing)}")

    # Mismatch histograms
    by_name = {entry["row"]["name"]: entry for entry in entries}
    dc_row = by_name["bb_dc_error"]
    if dc_row["values"]:
        samples = mismatch_samples(signoff / top["name"], "bbdc", [TYPICAL], "dc_error_pct")
        if len(samples.get(TYPICAL, [])) != dc_row["row"]["samples"]:
            fail(f"{signoff / top['name']}/spec/bbdc holds {len(samples.get(TYPICAL, []))} samples at {TYPICAL}, "
                 f"not the row's {dc_row['row']['samples']}")
        bounds = {TYPICAL: (min(v for _, v in dc_row["values"]), max(v for _, v in dc_row["values"]))}
        plot_histogram(samples, bounds, (dc_row["row"]["min"], dc_row["row"]["max"]), "baseband DC error (%)",
                       out / "bb_dc_error_histogram.png")
        plots.add("dc")
    else:
        (out / "bb_dc_error_histogram.png").unlink(missing_ok=True)
        absent.append("the bbdc samples (bb_dc_error was not run)")

    irr_row = by_name["irr"]
    irr_samples = mismatch_samples(signoff / top["name"], "model", corners, "irr_dbc")
    if irr_samples:
        bounds = {}
        for corner in irr_samples:
            found = [value for where, value in irr_row["values"] if where == corner]
            if found:
                bounds[corner] = (min(found), max(found))
        plot_histogram(irr_samples, bounds, (irr_row["row"]["min"],), "image rejection (dBc)", out / "irr_histogram.png")
        plots.add("irr")
    else:
        (out / "irr_histogram.png").unlink(missing_ok=True)
        absent.append("the model's image rejection samples")

    trim_row = by_name.get("lo_leakage_trimmed")
    trim_before = mismatch_samples(signoff / top["name"], "model", corners, "lo_leakage_dbc")
    trim_after = mismatch_samples(signoff / top["name"], "model", corners, "lo_leakage_trimmed_dbc")
    trim_widths = {width: mismatch_samples(signoff / top["name"], "model", corners, f"lo_leakage_trimmed_w{width}_dbc")
                   for width in (1, 2, 4, 8)}
    if trim_row and trim_after:
        for corner in trim_after:
            if len(trim_before.get(corner, [])) != len(trim_after[corner]):
                fail(f"the model's samples at {corner} print lo_leakage_trimmed_dbc and lo_leakage_dbc unequally often")
        plot_trim(trim_before, trim_after, trim_row["row"]["min"], out / "lo_leakage_trim.png")
        plots.add("trim")
    else:
        (out / "lo_leakage_trim.png").unlink(missing_ok=True)
        absent.append("the model's LO leakage samples after trim")

    spectrum = signoff / top["name"] / "spec/model" / TYPICAL / "spectrum.png"
    if spectrum.is_file():
        shutil.copyfile(spectrum, out / "spectrum_tt.png")
        plots.add("spectrum")
    else:
        (out / "spectrum_tt.png").unlink(missing_ok=True)
        absent.append("the output spectrum at tt (model bench)")

    model_log = signoff / top["name"] / "spec/model" / TYPICAL / log_name("model")
    model_figures = read_log(model_log) if model_log.is_file() else {}
    if not model_figures:
        absent.append("the model's figures")

    area, area_source = core_area(core_report, core["name"])
    layout_png = ROOT / "doc/bbcore_layout.png"
    if not layout_png.is_file():
        fail(f"{layout_png} is missing (make png)")

    # Text
    changed, not_here = changed_inputs(top_report)
    core_changed, core_not_here = changed_inputs(core_report)
    changed += [name for name in core_changed if name not in changed]
    not_here += [name for name in core_not_here if name not in not_here]
    text = [
        "<!-- Generated by tools/datasheet.py (make datasheet) from the last sign-off run. Do not edit by hand. -->",
        "",
        "# elmtx datasheet",
        "",
        IP_TEXT,
        "",
        diagram(),
        "",
        "## Pins",
        "",
        pins(),
        "",
        "Digital pins are 1.2 V CMOS. The bench feeds them through 50 ohm (CK) or 1 kOhm (gain, enable and trim pins). "
        "The trim logic lotrim sits beside the IP in the logic top elmtx_ctl, which drives LOEN to TQ, reads CMP and "
        "gives DONE, high once the trim has ended and the LO runs (doc/lotrim.md).",
        "",
        "## Operating conditions",
        "",
    ]
    supply = [corner["vdd"] for corner in top["corner"]]
    temperature = [corner["temp"] for corner in top["corner"]]
    text += [
        f"- Supply {number(min(supply))} to {number(max(supply))} V, temperature {number(min(temperature))} to "
        f"{number(max(temperature))} C.",
        "- Reference current 50 uA into IREF.",
        "- LO 4.8 GHz sine, 0 dBm available from each 50 ohm side, balanced: equal amplitudes in exact antiphase. "
        "The divider's I/Q phase figures hold only for a balanced LO. "
        "Each divider latch's clock device is driven from one side alone, so amplitude imbalance or skew "
        "between LOP and LON adds I/Q phase error that the sign-off does not cover.",
        "- Codes at 32 MS/s on the rising CK edge.",
        "- Load 100 ohm through a lumped balun with Q = 10 inductors (bench/balun.spice, not part of the IP).",
        "",
        f"The sign-off corners of {top['file']}:",
        "",
        corners_table(top),
        "",
        f"The drawn core alone is signed off at {', '.join(c['name'] for c in core['corner'])} ({core['file']}). "
        "Mismatch rows run fixed-seed samples at the corners that the row names, or at tt.",
        "",
        "## Results",
        "",
        f"The figures come from `signoff run {top['file']}` (verdict {top_report['verdict']}) and "
        f"`signoff run {core['file']}` (verdict {core_report['verdict']}), signoff version "
        f"{top_report.get('version', 'unknown')}.",
        "",
        results_table(entries, ["Row", "Parameter", "Limit", "Least", "Typical (tt)", "Greatest", "Unit", "Status", "Run", "Source"]),
        "",
        "Notes on the table:",
        "",
        "- For a 3-sigma mismatch row, least and greatest are the lowest mean - 3 sigma and the highest "
        "mean + 3 sigma over the corners, and the typical entry gives both bounds at tt.",
        "- Extracted layout means that the bench simulates the drawn core (bbcore) as extracted, with the "
        "other blocks as schematics and their estimated wire loads. signoff labels such rows of elmtx "
        "as met on the schematic, because bias, dac4, div2, mixer and driver have no layout.",
        "- A stretch row is printed and gates nothing.",
    ]
    not_run = [entry for entry in entries if entry["status"] == "not run"]
    if not_run:
        text += ["", "Rows not run:", "",
                 markdown_table(["Row", "Reason"], [[f"`{entry['row']['name']}`", entry["reason"]] for entry in not_run])]

    text += ["", "## Gain table", ""]
    if runs:
        text += gain_section(settings, runs, plots)
    else:
        text += ["The gain bench did not run, so no gain table was measured."]

    text += ["", "## Mismatch", ""]
    if "dc" in plots:
        text += [
            f"Baseband DC error of the {len(samples[TYPICAL])} samples at tt (bbdc bench in `signoff run {top['file']}`). "
            "The dotted lines are the row's 3-sigma bounds and the red lines the specification's limit.",
            "",
            "![Baseband DC error, samples at tt](bb_dc_error_histogram.png)",
        ]
    else:
        text += ["The bbdc samples were not run."]
    if "irr" in plots:
        text += ["", "Image rejection of the model's samples at each corner (model bench).", "",
                 "![Image rejection samples](irr_histogram.png)"]
    else:
        text += ["", "Image rejection samples are missing from this run, because the model bench did not run."]

    text += ["", "## Start-up trim and standby", ""]
    text += [
        "EN high wakes the IP. lotrim (rtl/lotrim.sv, outside the IP) holds the divider and the driver off, "
        "forces the top gain setting and runs a search of six comparator decisions on each path, with the "
        "tested path's quad chopped between two states and its code at 8 and 7 in them. It then stores the "
        "trim codes, releases the LO, the codes and the gain setting, and raises DONE about 8 us after EN. "
        "The trim DAC's levels are (m + 1/2) LSB of about 0.4 uA at the mirror input, and the search ends "
        "within half an LSB. EN low stops the clock inside the IP, opens the reference path, takes VBP to VDD "
        "and the mirror inputs, tails and quad bias to VSS.",
        "",
        "The trim's rows (trim DAC, comparator, search, decision pair, logic) and the standby rows are in the "
        "results table above. The wake time from EN to the output within 0.5 dB of its final level is measured "
        "outside the sign-off by `make cosim`, which runs one whole trim with lotrim in d_cosim (doc/wake.md).",
    ]
    if "trim" in plots:
        text += ["", "LO leakage of each model sample before and after the trim (model bench). The red line is "
                 f"the {number(trim_row['row']['min'])} dBc that the project's row asks at 3 sigma.", "",
                 "![LO leakage before and after trim](lo_leakage_trim.png)"]
        lines = []
        for corner in corners:
            cells = [corner]
            for width in (1, 2, 4, 8):
                values = trim_widths[width].get(corner, [])
                cells.append(number(three_sigma_low(values)) if len(values) > 1 else "not run")
            lines.append(cells)
        text += ["", "The trim is found at the top setting (eight array units) and kept at every setting. "
                 "Offsets average over the array units rather than scale with the width, so the trim does "
                 "less at one unit, which settings 0 to 4 use. LO leakage after trim at 3 sigma (dBc, model "
                 "bench), by array width:", "",
                 markdown_table(["Corner", "1 unit (settings 0 to 4)", "2 units (5, 6)", "4 units (7, 8)",
                                 "8 units (9, 10)"], lines)]
    else:
        text += ["", "The model's samples after trim are missing from this run."]

    text += ["", "## Output spectrum", ""]
    if "spectrum" in plots:
        text += ["The model's output spectrum at tt (model bench).", "", "![Output spectrum at tt](spectrum_tt.png)"]
    else:
        text += ["The output spectrum at tt is missing from this run, because the model bench did not run."]

    text += ["", "## Model", ""]
    if model_figures:
        rows = [[name, number(value)] for name, value in model_figures.items()]
        text += [f"The model bench printed at tt ({model_log.relative_to(signoff)}):", "",
                 markdown_table(["Figure", "Value"], rows)]
    else:
        text += ["The model's figures (irr, lo_leakage, evm, model_agreement) and its estimates are missing from "
                 "this run, because the model bench did not run."]
    chain_lo = []
    for corner in corners:
        post = signoff / top["name"] / "spec/chain" / corner / "post.log"
        if post.is_file() and "lo_dbc" in (figures := read_log(post)):
            chain_lo.append(figures["lo_dbc"])
    if chain_lo:
        text += ["", f"Without mismatch, the chain bench puts the LO line {span(chain_lo)} dBc below the wanted line "
                     f"over {len(chain_lo)} corners. This is no figure of the lo_leakage row, which needs the "
                     "model's mismatch samples."]

    text += [
        "",
        "## Layout and area",
        "",
        f"![bbcore layout]({os.path.relpath(layout_png, out)})",
        "",
        f"The drawn core (bbcore) covers {area:,.0f} um2, from {area_source}. The other blocks have no "
        "layout yet. The table below estimates the whole chain, and the estimate is not binding.",
        "",
    ]
    total = area + sum(value for _, value, _ in ESTIMATES)
    lines = [["bbcore", f"{area:,.0f}", "drawn, from its sign-off run"]]
    lines += [[block, f"{value:,.0f}", reason] for block, value, reason in ESTIMATES]
    lines.append(["chain, estimate", f"{total:,.0f}", f"{total / 1e6:.2f} mm2"])
    text += [markdown_table(["Block", "Area (um2)", "Basis"], lines)]

    text += ["", "## Run", ""]
    if changed:
        text += [f"These inputs of the runs differ from the files now in the tree: {', '.join(changed)}."]
    else:
        text += ["Every input of the runs that is in the tree equals the file now in the tree."]
    if not_here:
        text += ["", f"Not in the tree to compare: {', '.join(not_here)}."]
    if absent:
        text += ["", "Missing from this run:", ""] + [f"- {piece}" for piece in absent]

    (out / "datasheet.md").write_text("\n".join(text) + "\n")

    if readme:
        path = ROOT / "README.md"
        content = path.read_text()
        start, end = content.find(README_START), content.find(README_END)
        if start < 0 or end < start:
            fail("README.md lacks the results markers")
        table = results_table(entries, ["Parameter", "Limit", "Least", "Typical (tt)", "Greatest", "Unit", "Status", "Source"])
        content = content[:start] + README_START + "\n\n" + table + "\n\n" + content[end:]
        path.write_text(content)

    for piece in absent:
        print(f"datasheet: missing from this run: {piece}", file=sys.stderr)
    print(f"datasheet: wrote {out / 'datasheet.md'}")


def main():
    parser = argparse.ArgumentParser(description="Writes the elmtx datasheet from the last sign-off run.")
    parser.add_argument("--signoff", default=ROOT / "build/signoff", type=Path, help="folder of the sign-off runs (default build/signoff)")
    parser.add_argument("--out", default=ROOT / "doc", type=Path, help="folder for datasheet.md and its pictures (default doc)")
    parser.add_argument("--readme", action="store_true", help="also write the results table into README.md")
    arguments = parser.parse_args()
    try:
        write(arguments.signoff.resolve(), arguments.out.resolve(), arguments.readme)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
