"""Figures of the self-test controller's routed layout, read from the flow's reports.

Route violations come from the detailed router's log and DRC report. Slack and area come
from one OpenSTA session for each corner (flow/sta.tcl), each with that corner's Liberty
alone, which print "name = value" lines.
"""
import argparse
import math
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "march_c" / "base"
CORNERS = ("slow", "fast")
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "core_area_um2")

# OpenSTA reports an unconstrained design's worst slack as about 1e30
LARGEST_SLACK_NS = 1e3


class ReportError(Exception):
    pass


def route_violations(log_text):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the route log has no final violation count (DRT-0199)")
    return int(counts[-1])


def antenna_violations(log_text):
    if "detailed_route" not in log_text:
        raise ReportError("the route log does not show detailed_route")
    after = log_text[log_text.rindex("detailed_route"):]
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", after)
    if not counts:
        raise ReportError("the route log has no antenna check after detailed routing (ANT-0002)")
    return int(counts[-1])


def drc_report_violations(report_text):
    return len(re.findall(r"^\s*violation type:", report_text, flags=re.MULTILINE))


def sta_figures(log_text):
    for line in log_text.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise ReportError(f"OpenSTA stopped: {line.strip()}")
        # A clean session prints no warning, so any warning means that a constraint did not apply.
        if line.startswith("[WARNING") or line.startswith("Warning"):
            raise ReportError(f"OpenSTA warned: {line.strip()}")

    figures = {}
    for name in STA_FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", log_text, flags=re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"{name} appears {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"{name} is not a number: {values[0]!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{name} is not finite: {values[0]!r}")
        figures[name] = value

    if abs(figures["setup_slack_ns"]) > LARGEST_SLACK_NS or abs(figures["hold_slack_ns"]) > LARGEST_SLACK_NS:
        raise ReportError("a slack of more than a microsecond means that no path is constrained")
    if figures["core_area_um2"] <= 0:
        raise ReportError("the core area is not positive")
    return figures


def read(path):
    if not path.is_file():
        raise ReportError(f"no report at {path}")
    return path.read_text(errors="replace")


def collect(work):
    route_log = read(work / "logs" / STAGE / "5_2_route.log")
    drc_report = read(work / "reports" / STAGE / "5_route_drc.rpt")
    figures = {
        "route_violations": max(route_violations(route_log), drc_report_violations(drc_report)),
        "antenna_violations": antenna_violations(route_log),
    }

    areas = []
    for corner in CORNERS:
        corner_figures = sta_figures(read(work / f"sta_{corner}.log"))
        figures[f"setup_slack_{corner}_ns"] = corner_figures["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = corner_figures["hold_slack_ns"]
        areas.append(corner_figures["core_area_um2"])
    if max(areas) - min(areas) > 0.1:
        raise ReportError(f"the corners' sessions read different layouts (core areas {areas})")
    figures["area_um2"] = areas[0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flowreport")
    parser.add_argument("--work", type=Path, required=True, help="the flow's WORK_HOME")
    args = parser.parse_args(argv)

    try:
        figures = collect(args.work)
    except ReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1

    for name in ("route_violations", "antenna_violations"):
        print(f"{name} = {figures[name]}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
