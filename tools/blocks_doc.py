#!/usr/bin/env python3
"""Writes doc/blocks.rst from blocks bench runs at typ, slow_cold and fast_hot."""

import argparse
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures as run_figures  # noqa: E402

BENCH = "blocks"
LOGS = ("run.log", "post.log")
EXTRACTED = ("pp_line", "pp_bank")
CORNERS = {
    "typ": "typ (tt, 1.2 V, 27 C)",
    "slow_cold": "slow_cold (ss, 1.08 V, 0 C, wcs caps)",
    "fast_hot": "fast_hot (ff, 1.32 V, 70 C, bcs caps)",
}
CODES = (("r0_c00", "r0 c0"), ("r0_c15", "r0 c15"), ("r1_c00", "r1 c0"), ("r1_c15", "r1 c15"))
ROWS = (
    ("rising cell delay (ps)", "line_rise_ps"),
    ("falling cell delay (ps)", "line_fall_ps"),
    ("gate rise 20-80%, mean (ps)", "gate_rise_mean_ps"),
    ("gate rise 20-80%, worst (ps)", "gate_rise_worst_ps"),
    ("gate fall 20-80%, mean (ps)", "gate_fall_mean_ps"),
    ("gate fall 20-80%, worst (ps)", "gate_fall_worst_ps"),
    ("pull-down window, mean (ps)", "window_down_mean_ps"),
    ("pull-down window, shortest (ps)", "window_down_shortest_ps"),
    ("pull-down window, longest (ps)", "window_down_longest_ps"),
    ("pull-up window, mean (ps)", "window_up_mean_ps"),
    ("pull-up window, shortest (ps)", "window_up_shortest_ps"),
    ("pull-up window, longest (ps)", "window_up_longest_ps"),
    ("node capacitance (fF)", "node_cap_ff"),
    ("node half-cycle swing, smallest (mV)", "node_half_swing_min_mv"),
    ("node half-cycle swing, median (mV)", "node_half_swing_median_mv"),
    ("ant half-cycle swing, smallest (mV)", "ant_half_swing_min_mv"),
    ("ant half-cycle swing, median (mV)", "ant_half_swing_median_mv"),
    ("node walk in the burst (mV)", "node_walk_mv"),
    ("node shift from rest (mV)", "node_shift_mv"),
    ("fc (GHz)", "fc_ghz"),
    ("cycles", "cycles"),
    ("bin below 2 GHz (dB)", "lump_db"),
    ("bw10 (MHz)", "bw10_mhz"),
    ("swing (mVpp)", "swing_mvpp"),
)
LABEL_WIDTH = 38
VALUE_WIDTH = 9


class BlocksDocError(ValueError):
    pass


# Runs

def read_run(corner, folder):
    folder = Path(folder)
    spec = folder / "spec" / BENCH / corner
    if not spec.is_dir():
        raise BlocksDocError(f"{corner}: {spec} not found, is {folder} a {corner} run of the {BENCH} bench?")

    # The intro says the line and bank are extracted, so a schematic run is refused.
    for cell in EXTRACTED:
        if not (folder / "netlists" / f"{cell}.spice").is_file():
            raise BlocksDocError(f"{corner}: {folder} did not simulate the extraction of {cell}")

    try:
        found = run_figures.read(spec, LOGS)
        figures = {key: run_figures.single(found, key, spec) for key in found}
    except run_figures.FigureError as error:
        raise BlocksDocError(str(error)) from None

    missing = [f"{tag}_{name}" for tag, _ in CODES for _, name in ROWS if f"{tag}_{name}" not in figures]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise BlocksDocError(f"{corner}: {spec} lacks {shown}")
    return figures


def parse_runs(pairs):
    runs = {}
    for pair in pairs:
        corner, _, folder = pair.partition("=")
        if not folder:
            raise BlocksDocError(f"{pair!r}: expected corner=folder")
        if corner not in CORNERS:
            raise BlocksDocError(f"{corner}: not one of {', '.join(CORNERS)}")
        if corner in runs:
            raise BlocksDocError(f"{corner}: given twice")
        runs[corner] = folder
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise BlocksDocError(f"no run for {', '.join(missing)}")
    return runs


# Tables

def number(value, name):
    if name == "cycles":
        return f"{value:.0f}"
    return f"{value:.4g}"


def table(figures):
    rule = "  ".join(["=" * LABEL_WIDTH] + ["=" * VALUE_WIDTH] * len(CODES))
    head = ["figure".ljust(LABEL_WIDTH)] + [code.ljust(VALUE_WIDTH) for _, code in CODES]
    lines = [rule, "  ".join(head).rstrip(), rule]
    for label, name in ROWS:
        cells = [label.ljust(LABEL_WIDTH)]
        cells += [number(figures[f"{tag}_{name}"], name).ljust(VALUE_WIDTH) for tag, _ in CODES]
        lines.append("  ".join(cells).rstrip())
    lines.append(rule)
    return lines


# Summary

