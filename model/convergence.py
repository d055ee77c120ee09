import re
import sys
from pathlib import Path

import numpy as np

# The image and leakage rows read the mismatch samples, the others the nominal run.
FIGURES = {"irr_dbc": "samples", "lo_leakage_dbc": "samples", "iq_gain_error_pct": "samples",
           "iq_phase_error_deg": "samples", "evm_pct": "nominal", "pout_error_db": "nominal"}
THREE_SIGMA = ("irr_dbc", "lo_leakage_dbc")
LINE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")


def figures_by_run(folder):
    """Figures of each run (the nominal one and every sample) under a signoff output folder."""
    runs = {}
    for log in sorted(Path(folder).glob("spec/model/*/command.log")):
        values = {}
        for line in log.read_text().splitlines():
            match = LINE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
        runs[log.parent.name] = values
    if not runs:
        raise SystemExit(f"{folder} holds no model runs")
    return runs


def three_sigma(runs, name):
    values = np.array([values[name] for run, values in runs.items() if "sample" in run and name in values])
    return values.mean() - 3 * values.std(ddof=1) if len(values) > 1 else float("nan")


def main(reference, *others):
    chosen = figures_by_run(reference)
    print(f"{'setting':<16} {'figure':<20} {'largest difference':>18}  run")
    for other in others:
        compared = figures_by_run(other)
        for name, kind in FIGURES.items():
            differences = [(abs(compared[run][name] - values[name]), run) for run, values in chosen.items()
                           if name in values and name in compared.get(run, {}) and ("sample" in run) == (kind == "samples")]
            if differences:
                largest, run = max(differences)
                print(f"{Path(other).name:<16} {name:<20} {largest:>18.4g}  {run}")
        for name in THREE_SIGMA:
            difference = three_sigma(compared, name) - three_sigma(chosen, name)
            print(f"{Path(other).name:<16} {name + ' 3sigma':<20} {abs(difference):>18.4g}  samples")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: python3 -m model.convergence CHOSEN OTHER...")
    main(*sys.argv[1:])
