import json
import math
import re
import sys
from pathlib import Path

DESIGN = "ihp-sg13g2/elmtx_ctl/base"


def fail(message):
    sys.exit(f"flow: {message}")


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()


def corner_slacks(log):
    figures = {}
    for name in ("corner_setup_slack_ns", "corner_hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            fail(f"no single {name} in an OpenSTA log")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) > 1e6:
            fail(f"{name} is {found[0]}, so no path was timed")
        figures[name] = value
    return figures


def main():
    work = Path(sys.argv[1])
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    # TIMING
    slacks = [corner_slacks(read(work / f"sta_{corner}.log")) for corner in ("slow", "fast")]
    setup = min(corner["corner_setup_slack_ns"] for corner in slacks)
    hold = min(corner["corner_hold_slack_ns"] for corner in slacks)

    # DETAILED ROUTE DRC
    drc_report = read(reports / "5_route_drc.rpt")
    drc = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if drc == 0 and drc_report.strip():
        fail("5_route_drc.rpt holds text but no violation entry")
    metrics = json.loads(read(logs / "5_2_route.json"))
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if not isinstance(metrics.get(key), int):
            fail(f"5_2_route.json has no {key}")
    if metrics["detailedroute__route__drc_errors"] != drc:
        fail(f"5_route_drc.rpt lists {drc} violations, the route metrics "
             f"{metrics['detailedroute__route__drc_errors']}")

    # ANTENNAS
    # The last check in the route log is the one after the final repair.
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", read(logs / "5_2_route.log"))
    if not found:
        fail("5_2_route.log has no antenna check")
    antenna = int(found[-1])
    if antenna != metrics["detailedroute__antenna__violating__nets"]:
        fail("the route log and its metrics disagree on antenna violations")

    # AREA
    final = json.loads(read(logs / "6_report.json"))
    for key in ("finish__design__instance__area__stdcell", "finish__design__instance__count__stdcell"):
        if key not in final:
            fail(f"6_report.json has no {key}")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + antenna}")
    print(f"cell_area_um2 = {final['finish__design__instance__area__stdcell']:.1f}")
    print(f"cells = {final['finish__design__instance__count__stdcell']}")


main()
