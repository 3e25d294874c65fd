#!/usr/bin/env python3
"""Gathers the crossing runs of make crossings into doc/crossings.rst."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures as run_figures  # noqa: E402

FAILED = "signoff sim exit status"
BAND_LOW_GHZ = 6.5
BAND_HIGH_GHZ = 8.0
CODES = (("r0_c00", "r0 c0"), ("r0_c15", "r0 c15"), ("r1_c00", "r1 c0"), ("r1_c15", "r1 c15"))


class CrossingError(ValueError):
    pass


# Limits

def exactly(target):
    return f"{target:g}", lambda value: value == target


def at_most(limit, text=None):
    return text or f"at most {limit:g}", lambda value: value <= limit


def at_least(limit, text=None):
    return text or f"at least {limit:g}", lambda value: value >= limit


NO_LIMIT = ("", None)


# Rows: label, a function of the run's figures, and the limit

def pick(name, index=0):
    def value(figures):
        found = figures.get(name)
        if not found or index >= len(found):
            return None
        return found[index]
    return value


def lowest_fc(figures):
    values = [pick(f"{tag}_fc_ghz")(figures) for tag in ("r0_c00", "r1_c00")]
    return None if None in values else min(values)


def highest_fc(figures):
    values = [pick(f"{tag}_fc_ghz")(figures) for tag in ("r0_c15", "r1_c15")]
    return None if None in values else max(values)


def range_overlap(figures):
    top_low = pick("r0_c15_fc_ghz")(figures)
    bottom_high = pick("r1_c00_fc_ghz")(figures)
    if top_low is None or bottom_high is None:
        return None
    return (top_low - bottom_high) * 1e3


def hole_in_band(figures):
    """Part of 6.5 to 8.0 GHz between the low range's top code and the high range's
    bottom code, zero where the ranges overlap. The sweep's gap is at least this."""
    top_low = pick("r0_c15_fc_ghz")(figures)
    bottom_high = pick("r1_c00_fc_ghz")(figures)
    if top_low is None or bottom_high is None:
        return None
    hole = min(bottom_high, BAND_HIGH_GHZ) - max(top_low, BAND_LOW_GHZ)
    return max(hole, 0.0) * 1e3


def in_band(name, choose):
    """choose (min or max) of a per-code figure over the codes centred in the band."""
    def value(figures):
        found = []
        for tag, _ in CODES:
            fc = pick(f"{tag}_fc_ghz")(figures)
            figure = pick(f"{tag}_{name}")(figures)
            if fc is not None and figure is not None and BAND_LOW_GHZ <= fc <= BAND_HIGH_GHZ:
                found.append(figure)
        return choose(found) if found else None
    return value


def slots_rows():
    return [
        ("cycles, first one-bit slot", pick("cycles_first"), exactly(12)),
        ("cycles, held-bias slot", pick("cycles_held"), exactly(12)),
        ("zero-bit slot (mVpp)", pick("zero_vpp_mv"), at_most(5)),
        ("held-bias fc against bias-on fc (%)", pick("settle_error_pct"), at_most(1)),
        ("first-slot fc against bias-on fc (%)", pick("settle_first_pct"), NO_LIMIT),
        ("fc, first slot (GHz)", pick("fc_first_ghz"), NO_LIMIT),
        ("fc, held-bias slot (GHz)", pick("fc_held_ghz"), NO_LIMIT),
        ("fc, bias-on burst (GHz)", pick("fc_bias_on_ghz"), NO_LIMIT),
        ("return edge, first slot (mVpp)", pick("return_vpp_mv", 0), at_most(5, "5, design target")),
        ("return edge, held-bias slot (mVpp)", pick("return_vpp_mv", 1), at_most(5, "5, design target")),
        ("vbn at the first launch (V)", pick("vbn_first_v"), NO_LIMIT),
        ("vbp at the first launch (V)", pick("vbp_first_v"), NO_LIMIT),
        ("falling cell's plate at the first launch (V)", pick("plate_fall_first_v"), NO_LIMIT),
        ("rising cell's plate at the first launch (V)", pick("plate_rise_first_v"), NO_LIMIT),
    ]


def blocks_rows():
    rows = [
        ("lowest fc of both ranges (GHz)", lowest_fc, at_most(BAND_LOW_GHZ)),
        ("highest fc of both ranges (GHz)", highest_fc, at_least(BAND_HIGH_GHZ)),
        ("r0 c15 less r1 c0 (MHz)", range_overlap, NO_LIMIT),
        ("hole between the ranges in band (MHz)", hole_in_band, at_most(300)),
        ("bw10 in band, narrowest (MHz)", in_band("bw10_mhz", min), at_least(500)),
        ("bw10 in band, widest (MHz)", in_band("bw10_mhz", max), at_most(1100)),
        ("swing in band, smallest (mVpp)", in_band("swing_mvpp", min), ("100 at slow_cold", None)),
    ]
    per_code = [
        ("fc (GHz)", "fc_ghz", NO_LIMIT),
        ("cycles", "cycles", exactly(12)),
        ("swing (mVpp)", "swing_mvpp", NO_LIMIT),
        ("bw10 (MHz)", "bw10_mhz", NO_LIMIT),
        ("bin below 2 GHz (dB)", "lump_db", NO_LIMIT),
        ("node walk in the burst (mV)", "node_walk_mv", NO_LIMIT),
        ("rising cell delay (ps)", "line_rise_ps", NO_LIMIT),
        ("falling cell delay (ps)", "line_fall_ps", NO_LIMIT),
    ]
    for label, name, limit in per_code:
        for tag, code in CODES:
            rows.append((f"{label}, {code}", pick(f"{tag}_{name}"), limit))
    return rows


