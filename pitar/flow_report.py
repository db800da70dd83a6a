"""Figures of the stock OpenROAD flow's runs on the logic's hardened blocks."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

BLOCKS = ("rx_slice", "tx_slice", "rx_common", "tx_common")
CORNERS = ("slow", "fast")
PLATFORM = "ihp-sg13g2"

ELAPSED = re.compile(r"^Elapsed time: ([\d:.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)", re.M)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowReportError(ValueError):
    """A flow output that is missing, empty or not in the form expected."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing file {path}")
    text = path.read_text()
    if not text.strip():
        raise FlowReportError(f"{path} is empty")
    return text


def read_slack(path):
    """The slack script's figures: {'setup_slow': ns, ..., 'derate_late': %, 'antenna_nets': n, 'paths': {...}}."""
    text = read_text(path)
    found = {"paths": {}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if len(words) == 3 and words[0] in ("setup_slack", "hold_slack") and words[1] in CORNERS:
                key = f"{words[0].split('_')[0]}_{words[1]}"
                value = float(words[2])
            elif len(words) == 3 and words[0] == "derate" and words[1] in ("late", "early"):
                key = f"derate_{words[1]}"
                value = float(words[2])
            elif len(words) == 2 and words[0] == "antenna_nets":
                key = "antenna_nets"
                value = int(words[1])
            elif words[:1] == ["path"] and len(words) in (4, 6) and words[1] in ("setup", "hold") and words[2] in CORNERS:
                found["paths"][f"{words[1]}_{words[2]}"] = words[3:]
                continue
            else:
                raise ValueError("not a line of the slack script")
        except ValueError as error:
            raise FlowReportError(f"{path}:{number}: {error}: {line!r}") from None
        if not math.isfinite(value):
            raise FlowReportError(f"{path}:{number}: not a number: {line!r}")
        if key in found:
            raise FlowReportError(f"{path}:{number}: {key} given twice")
        found[key] = value
    wanted = [f"{kind}_{corner}" for kind in ("setup", "hold") for corner in CORNERS]
    wanted += ["derate_late", "derate_early", "antenna_nets"]
    if missing := [key for key in wanted if key not in found]:
        raise FlowReportError(f"{path} lacks {', '.join(missing)}")
    return found


def read_elapsed(log_folder):
    """Wall and CPU seconds summed over every step's log; every step log must end with its time."""
    logs = sorted(Path(log_folder).glob("[0-9]_*.log"))
    if not logs:
        raise FlowReportError(f"no step logs in {log_folder}")
    wall = cpu = 0.0
    for log in logs:
        times = ELAPSED.findall(read_text(log))
        if len(times) != 1:
            raise FlowReportError(f"{log} gives its elapsed time {len(times)} times, not once")
        clock, user, system = times[0]
        seconds = 0.0
        for part in clock.split(":"):
            seconds = 60 * seconds + float(part)
        wall += seconds
        cpu += float(user) + float(system)
    return wall, cpu


def read_route_violations(route_log, drc_report):
    """Detailed-routing violations left after the last iteration, checked against the DRC report."""
    counts = ROUTE_VIOLATIONS.findall(read_text(route_log))
    if not counts:
        raise FlowReportError(f"{route_log} gives no violation count")
    count = int(counts[-1])
    drc_report = Path(drc_report)
    if not drc_report.is_file():
        raise FlowReportError(f"missing file {drc_report}")
    # The router writes an empty report when it leaves no violation.
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report.read_text()))
    if listed != count:
        raise FlowReportError(f"{route_log} counts {count} violations but {drc_report} lists {listed}")
    return count


def read_cells(metrics):
    """Standard cells (fill excluded) and their area in um2 from the final report's metrics."""
    try:
        values = json.loads(read_text(metrics))
        cells = int(values["finish__design__instance__count__stdcell"])
        area = float(values["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowReportError(f"{metrics}: {error!r}") from None
    return cells, area


def read_block(folder, block):
    """Every figure of one block's run in build/flow/BLOCK."""
    folder = Path(folder)
    logs = folder / "logs" / PLATFORM / block / "base"
    reports = folder / "reports" / PLATFORM / block / "base"
    slack = read_slack(folder / "slack.txt")
    cells, area = read_cells(logs / "6_report.json")
    wall, cpu = read_elapsed(logs)
    figures = {f"{kind}_slack_{corner}_ns": slack[f"{kind}_{corner}"] for kind in ("setup", "hold") for corner in CORNERS}
    figures |= {
        "derate_percent": min(slack["derate_late"], slack["derate_early"]),
        "drc_violations": read_route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt"),
        "antenna_violations": slack["antenna_nets"],
        "cells": cells,
        "area_um2": area,
        "flow_minutes": wall / 60,
        "cpu_minutes": cpu / 60,
    }
    return figures, slack["paths"]


def combine(blocks):
    """The figures over every block: the worst slack, the smallest derate, and summed violations."""
    if not blocks:
        raise FlowReportError("no block to combine")
    every = list(blocks.values())
    combined = {name: min(figures[name] for figures in every)
                for name in [f"{kind}_slack_{corner}_ns" for kind in ("setup", "hold") for corner in CORNERS]}
    combined["derate_percent"] = min(figures["derate_percent"] for figures in every)
    for name in ("drc_violations", "antenna_violations"):
        combined[name] = sum(figures[name] for figures in every)
    return combined


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the folder that holds one run folder for each block (build/flow)")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    args = parser.parse_args(argv)

    blocks, failed = {}, []
    for block in args.blocks:
        try:
            blocks[block], paths = read_block(Path(args.folder) / block, block)
        except FlowReportError as error:
            print(f"{block}: {error}", file=sys.stderr)
            failed.append(block)
            continue
        for name, value in blocks[block].items():
            print(f"{block}_{name} = {value:.6g}")
        for key, path in sorted(paths.items()):
            kind, corner = key.split("_")
            if blocks[block][f"{kind}_slack_{corner}_ns"] < 0 and len(path) == 3:
                print(f"{block} misses {kind} at the {corner} corner: {path[0]} to {path[1]} through {path[2]} cells")

    if failed:
        print(f"no combined figures: {', '.join(failed)} gave no readable report", file=sys.stderr)
        return 1
    for name, value in combine(blocks).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
