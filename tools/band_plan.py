#!/usr/bin/env python3
"""First-order band plan: fits d = t0 + k/I to the law bench and searches B and r."""

import argparse
import math
import re
import sys

BAND_LOW_GHZ = 6.5
BAND_HIGH_GHZ = 8.0
TOP_GHZ = 8.1
STEERED_UNITS = 15
STEPPED_CODES = STEERED_UNITS + 1
CORNERS = ("slow_cold", "typ", "fast_hot")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LAW_NAME = re.compile(r"^(delay|idiode)_r([01])_c(\d+)_(ps|ua)$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not LAW_NAME.match(name):
            continue
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} is not finite: {value!r}")
        figures[name] = number
    return figures


def law_points(figures, band):
    """(diode current in uA, mean cell delay in ps) for every code of one range."""
    points = []
    for name, value in figures.items():
        match = LAW_NAME.match(name)
        if match.group(1) != "delay" or int(match.group(2)) != band:
            continue
        code = int(match.group(3))
        current = figures.get(f"idiode_r{band}_c{code}_ua")
        if current is None:
            current = figures.get(f"idiode_r1_c{code}_ua")
        if current is None:
            raise ValueError(f"no diode current for code {code}")
        points.append((code, current, value))
    if not points:
        raise ValueError(f"no delays for range {band}")
    return sorted(points)


