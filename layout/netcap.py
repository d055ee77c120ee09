"""Sum the extracted capacitance of each net of the drawn core, in fF."""

import collections
import re
import sys

UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text}")
    value, unit = match.groups()
    return float(value) * UNITS.get(unit, 1e15)


def main(path):
    total = collections.Counter()
    to_ground = collections.Counter()
    for line in open(path):
        if not line.startswith("C"):
            continue
        _, first, second, value = line.split()[:4]
        femto = farads(value)
        total[first] += femto
        total[second] += femto
        if second == "VSS":
            to_ground[first] += femto
        elif first == "VSS":
            to_ground[second] += femto
    print(f"{'net':14s} {'total':>8s} {'to VSS':>8s}")
    for net, femto in sorted(total.items(), key=lambda item: -item[1]):
        print(f"{net:14s} {femto:8.1f} {to_ground[net]:8.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bbcore/netlists/bbcore.spice")
