"""Usage: python3 layout/merge_fingers.py EXTRACTED MERGED"""
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"^(?P<name>X\S+)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s+"
                 r"(?P<model>sg13_(?:lv|hv)_(?:nmos|pmos))\s+(?P<rest>.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


# Fingers that share gate, bulk, drain and source nets, length and finger width become one device
# of ng fingers, with each net's junction area and perimeter summed, so the simulated capacitance
# stays Magic's. They are merged with ng and never with m, because the kit draws one mismatch
# sample an instance and scales it with the whole gate area. Dummies whose four terminals are one
# net carry no current or charge and are left out.
def merge(lines):
    groups = defaultdict(list)
    order = []
    kept = []
    dropped = 0
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        device = match.groupdict()
        device["parameters"] = {key.lower(): word for key, word in PARAMETER.findall(device["rest"])}
        if "ng" in device["parameters"] or "m" in device["parameters"] or "nf" in device["parameters"]:
            raise ValueError(f"{device['name']} is already a multi-finger or multiplied device")
        if len({device["d"], device["g"], device["s"], device["b"]}) == 1:
            dropped += 1
            continue
        parameters = device["parameters"]
        key = (device["model"].lower(), device["g"], device["b"], frozenset((device["d"], device["s"])),
               value(parameters["l"]), value(parameters["w"]), parameters.get("pre_layout", "0"))
        if key not in groups:
            order.append(key)
        groups[key].append(device)

    devices = []
    for key in order:
        fingers = groups[key]
        first = fingers[0]
        drain, source = first["d"], first["s"]
        area, perimeter = defaultdict(float), defaultdict(float)
        for finger in fingers:
            parameters = finger["parameters"]
            area[finger["d"]] += value(parameters.get("ad", "0"))
            perimeter[finger["d"]] += value(parameters.get("pd", "0"))
            area[finger["s"]] += value(parameters.get("as", "0"))
            perimeter[finger["s"]] += value(parameters.get("ps", "0"))
        if drain == source:
            area[source] /= 2
            perimeter[source] /= 2
        model, gate, bulk, _, length, width, pre_layout = key
        devices.append(f"{first['name']} {drain} {gate} {source} {bulk} {model} "
                       f"w={width * len(fingers):.6g} l={length:.6g} ng={len(fingers)} "
                       f"ad={area[drain]:.6g} pd={perimeter[drain]:.6g} "
                       f"as={area[source]:.6g} ps={perimeter[source]:.6g} pre_layout={pre_layout}")
    return kept, devices, dropped, sum(len(fingers) for fingers in groups.values())


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"{source} holds no subcircuit", file=sys.stderr)
        return 1
    kept, devices, dropped, fingers = merge(lines)
    if not devices:
        print(f"{source} holds no transistor", file=sys.stderr)
        return 1

    # The devices go right after the subcircuit line, and every other line keeps its place.
    start = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    header = [f"* Written by layout/merge_fingers.py from {source.name}: {fingers} fingers in "
              f"{len(devices)} devices, {dropped} shorted dummies left out"]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header + kept[:start] + devices + kept[start:]) + "\n")
    print(f"{target}: {fingers} fingers merged into {len(devices)} devices, {dropped} dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
