#!/usr/bin/env python3
"""Line delays, stack gate edges, windows, node capacitance and swing from the blocks bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import burst  # noqa: E402

TAPS = 25
WINDOWS = TAPS - 1
VECTORS = 2 * TAPS + 2
# antenna load: the bench's 50 ohm and 100 fF pad, and the 25 fF plate estimate on ant
ANT_OHMS = 50.0
ANT_FARADS = 125e-15
MIN_POINTS = 16


# Records

def load(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise burst.BurstError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 2 * count:
        raise burst.BurstError(f"{path}: expected {count} vectors, found {data.shape[1] / 2:g}")
    if not np.isfinite(data).all():
        raise burst.BurstError(f"{path}: not finite")
    if (data[:, 0::2] != data[:, :1]).any():
        raise burst.BurstError(f"{path}: vectors on different time points")
    return data[:, 0], data[:, 1::2]


def transient(path):
    time, values = load(path, VECTORS)
    if len(time) < MIN_POINTS or (np.diff(time) < 0).any():
        raise burst.BurstError(f"{path}: too short or time goes backwards")
    return time, values[:, :TAPS], values[:, TAPS:2 * TAPS], values[:, -2], values[:, -1]


# Edges

def crossing(time, value, level, rising):
    # first crossing of the level in the given direction, interpolated
    above = value > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else above[:-1] & ~above[1:])
    if edges.size == 0:
        raise burst.BurstError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V")
    k = edges[0]
    return time[k] + (level - value[k]) / (value[k + 1] - value[k]) * (time[k + 1] - time[k])


def midpoints(time, nodes, vdd, first_rising):
    # 50% crossing of each node, alternating in direction from the first
    return np.array([crossing(time, nodes[:, k], vdd / 2, first_rising != bool(k % 2))
                     for k in range(nodes.shape[1])])


def edge_times(time, nodes, vdd, first_rising):
    # 20 to 80% time of each node's forward edge: the first crossing of the far
    # level, and the last crossing of the near level before it, so a bump that
    # stays short of the far level is not taken for the edge
    spans = []
    for k in range(nodes.shape[1]):
        rising = first_rising != bool(k % 2)
        far = crossing(time, nodes[:, k], (0.8 if rising else 0.2) * vdd, rising)
        before = time <= far
        near = last_crossing(time[before], nodes[before, k], (0.2 if rising else 0.8) * vdd, rising)
        spans.append(far - near)
    return np.array(spans)


def last_crossing(time, value, level, rising):
    return -crossing(-time[::-1], value[::-1], level, not rising)


# Node

def node_capacitance(path):
    # A 1 A probe drives the node. What flows on through the coupling capacitor
    # into the antenna load is not the node's own, so it is taken off first.
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise burst.BurstError(f"{path}: unreadable ({error})") from None
    if data.shape != (1, 6) or data[0, 0] != data[0, 3] or not np.isfinite(data).all():
        raise burst.BurstError(f"{path}: expected one frequency with node and ant, re and im")
    freq, node, ant = data[0, 0], complex(data[0, 1], data[0, 2]), complex(data[0, 4], data[0, 5])
    if freq <= 0 or node == 0:
        raise burst.BurstError(f"{path}: no probe response")
    omega = 2 * math.pi * freq
    onward = ant * (1 / ANT_OHMS + 1j * omega * ANT_FARADS)
    return ((1 - onward) / node).imag / omega


def extremes(time, value, starts):
    # level before the first window, then the turning point of each window: the
    # lowest point of a pull-down, the highest of a pull-up, searched from its
    # middle to the middle of the next
    widths = np.diff(starts)
    middles = starts[:-1] + widths / 2
    ends = np.append(middles[1:], starts[-1] + widths[-1] / 2)
    levels = [np.interp(starts[0], time, value)]
    for k, (start, stop) in enumerate(zip(middles, ends)):
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise burst.BurstError(f"window {k} holds no points")
        levels.append(value[inside].min() if k % 2 == 0 else value[inside].max())
    return np.array(levels)


def half_swings(levels):
    return np.abs(np.diff(levels))


def mean_level(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise burst.BurstError(f"span {start:g} to {stop:g} s holds too few points")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


# Bench

def figures(time, taps, gates, node, ant, vdd):
    lines = []
    tap = midpoints(time, taps, vdd, first_rising=False)
    delay = np.diff(tap)
    lines += [("line_rise_ps", delay[0::2].mean() * 1e12), ("line_fall_ps", delay[1::2].mean() * 1e12)]

    edges = edge_times(time, gates, vdd, first_rising=True)
    for name, part in (("rise", edges[0::2]), ("fall", edges[1::2])):
        lines += [(f"gate_{name}_mean_ps", part.mean() * 1e12), (f"gate_{name}_worst_ps", part.max() * 1e12)]

    gate = midpoints(time, gates, vdd, first_rising=True)
    window = np.diff(gate)
    for name, part in (("down", window[0::2]), ("up", window[1::2])):
        lines += [(f"window_{name}_mean_ps", part.mean() * 1e12),
                  (f"window_{name}_shortest_ps", part.min() * 1e12),
                  (f"window_{name}_longest_ps", part.max() * 1e12)]

    for name, value in (("node", node), ("ant", ant)):
        swing = half_swings(extremes(time, value, gate))
        lines += [(f"{name}_half_swing_min_mv", swing.min() * 1e3),
                  (f"{name}_half_swing_median_mv", np.median(swing) * 1e3)]

    # two cycles at each end of the burst
    before = np.interp(gate[0], time, node)
    first = mean_level(time, node, gate[0], gate[4])
    last = mean_level(time, node, gate[-5], gate[-1])
    lines += [("node_walk_mv", (last - first) * 1e3), ("node_shift_mv", (last - before) * 1e3)]

    measured = burst.measure(time, ant)
    lines += [("fc_ghz", measured["fc"] / 1e9), ("cycles", burst.cycles(ant)), ("lump_db", measured["lump"])]
    if measured["bw10"] is not None:
        lines.append(("bw10_mhz", measured["bw10"] / 1e6))
    if measured["swing"] is not None:
        lines.append(("swing_mvpp", measured["swing"] * 1e3))
    return lines


def main(folder, vdd):
    paths = sorted(Path(folder).glob("blocks_r*_c*.txt"))
    if not paths:
        raise burst.BurstError(f"{folder}: no blocks records")
    lines = []
    for path in paths:
        tag = path.stem.removeprefix("blocks_")
        time, taps, gates, node, ant = transient(path)
        try:
            found = figures(time, taps, gates, node, ant, vdd)
            found.append(("node_cap_ff", node_capacitance(path.with_name(f"blocks_ac_{tag}.txt")) * 1e15))
        except burst.BurstError as error:
            raise burst.BurstError(f"{path}: {error}") from None
        lines += [(f"{tag}_{name}", value) for name, value in found]
    for name, value in lines:
        if not math.isfinite(value):
            raise burst.BurstError(f"{name} is not finite")
    return lines


if __name__ == "__main__":
    try:
        for name, value in main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])):
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5g}")
    except (KeyError, ValueError, OSError) as error:
        print(f"blocks.py: {error}", file=sys.stderr)
        sys.exit(1)
