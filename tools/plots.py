#!/usr/bin/env python3
"""Small PNG plots of a slots run, and of bursts, fc and swing against code from sweep runs."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import burst  # noqa: E402

FIGURE = re.compile(r"^(fc|swing)_r([01])_c(\d\d)_(ghz|mvpp) = (\S+)$")
BAND_CENTRE = 7.25
SWING_LIMIT = 100


def slots(folder, output, title):
    # the three slots of the record, each over its own window
    time, value = burst.load(Path(folder) / "slots.txt")
    spans = burst.windows(folder)
    panels = [("first", "one, first after pd"), ("zero", "zero"), ("held", "one, held bias"),
              ("return_held", "return of the held slot")]
    figure, axes = plt.subplots(1, len(panels), figsize=(10, 2.4), sharey=True)
    for axis, (name, label) in zip(axes, panels):
        part_time, part_value = burst.cut(time, value, *spans[name])
        if name in ("first", "held"):
            # the burst itself, with half a ns either side
            loud = part_time[abs(part_value) > 0.1 * abs(part_value).max()]
            keep = (part_time > loud[0] - 0.5e-9) & (part_time < loud[-1] + 0.5e-9)
            part_time, part_value = part_time[keep], part_value[keep]
        axis.plot((part_time - part_time[0]) * 1e9, part_value * 1e3, linewidth=0.6)
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("ns", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("v(ant) (mV)", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def codes(folder, name):
    # one figure of every code from the sweep's printed figures
    # the sweep is a command bench, so they are in command.log
    values = {}
    for line in (Path(folder) / "command.log").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            values[(int(match.group(2)), int(match.group(3)))] = float(match.group(5))
    if len(values) != 32:
        raise ValueError(f"{folder}: {len(values)} codes of {name}, expected 32")
    return values


def tuning(folders, output, title):
    # fc of each code from the sweep's printed figures, one line a range and corner
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner, folder in folders:
        fcs = codes(folder, "fc")
        for band, style in ((0, "--"), (1, "-")):
            axis.plot(range(16), [fcs[(band, code)] for code in range(16)], style, marker=".",
                      linewidth=0.8, label=f"{corner}, range {band}")
    axis.axhspan(6.5, 8.0, color="0.9")
    axis.set_xlabel("code", fontsize=8)
    axis.set_ylabel("fc (GHz)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def burst_plot(folder, output, title):
    # the in-band burst nearest the band centre, its record and its spectrum
    fcs = codes(folder, "fc")
    band, code = min(fcs, key=lambda key: abs(fcs[key] - BAND_CENTRE))
    time, value = burst.load(Path(folder) / f"burst_r{band}_c{code:02d}.txt")
    freq, magnitude = burst.spectrum(time, value)
    power = 20 * np.log10(np.maximum(magnitude / magnitude.max(), 1e-6))
    loud = time[abs(value) > 0.05 * abs(value).max()]
    keep = (time > loud[0] - 0.5e-9) & (time < loud[-1] + 0.5e-9)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 2.8))
    left.plot((time[keep] - time[keep][0]) * 1e9, value[keep] * 1e3, linewidth=0.7)
    left.set_xlabel("ns", fontsize=8)
    left.set_ylabel("v(ant) (mV)", fontsize=8)
    shown = freq < 16e9
    right.plot(freq[shown] / 1e9, power[shown], linewidth=0.7)
    right.axvspan(6.5, 8.0, color="0.9")
    right.set_ylim(-40, 3)
    right.set_xlabel("GHz", fontsize=8)
    right.set_ylabel("dB against the peak", fontsize=8)
    for axis in (left, right):
        axis.tick_params(labelsize=7)
    figure.suptitle(f"{title}, range {band} code {code}, fc {fcs[(band, code)]:.3f} GHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def swing_plot(folder, output, title):
    # swing of every code, the codes centred in band marked
    fcs = codes(folder, "fc")
    swings = codes(folder, "swing")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for band, style in ((0, "--"), (1, "-")):
        axis.plot(range(16), [swings[(band, code)] for code in range(16)], style, linewidth=0.8,
                  label=f"range {band}")
        inside = [code for code in range(16) if 6.5 <= fcs[(band, code)] <= 8.0]
        axis.plot(inside, [swings[(band, code)] for code in inside], "o", markersize=4, color="black",
                  label="fc in 6.5 to 8.0 GHz" if band else None)
    axis.axhline(SWING_LIMIT, color="0.5", linewidth=0.8)
    axis.set_xlabel("code", fontsize=8)
    axis.set_ylabel("swing (mVpp)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["slots", "tuning", "burst", "swing"])
    parser.add_argument("folders", nargs="+",
                        help="slots, burst, swing: one run folder; tuning: CORNER=FOLDER of sweep runs")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        if args.kind == "slots":
            slots(args.folders[0], args.output, args.title)
        elif args.kind == "burst":
            burst_plot(args.folders[0], args.output, args.title)
        elif args.kind == "swing":
            swing_plot(args.folders[0], args.output, args.title)
        else:
            pairs = [folder.split("=", 1) for folder in args.folders]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError("tuning takes CORNER=FOLDER")
            tuning(pairs, args.output, args.title)
    except (burst.BurstError, ValueError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
