import re
import sys
from pathlib import Path

FIGURES = ("irr_dbc", "lo_leakage_dbc", "evm_pct", "pout_error_db")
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


def main(reference, *others):
    chosen = figures_by_run(reference)
    print(f"{'setting':<16} {'figure':<16} {'largest difference':>20}  run")
    for other in others:
        compared = figures_by_run(other)
        for name in FIGURES:
            differences = [(abs(compared[run][name] - values[name]), run) for run, values in chosen.items()
                           if name in values and name in compared.get(run, {})]
            if differences:
                largest, run = max(differences)
                print(f"{Path(other).name:<16} {name:<16} {largest:>20.4g}  {run}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: python3 -m model.convergence CHOSEN OTHER...")
    main(*sys.argv[1:])
