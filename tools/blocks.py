#!/usr/bin/env python3
"""Pulse widths through the combiner and per-cycle swing of the driver stages."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import burst  # noqa: E402

COMBINER = ["p0", "an0", "bn0", "cn0", "cn1", "burst"]
DRIVER = ["d1", "d2", "d3", "d4", "d5", "drv"]


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * (len(COMBINER) + len(DRIVER) + 1):
        raise burst.BurstError(f"{path}: expected {len(COMBINER) + len(DRIVER) + 1} vectors")
    time = data[:, 0]
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(COMBINER + DRIVER + ["ant"])}


def widths(time, value, threshold):
    # width of every excursion away from the idle level, taken at the threshold
    away = (value > threshold) != (value[0] > threshold)
    edges = np.flatnonzero(np.diff(away.astype(int)))
    step = (threshold - value[edges]) / (value[edges + 1] - value[edges])
    crossings = time[edges] + step * (time[edges + 1] - time[edges])
    if len(crossings) % 2:
        crossings = crossings[:-1]
    return crossings[1::2] - crossings[0::2]


def swings(value, count):
    # peak-to-peak of each carrier cycle between consecutive counted maxima
    peaks = burst.peaks(value)
    return [np.ptp(value[a:b + 1]) for a, b in zip(peaks, peaks[1:])][:count]


def main(folder, vdd):
    paths = sorted(Path(folder).glob("blocks_r*_c*.txt"))
    if not paths:
        raise burst.BurstError(f"{folder}: no blocks records")
    for path in paths:
        tag = path.stem.removeprefix("blocks_")
        time, nodes = load(path)
        period = 1 / burst.fc(time, nodes["ant"])
        print(f"{tag}_half_period_ps = {period / 2 * 1e12:.4g}")
        for name in COMBINER:
            pulse = widths(time, nodes[name], vdd / 2) * 1e12
            if len(pulse):
                error = 100 * np.max(np.abs(pulse / (period / 2 * 1e12) - 1))
                print(f"{tag}_{name}_pulses = {len(pulse)}")
                print(f"{tag}_{name}_first_ps = {pulse[0]:.4g}")
                print(f"{tag}_{name}_last_ps = {pulse[-1]:.4g}")
                print(f"{tag}_{name}_worst_error_pct = {error:.4g}")
            else:
                print(f"{tag}_{name}_pulses = 0")
        for name in DRIVER:
            cycle = swings(nodes[name], 12)
            low = 100 * min(cycle) / vdd if cycle else 0.0
            print(f"{tag}_{name}_min_swing_pct = {low:.4g}")
        print(f"{tag}_ant_mvpp = {np.ptp(nodes['ant']) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError, OSError) as error:
        print(f"blocks.py: {error}", file=sys.stderr)
        sys.exit(1)
