"""Trim codes of the d_cosim run against the search deck's, sample by sample, and the wake time."""

import re
import sys
from pathlib import Path

WAKE_LIMIT_US = 10.0


def figures(log):
    """The first value of each 'name = number' line, as printed."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log.read_text(errors="replace")):
        found.setdefault(name, value)
    return found


def level(negative, magnitude):
    """Trim level in LSB: the DAC's levels sit at (m + 1/2) LSB."""
    return (-1 if negative else 1) * (magnitude + 0.5)


def main(search_folder, cosim_folder):
    search_runs = sorted(Path(search_folder).glob("spec/trimsearch/tt*_sample_*/run.log"))
    cosim_runs = sorted(Path(cosim_folder).glob("spec/cosim/tt*_sample_*/run.log"))
    if not search_runs or len(search_runs) != len(cosim_runs):
        print(f"cosim_codes: {len(search_runs)} search runs against {len(cosim_runs)} cosim runs", file=sys.stderr)
        return 1

    codes_off = wake_over = False
    print(f"{'sample':>6} {'path':>4} {'cosim':>6} {'search':>6} {'difference (LSB)':>17}")
    for search_log, cosim_log in zip(search_runs, cosim_runs):
        sample = search_log.parent.name.rsplit("_", 1)[1]
        if cosim_log.parent.name.rsplit("_", 1)[1] != sample:
            print(f"cosim_codes: sample {sample} has no cosim run", file=sys.stderr)
            return 1
        search, cosim = figures(search_log), figures(cosim_log)
        for path in "iq":
            try:
                searched = search[f"code_{path}"]
                search_level = level(searched.startswith("-"), abs(round(float(searched))))
                cosim_level = level(float(cosim[f"sign_{path}"]) > 0.5, round(float(cosim[f"magnitude_{path}"])))
            except (KeyError, ValueError) as error:
                print(f"cosim_codes: sample {sample} path {path.upper()} has no code ({error})", file=sys.stderr)
                return 1
            difference = cosim_level - search_level
            codes_off |= abs(difference) > 1
            shown = [f"{value - 0.5:+.0f}" if value > 0 else f"-{-value - 0.5:.0f}" for value in (cosim_level, search_level)]
            print(f"{sample:>6} {path.upper():>4} {shown[0]:>6} {shown[1]:>6} {difference:>17.0f}")
            print(f"sample{sample}_code_{path}_difference_lsb = {difference:.0f}")
        for name in ("done_us", "wake_us"):
            if name not in cosim:
                print(f"cosim_codes: sample {sample} printed no {name}", file=sys.stderr)
                return 1
            print(f"sample{sample}_{name} = {float(cosim[name]):.4f}")
        wake_over |= float(cosim["wake_us"]) > WAKE_LIMIT_US

    # 1 when every code is within one LSB of the search's, and every wake within the limit
    print(f"code_agreement = {0 if codes_off else 1}")
    print(f"wake_met = {0 if wake_over else 1}")
    return 1 if codes_off or wake_over else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
