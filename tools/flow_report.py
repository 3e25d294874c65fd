"""Figures of the flow bench from the reports of the OpenROAD flow of pp_seq (flow/run.sh).

Prints exactly three figures:
  violations      routing DRC left by the detailed router, antenna violations from check_antennas,
                  the flow's KLayout DRC items, and the slew, capacitance and fanout violations of the
                  final design, all added up
  setup_slack_ns  worst setup slack over the slow and fast corners (routed, extracted, 5% derate)
  hold_slack_ns   worst hold slack over the same corners
and exits non-zero when a report is missing or cannot be read.

With --netlist (the SPICE netlist that the transistor benches simulate) it first checks that the
flow implements that same circuit: the same ports, flops and clock gate as the flow's own synthesis
(--synth, default results/.../1_2_yosys.v under WORK).

Usage: python3 tools/flow_report.py WORK [--netlist SPICE]      (WORK is the flow's WORK_HOME)
       python3 tools/flow_report.py --reports DIR --logs DIR [--netlist SPICE --synth VERILOG]
"""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

PLATFORM_PATH = Path("ihp-sg13g2") / "pp_seq" / "base"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")
# Beyond this a slack is OpenSTA's infinity: nothing was timed
UNTIMED_NS = 1e6


class ReportError(Exception):
    """A report is missing or cannot be read."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report: {path}")
    return path.read_text(encoding="utf-8", errors="replace")


def route_drc_count(path):
    """Violations left by the detailed router (5_route_drc.rpt, empty when clean)."""
    text = _read(path)
    count = len(re.findall(r"(?m)^violation type: ", text))
    if count == 0 and text.strip():
        raise ReportError(f"no violation entries in a non-empty routing DRC report: {path}")
    return count


def antenna_count(route_log, antenna_report):
    """Net violations of the last check_antennas of the detailed route stage."""
    _read(antenna_report)
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", _read(route_log))
    if not found:
        raise ReportError(f"no check_antennas result in {route_log}")
    return int(found[-1])


def klayout_drc_count(path):
    """Items of the flow's KLayout DRC report database (6_drc.lyrdb)."""
    try:
        root = ET.fromstring(_read(path))
    except ET.ParseError as error:
        raise ReportError(f"unreadable DRC database {path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"not a KLayout report database with items: {path}")
    return len(items.findall("item"))


def final_checks(path):
    """Slack at each corner and electrical counts written by flow/final_checks.tcl."""
    values = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(\w+)\s+(\S+)\s*", line)
        if not match:
            raise ReportError(f"{path}:{number}: unreadable line {line!r}")
        scope, name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: not a number {text!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {scope} {name} is {text}")
        values[scope, name] = value

    slack = {}
    for name in SLACKS:
        for corner in CORNERS:
            if (corner, name) not in values:
                raise ReportError(f"{path}: no {name} for corner {corner}")
            if abs(values[corner, name]) >= UNTIMED_NS:
                raise ReportError(f"{path}: {name} at {corner} is unbounded, so no path was timed")
        slack[name] = min(values[corner, name] for corner in CORNERS)
    for name in ELECTRICAL + ("clock_gates",):
        if ("all", name) not in values:
            raise ReportError(f"{path}: no count of {name}")
    if values["all", "clock_gates"] != 1:
        raise ReportError(f"{path}: {values['all', 'clock_gates']:g} sg13g2_lgcp_1 in the final design, not 1")
    electrical = sum(int(values["all", name]) for name in ELECTRICAL)
    return slack, electrical


# Cells that hold the sequencer's state: the flops and the hand-made clock gate
STATE_CELL = re.compile(r"^sg13g2_(dfrbp\w*|lgcp_1)$")


def _state_cells(names):
    counts = {}
    for name in names:
        if STATE_CELL.match(name):
            counts[name] = counts.get(name, 0) + 1
    return counts


def spice_design(path, top="pp_seq"):
    """Ports (supplies left out) and state cells of subcircuit top in a SPICE netlist."""
    lines = _read(path).splitlines()
    header = [n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{top}\s", line)]
    if len(header) != 1:
        raise ReportError(f"{path}: {len(header)} definitions of subcircuit {top}, not 1")
    start = header[0]
    ports = [p for p in lines[start].split()[2:] if p.lower() not in ("vdd", "vss")]
    cells = []
    for line in lines[start + 1:]:
        if re.match(r"(?i)\.ends", line):
            break
        fields = line.split()
        if fields and fields[0][0] in "xX":
            cells.append(fields[-1])
    else:
        raise ReportError(f"{path}: subcircuit {top} has no .ends")
    return ports, _state_cells(cells)


def verilog_design(path, top="pp_seq"):
    """Ports and state cells of module top in a flat gate-level Verilog netlist."""
    text = _read(path)
    match = re.search(rf"(?s)\bmodule\s+{top}\s*\((.*?)\);(.*?)\bendmodule", text)
    if not match:
        raise ReportError(f"{path}: no module {top}")
    ports = [p.strip() for p in match.group(1).split(",") if p.strip()]
    cells = re.findall(r"(?m)^\s*(sg13g2_\w+)\s", match.group(2))
    return ports, _state_cells(cells)


def same_circuit(spice, verilog):
    """Fails unless the simulated netlist and the flow's synthesis have the same ports and state cells."""
    simulated, implemented = spice_design(spice), verilog_design(verilog)
    if simulated != implemented:
        raise ReportError(f"the simulated netlist {spice} (ports, state cells {simulated}) is not "
                          f"the circuit of the flow {verilog} ({implemented})")


def figures(reports, logs):
    """The three figures of the flow bench, from the flow's report and log folders."""
    reports, logs = Path(reports), Path(logs)
    slack, electrical = final_checks(reports / "pp_seq_checks.rpt")
    violations = (route_drc_count(reports / "5_route_drc.rpt")
                  + antenna_count(logs / "5_2_route.log", reports / "drt_antennas.log")
                  + klayout_drc_count(reports / "6_drc.lyrdb")
                  + electrical)
    return {"violations": violations,
            "setup_slack_ns": slack["setup_slack_ns"],
            "hold_slack_ns": slack["hold_slack_ns"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", nargs="?", help="the flow's WORK_HOME")
    parser.add_argument("--reports", help="the flow's reports folder")
    parser.add_argument("--logs", help="the flow's logs folder")
    parser.add_argument("--netlist", help="SPICE netlist of pp_seq that the benches simulate")
    parser.add_argument("--synth", help="the flow's synthesised netlist (default 1_2_yosys.v under WORK)")
    args = parser.parse_args(argv)
    synth = args.synth
    if args.work:
        reports = Path(args.work) / "reports" / PLATFORM_PATH
        logs = Path(args.work) / "logs" / PLATFORM_PATH
        synth = synth or Path(args.work) / "results" / PLATFORM_PATH / "1_2_yosys.v"
    elif args.reports and args.logs:
        reports, logs = args.reports, args.logs
    else:
        parser.error("give WORK, or both --reports and --logs")
    if args.netlist and not synth:
        parser.error("--netlist needs WORK or --synth")
    try:
        if args.netlist:
            same_circuit(args.netlist, synth)
        found = figures(reports, logs)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
