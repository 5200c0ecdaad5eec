#!/usr/bin/env python3
import os
import re
import sys

CORNERS = ("slow", "fast")
ROUTE_LOG = os.path.join("logs", "ihp-sg13g2", "controller", "base", "5_2_route.log")
DRC_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.$")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)$")
EDGE_LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s+clock \S+ \((?:rise|fall) edge\)$")
ARRIVAL_LINE = re.compile(r"^\s+(\S+)\s+data arrival time$")
DERATE_LINE = re.compile(r"^set_timing_derate (.*) (\S+)$")

# The derate held in the session must show in the path delays to this
# many percent; the paths are printed to 1 fs.
DERATE_AGREEMENT_PCT = 0.01


class ReportError(ValueError):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None


def count(text, where):
    if not text.isdigit():
        raise ReportError(f"{where}: '{text}' is not a count")
    return int(text)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def route_violations(text, where):
    """Violations left by the last detailed routing pass, plus antenna nets."""
    drc = [m for m in map(DRC_LINE.search, text.splitlines()) if m]
    antenna = [m for m in map(ANTENNA_LINE.search, text.splitlines()) if m]
    if not drc:
        raise ReportError(f"{where}: no violation count of the detailed router")
    if not antenna:
        raise ReportError(f"{where}: no antenna check")
    return count(drc[-1].group(1), where) + count(antenna[-1].group(1), where)


def sections(text, where):
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("section "):
            name = line[len("section "):].strip()
            if name in found:
                raise ReportError(f"{where}: section '{name}' twice")
            found[name] = []
        elif name is None:
            if line.strip():
                raise ReportError(f"{where}: '{line}' before the first section")
        else:
            found[name].append(line)
    if "end" not in found:
        raise ReportError(f"{where}: report ends early")
    return found


def slacks(lines, where):
    """{'max': worst setup slack, 'min': worst hold slack} from report_worst_slack."""
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{where}: unread line '{line}'")
        found[match.group(1)] = number(match.group(2), where)
    for delay in ("max", "min"):
        if delay not in found:
            raise ReportError(f"{where}: no worst {delay} slack")
    return found


def path_delay(lines, where):
    """Data arrival less the launch edge of the first path in an OpenSTA report."""
    edge = arrival = None
    for line in lines:
        if edge is None and (match := EDGE_LINE.match(line)):
            edge = number(match.group(2), where)
        elif edge is not None and (match := ARRIVAL_LINE.match(line)):
            arrival = number(match.group(1), where)
            break
    if edge is None or arrival is None:
        raise ReportError(f"{where}: no path")
    delay = arrival - edge
    if delay <= 0:
        raise ReportError(f"{where}: path delay {delay} ns")
    return delay


def held_derate(text, where):
    """Least late and early derate in percent from the SDC that the session wrote."""
    late, early = [], []
    for line in text.splitlines():
        match = DERATE_LINE.match(line)
        if not match:
            continue
        options = match.group(1).split()
        factor = number(match.group(2), where)
        if "-late" in options:
            late.append(100 * (factor - 1))
        elif "-early" in options:
            early.append(100 * (1 - factor))
        else:
            raise ReportError(f"{where}: derate '{line}' is neither early nor late")
    if not late or not early:
        raise ReportError(f"{where}: no early and late derate")
    return min(late), min(early)


def corner_figures(folder, corner):
    path = os.path.join(folder, "report", f"{corner}.rpt")
    parts = sections(read(path), path)
    for name in ("slack", "derated max", "derated min", "plain max", "plain min"):
        if name not in parts:
            raise ReportError(f"{path}: no section '{name}'")
    slack = slacks(parts["slack"], path)
    late, early = held_derate(read(path + ".sdc"), path + ".sdc")
    measured_late = 100 * (path_delay(parts["derated max"], path) / path_delay(parts["plain max"], path) - 1)
    measured_early = 100 * (1 - path_delay(parts["derated min"], path) / path_delay(parts["plain min"], path))
    for held, measured, side in ((late, measured_late, "late"), (early, measured_early, "early")):
        if abs(held - measured) > DERATE_AGREEMENT_PCT:
            raise ReportError(f"{path}: {side} derate {held:.4f} % held but {measured:.4f} % in the path")
    return {"setup": slack["max"], "hold": slack["min"], "derate": min(late, early)}


def figures(folder):
    log = os.path.join(folder, ROUTE_LOG)
    result = {"route_violations": route_violations(read(log), log)}
    corners = {corner: corner_figures(folder, corner) for corner in CORNERS}
    for corner, values in corners.items():
        result[f"setup_slack_{corner}_ns"] = values["setup"]
        result[f"hold_slack_{corner}_ns"] = values["hold"]
    result["setup_slack_ns"] = min(values["setup"] for values in corners.values())
    result["hold_slack_ns"] = min(values["hold"] for values in corners.values())
    result["derate_pct"] = round(min(values["derate"] for values in corners.values()), 4)
    return result


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: flow.py FLOW_WORK_FOLDER")
    for name, value in figures(argv[1]).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ReportError as error:
        sys.exit(f"flow.py: {error}")