def spread(runs, name):
    values = [figures[f"{tag}_{name}"] for figures in runs.values() for tag, _ in CODES]
    return min(values), max(values)


def balance(runs, band):
    ratios = [figures[f"{tag}_window_up_mean_ps"] / figures[f"{tag}_window_down_mean_ps"]
              for figures in runs.values() for tag, _ in CODES if tag.startswith(band)]
    return min(ratios), max(ratios)


def closing(runs):
    edges = (min(spread(runs, "gate_rise_mean_ps")[0], spread(runs, "gate_fall_mean_ps")[0]),
             max(spread(runs, "gate_rise_worst_ps")[1], spread(runs, "gate_fall_worst_ps")[1]))
    windows = (min(spread(runs, "window_down_shortest_ps")[0], spread(runs, "window_up_shortest_ps")[0]),
               max(spread(runs, "window_down_longest_ps")[1], spread(runs, "window_up_longest_ps")[1]))
    low, high = balance(runs, "r0"), balance(runs, "r1")
    walks = []
    for corner, figures in runs.items():
        least, most = spread({corner: figures}, "node_walk_mv")
        walks.append(f"{least:.0f} to {most:.0f} mV at {corner}")
    worst_bin = max((figures[f"{tag}_lump_db"], code, corner)
                    for corner, figures in runs.items() for tag, code in CODES)
    short = [f"{code} at {corner} ({figures[f'{tag}_cycles']:.0f})"
             for corner, figures in runs.items() for tag, code in CODES if figures[f"{tag}_cycles"] != 12]

    text = (
        f"The gate edges take {edges[0]:.0f} to {edges[1]:.0f} ps over the corners, against windows of "
        f"{windows[0]:.0f} to {windows[1]:.0f} ps. "
        f"The pull-up windows are {low[0]:.2f} to {low[1]:.2f} times the pull-downs in the low range and "
        f"{high[0]:.2f} to {high[1]:.2f} times in the high range. "
        f"Over the four codes the node walks by {', '.join(walks[:-1])} and {walks[-1]}. "
        f"The bin below 2 GHz is highest at {worst_bin[1]}, {worst_bin[2]}, where it reads {worst_bin[0]:.1f} dB. "
    )
    if short:
        text += f"The burst counts fewer than 12 cycles at {', '.join(short)}."
    else:
        text += "The burst counts 12 cycles at every code and corner."
    return textwrap.wrap(text, 90)


# Page

INTRO = """\
Block bench results
===================

``make blocks CORNER=<corner>`` runs ``benches/blocks.sp`` through ``tools/blocks.py``. The
bench holds the bias on and drives the analog core (bank, OOK switch, line, five-stage
tapers and combiner, with the antenna load) from one launch edge at codes 0 and 15 of both
ranges. The line and bank are simulated from the capacitance extraction of their drawn
layout, and the OOK switch, tapers and combiner from their schematics with the wire
estimates of ``analog/putpulse.sp``. ``make blocks_doc`` runs the bench at the three corners
and writes this page, outside CI.

The figures are defined as follows. A cell delay is the time between the 50% crossings
of neighbouring taps, averaged over the rising and over the falling cells. A gate edge
is the 20 to 80% time of a stack gate's forward edge (g0 to g24). A window is the time
between the 50% crossings of the two gates that open and close it, so window i lasts
one cell delay plus the difference of its two tapers' delays. The node capacitance is
the node's own, from an .ac probe at 1 GHz at the operating point before the launch,
with the current that flows on through the coupling capacitor into the antenna load
taken off. It includes the 20 fF trunk and the stack devices at their bias before the
launch. A half-cycle swing is the step between the node's turning points in
neighbouring windows. The node walk is the node's mean level over the last two cycles
less that over the first two, and the node shift is the same last level less the level
before the launch. fc, cycles, the bin below 2 GHz, bw10 and swing are the burst
measures of ``tools/burst.py`` on v(ant).
"""


def document(runs):
    figures = {corner: read_run(corner, folder) for corner, folder in runs.items()}
    lines = [
        f".. Generated by tools/blocks_doc.py from the {BENCH} bench runs of",
        f"   signoff sim signoff/putpulse.toml {BENCH} --corner <corner> --samples 0",
    ]
    lines += [f"   at {', '.join(runs)}, with pp_line and pp_bank extracted."]
    lines += ["   Do not edit by hand. Rerun make blocks_doc instead.", ""]
    lines += INTRO.splitlines()
    for corner in CORNERS:
        lines += ["", CORNERS[corner], ""]
        lines += table(figures[corner])
    lines += [""] + closing({corner: figures[corner] for corner in CORNERS})
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="corner=folder", help="--out folder of each corner's run")
    parser.add_argument("-o", "--output", default="doc/blocks.rst")
    args = parser.parse_args(argv)
    text = document(parse_runs(args.runs))
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlocksDocError, OSError) as error:
        print(f"blocks_doc.py: {error}", file=sys.stderr)
        sys.exit(1)