def mirror_rows():
    rows = []
    for label, name in (("NMOS starver", "istarve_n"), ("PMOS starver", "istarve_p"),
                        ("vbn diode", "idiode")):
        for code in ("00", "08", "15"):
            rows.append((f"{label} current, code {int(code)} (uA)", pick(f"{name}_c{code}_ua"), NO_LIMIT))
    rows += [
        ("iref pin current, code 8 (uA)", pick("iref_c08_ua"), NO_LIMIT),
        ("iref pin voltage, code 8 (V)", pick("viref_c08_v"), NO_LIMIT),
        ("reference copy current, code 8 (uA)", pick("icopy_ref_c08_ua"), NO_LIMIT),
        ("bank diode current, code 8 (uA)", pick("ibank_c08_ua"), NO_LIMIT),
        ("base units' current, code 8 (uA)", pick("ibase_c08_ua"), NO_LIMIT),
        ("vref, code 8 (V)", pick("vref_c08_v"), NO_LIMIT),
        ("reference copy drain, code 8 (V)", pick("vds_copy_c08_v"), NO_LIMIT),
        ("bank diode source-drain, code 8 (V)", pick("vsd_bank_c08_v"), NO_LIMIT),
        ("base units' source-drain, code 8 (V)", pick("vsd_base_c08_v"), NO_LIMIT),
        ("vbn, code 8 (V)", pick("vbn_c08_v"), NO_LIMIT),
        ("vbp, code 8 (V)", pick("vbp_c08_v"), NO_LIMIT),
    ]
    return rows


BENCHES = {
    "slots": ("whole circuit from pd, sequencer and keeper acting, range 1 code 8", slots_rows),
    "blocks": ("line, tapers, combiner and OOK switch with the bias held on", blocks_rows),
    "mirror": ("bank and bias diodes at DC, one starver of each kind", mirror_rows),
}


# Runs

def parse_figures(text, source):
    try:
        return run_figures.parse(text, source)
    except run_figures.FigureError as error:
        raise CrossingError(str(error)) from None


def read_run(root, bench, corner):
    """The figures of one run, or None when the run failed."""
    log = Path(root) / bench / f"{corner}.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise CrossingError(f"{log}: cannot read ({error.strerror})") from None
    if FAILED in text:
        return None

    folder = Path(root) / bench / corner / "spec" / bench / corner
    try:
        return run_figures.read(folder)
    except run_figures.FigureError as error:
        raise CrossingError(str(error)) from None


def cell(value, limit):
    if value is None:
        return "none"
    if not math.isfinite(value):
        return "nan"
    text = f"{value:.4g}"
    _, check = limit
    if check is not None and not check(value):
        text += " unmet"
    return text


def table(rows, columns):
    widths = [max(len(row[i]) for row in rows + [columns]) for i in range(len(columns))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(columns, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def bench_table(bench, runs, corners):
    rows = []
    for label, value, limit in BENCHES[bench][1]():
        line = [label, limit[0] or "-"]
        for corner in corners:
            figures = runs[corner]
            line.append("failed" if figures is None else cell(value(figures), limit))
        rows.append(line)
    return table(rows, ["figure", "limit"] + list(corners))


def corner_table(settings):
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
             corner.get("cap", "typical")] for corner in settings]
    return table(rows, ["corner", "process", "vdd (V)", "temp (C)", "res, cap, hbt"])


def corner_settings(config, names):
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{config}: {error}") from None
    found = {corner["name"]: corner for corner in data.get("corner", [])}
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossingError(f"{config}: no corner {', '.join(missing)}")
    return [found[name] for name in names]


def document(root, benches, corners, config):
    settings = corner_settings(config, corners)
    lines = [
        "Crossings",
        "=========",
        "",
        "This page is generated by ``tools/crossings.py`` from the runs of ``make crossings``,",
        "which runs each block's shortest bench once, outside CI, at the four crossings that the",
        f"specification's supply and temperature ranges allow. The corners are defined in",
        f"``{config}``.",
        "",
    ]
    lines += corner_table(settings)
    lines += [
        "",
        "The slots and blocks runs simulate the extraction of the drawn line and bank, with",
        "the other blocks as schematics (ngspice, kit models, junction areas and wire",
        "estimates). The mirror runs on the schematic alone, because it reads device",
        "currents by their schematic names. A limit is given where the specification",
        "holds the figure, and a figure that misses it is marked unmet. A run that stopped",
        "reads failed, and a figure that the run did not print reads none.",
        "",
        "The blocks bench runs codes 0 and 15 of each range only. The hole between the ranges",
        "is the part of 6.5 to 8.0 GHz between the low range's code 15 and the high range's",
        "code 0, which no code can fill, so the sweep's gap is at least that and it is held to",
        "the 300 MHz of the tuning gap. The rows in band take those of the four codes whose fc",
        "lies in 6.5 to 8.0 GHz. The swing row of the specification stands at slow_cold only,",
        "so its limit is shown and not applied.",
    ]
    for bench in benches:
        if bench not in BENCHES:
            raise CrossingError(f"no table for bench {bench}")
        runs = {corner: read_run(root, bench, corner) for corner in corners}
        title = f"{bench}: {BENCHES[bench][0]}"
        lines += ["", title, "-" * len(title), ""]
        lines += bench_table(bench, runs, corners)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="folder of the crossing runs, BENCH/CORNER.log and BENCH/CORNER/")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    text = document(args.root, args.benches, args.corners, args.config)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        sys.exit(1)