def fit_law(points):
    """Least-squares t0 and k of d = t0 + k/I over (code, I, d) points."""
    xs = [1.0 / current for _, current, _ in points]
    ys = [delay for _, _, delay in points]
    if len(set(xs)) < 2:
        raise ValueError("the fit needs two distinct currents")
    n = len(xs)
    mean_x = sum(xs) / n
    mean_y = sum(ys) / n
    sxx = sum((x - mean_x) ** 2 for x in xs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    k = sxy / sxx
    return mean_y - k * mean_x, k


def unit_current(t0, k, base, top_ghz=TOP_GHZ):
    """Unit current that puts the top code of the high range at top_ghz."""
    top_delay = 1e3 / (2.0 * top_ghz)
    if top_delay <= t0:
        raise ValueError(f"t0 of {t0:.1f} ps cannot reach {top_ghz} GHz")
    return k / (top_delay - t0) / (base + STEERED_UNITS)


def band_fc(t0, k, base, unit, ratio, scale=1.0):
    """fc in GHz of both ranges, codes 0 to 15, ratio applied to the low range."""
    high = []
    low = []
    for code in range(STEERED_UNITS + 1):
        delay = t0 + k / ((base + code) * unit * scale)
        high.append(1e3 / (2.0 * delay))
        low.append(1e3 / (2.0 * ratio * delay))
    return low, high


def gap(fcs, low=BAND_LOW_GHZ, high=BAND_HIGH_GHZ):
    """Largest step in GHz between neighbours of the band edges and every fc inside."""
    edges = sorted({low, high} | {f for f in fcs if low <= f <= high})
    return max(b - a for a, b in zip(edges, edges[1:]))


def worst_gap(laws, base, ratio, scales=None, shapes=None):
    """Worst gap in GHz over the corners, and the unit current from slow_cold.

    shapes scales the range cap's excess delay at each corner, r - 1, against typ."""
    scales = scales or {}
    shapes = shapes or {}
    t0_ss, k_ss = laws["slow_cold"]
    unit = unit_current(t0_ss, k_ss, base)
    worst = 0.0
    for corner, (t0, k) in laws.items():
        corner_ratio = 1.0 + (ratio - 1.0) * shapes.get(corner, 1.0)
        low, high = band_fc(t0, k, base, unit, corner_ratio, scales.get(corner, 1.0))
        worst = max(worst, gap(low + high))
    return worst, unit


def search(laws, scales=None, bases=range(4, 61), ratios=None, shapes=None):
    ratios = ratios or [1.10 + 0.01 * i for i in range(71)]
    best = None
    for base in bases:
        for ratio in ratios:
            try:
                value, unit = worst_gap(laws, base, ratio, scales, shapes)
            except ValueError:
                continue
            if best is None or value < best[0] - 1e-12:
                best = (value, base, ratio, unit)
    if best is None:
        raise ValueError("no base and ratio reach the band")
    return best


def line_fc(points):
    """fc in GHz of codes 0 to 15 of one measured range.

    The delays are fitted to d = t0 + k/I, and the diode current to a straight line
    in the code, since the steered units add to it one by one."""
    t0, k = fit_law(points)
    codes = [code for code, _, _ in points]
    currents = [current for _, current, _ in points]
    n = len(codes)
    mean_code = sum(codes) / n
    mean_current = sum(currents) / n
    spread = sum((code - mean_code) ** 2 for code in codes)
    slope = sum((code - mean_code) * (current - mean_current)
                for code, current in zip(codes, currents)) / spread
    fcs = []
    for code in range(STEPPED_CODES):
        current = mean_current + slope * (code - mean_code)
        if current <= 0:
            raise ValueError(f"the current fit goes negative at code {code}")
        fcs.append(1e3 / (2.0 * (t0 + k / current)))
    return fcs


def measured_gaps(figures):
    """Gap in GHz of the measured line at each corner, both ranges filled in to 16 codes."""
    gaps = {}
    for corner, found in figures.items():
        fcs = []
        for band in (0, 1):
            fcs += line_fc(law_points(found, band))
        gaps[corner] = gap(fcs)
    return gaps


def load(paths):
    figures = {}
    for item in paths:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path:
            raise ValueError(f"expected CORNER=LOG with CORNER in {CORNERS}, got {item!r}")
        with open(path) as handle:
            figures[corner] = parse_figures(handle.read())
    missing = [c for c in CORNERS if c not in figures]
    if missing:
        raise ValueError(f"missing corners: {', '.join(missing)}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="CORNER=LOG of the law bench, one for each corner")
    parser.add_argument("--base", type=int, help="evaluate this B instead of searching")
    parser.add_argument("--ratio", type=float, help="evaluate this r instead of searching")
    parser.add_argument("--shaped", action="store_true",
                        help="let r move over the corners as the measured low range does")
    parser.add_argument("--measured", action="store_true",
                        help="also print the gaps of the measured line, both ranges fitted on their own")
    args = parser.parse_args(argv)

    figures = load(args.logs)
    laws = {}
    scales = {}
    ratios = {}
    for corner in CORNERS:
        high = law_points(figures[corner], 1)
        laws[corner] = fit_law(high)
        ratios[corner] = None
        low = {code: delay for code, _, delay in law_points(figures[corner], 0)} if any(
            n.startswith("delay_r0") for n in figures[corner]) else {}
        shared = [(low[code] / delay) for code, _, delay in high if code in low]
        if shared:
            ratios[corner] = sum(shared) / len(shared)
    reference = {code: current for code, current, _ in law_points(figures["slow_cold"], 1)}
    for corner in CORNERS:
        shares = [current / reference[code] for code, current, _ in law_points(figures[corner], 1)
                  if code in reference]
        scales[corner] = sum(shares) / len(shares)

    for corner in CORNERS:
        t0, k = laws[corner]
        print(f"t0_{corner}_ps = {t0:.2f}")
        print(f"k_{corner}_ps_ua = {k:.1f}")
        print(f"current_scale_{corner} = {scales[corner]:.4f}")
        if ratios[corner] is not None:
            print(f"ratio_{corner} = {ratios[corner]:.4f}")

    shapes = None
    if args.shaped:
        if any(ratios[c] is None for c in CORNERS):
            raise ValueError("--shaped needs the low range at every corner")
        shapes = {c: (ratios[c] - 1.0) / (ratios["typ"] - 1.0) for c in CORNERS}
    if args.base is not None and args.ratio is not None:
        value, unit = worst_gap(laws, args.base, args.ratio, scales, shapes)
        base, ratio = args.base, args.ratio
    else:
        value, base, ratio, unit = search(laws, scales, shapes=shapes)
    print(f"base_units = {base}")
    print(f"ratio = {ratio:.2f}")
    print(f"unit_ua = {unit:.4f}")
    print(f"worst_gap_mhz = {value * 1e3:.1f}")
    for corner in CORNERS:
        t0, k = laws[corner]
        corner_ratio = 1.0 + (ratio - 1.0) * (shapes[corner] if shapes else 1.0)
        low, high = band_fc(t0, k, base, unit, corner_ratio, scales[corner])
        print(f"gap_{corner}_mhz = {gap(low + high) * 1e3:.1f}")
        print(f"fc_{corner}_r1_c0_ghz = {high[0]:.3f}")
        print(f"fc_{corner}_r1_c15_ghz = {high[-1]:.3f}")
        print(f"fc_{corner}_r0_c0_ghz = {low[0]:.3f}")
        print(f"fc_{corner}_r0_c15_ghz = {low[-1]:.3f}")
    if args.measured:
        gaps = measured_gaps(figures)
        for corner in CORNERS:
            print(f"measured_gap_{corner}_mhz = {gaps[corner] * 1e3:.1f}")
        print(f"measured_worst_gap_mhz = {max(gaps.values()) * 1e3:.1f}")
        top = line_fc(law_points(figures["slow_cold"], 1))[-1]
        print(f"measured_top_slow_cold_ghz = {top:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"band_plan: {error}", file=sys.stderr)
        sys.exit(1)
