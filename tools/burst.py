#!/usr/bin/env python3
"""Burst figures (fc, bw10, swing, cycles) from ngspice wrdata records of v(ant)."""

import math
import os
import sys
from pathlib import Path

import numpy as np

STEP = 1e-12
FRAME = 1_000_000
BIN = 1.0 / (STEP * FRAME)
BAND = (6.5e9, 8.0e9)
LUMP_EDGE = 2e9
HEADER = ["time", "v(ant)"]
MIN_POINTS = 16
MIN_SPAN = 1e-9
MIN_CYCLE = 5e-3
WINDOWS = ("first", "zero", "held", "bias_on", "return_first", "return_held")


class BurstError(ValueError):
    pass


# Records

def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BurstError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if lines and [field.lower() for field in lines[0][1]] == HEADER:
        lines = lines[1:]

    rows = []
    for number, fields in lines:
        if len(fields) != 2:
            raise BurstError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BurstError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
        if not all(map(math.isfinite, row)):
            raise BurstError(f"{path}:{number}: not finite: {' '.join(fields)}")
        rows.append(row)
    if len(rows) < MIN_POINTS:
        raise BurstError(f"{path}: {len(rows)} points, a record needs at least {MIN_POINTS}")

    time, value = np.array(rows).T
    step = np.diff(time)
    if (step < 0).any():
        number = lines[int(np.argmax(step < 0)) + 1][0]
        raise BurstError(f"{path}:{number}: time goes backwards")
    if time[-1] - time[0] < MIN_SPAN:
        span = (time[-1] - time[0]) * 1e9
        raise BurstError(f"{path}: record spans {span:.3g} ns, a record needs at least {MIN_SPAN * 1e9:g} ns")

    # ngspice repeats a time point at breakpoints, so keep the last value of each
    keep = np.append(step > 0, True)
    return time[keep], value[keep]


def resample(time, value):
    count = int(math.floor((time[-1] - time[0]) / STEP + 1e-6)) + 1
    return np.interp(time[0] + STEP * np.arange(count), time, value)


# Spectrum

def spectrum(time, value):
    samples = resample(time, value)
    if samples.size > FRAME:
        frame = FRAME * STEP * 1e9
        raise BurstError(f"record spans {samples.size * STEP * 1e9:.0f} ns, longer than the {frame:g} ns FFT frame")
    magnitude = np.abs(np.fft.rfft(samples, FRAME))
    if not magnitude.any():
        raise BurstError("record is flat, no spectrum")
    return BIN * np.arange(magnitude.size), magnitude


def centre(magnitude):
    return int(np.argmax(magnitude))


def bw10(freq, magnitude, peak):
    power = (magnitude / magnitude[peak]) ** 2
    edges = []
    for direction, side in ((1, "upper"), (-1, "lower")):
        walk = power[peak::direction]
        below = np.flatnonzero(walk <= 0.1)
        if below.size == 0:
            raise BurstError(f"power never falls 10 dB on the {side} side of fc")
        index = below[0]
        inner = 10 * math.log10(walk[index - 1])
        outer = 10 * math.log10(max(walk[index], 1e-30))
        offset = index - 1 + (-10 - inner) / (outer - inner)
        edges.append(freq[peak] + direction * offset * BIN)
    return edges[0] - edges[1]


def lump_db(freq, magnitude, peak):
    lump = magnitude[freq < LUMP_EDGE].max()
    return 20 * math.log10(max(lump, 1e-15 * magnitude[peak]) / magnitude[peak])


# Cycles

def peaks(value):
    levels = np.asarray(value, dtype=float).tolist()
    # The 5 mV floor keeps the noise of a flat record from counting as cycles.
    hysteresis = max((max(levels) - min(levels)) / 4, MIN_CYCLE)

    # A candidate is a maximum that has risen by the hysteresis. It is counted once
    # the signal falls the hysteresis below it and dropped if the signal tops it first.
    found, candidate, top, floor = [], None, 0.0, levels[0]
    for index, level in enumerate(levels):
        if candidate is not None:
            if level > top:
                candidate, top = index, level
            elif level <= top - hysteresis:
                found.append(candidate)
                candidate, floor = None, level
                continue
        floor = min(floor, level)
        if candidate is None and level - floor >= hysteresis:
            candidate, top = index, level
    return found


def cycles(value):
    return len(peaks(value))


def swing(value):
    value = np.asarray(value, dtype=float)
    tops = peaks(value)
    if len(tops) < 10:
        raise BurstError(f"{len(tops)} cycles counted, the swing needs cycles 4 to 10")
    # cycle k swing: counted maximum k less the lowest point before maximum k + 1
    spans = [value[tops[k]] - value[tops[k]:tops[k + 1]].min() for k in range(3, 9)]
    return float(np.median(spans))


# Tuning

def gap(fcs):
    inside = sorted(fc for fc in fcs if BAND[0] < fc < BAND[1])
    return float(np.diff([BAND[0], *inside, BAND[1]]).max())


def reversals(ranges):
    return sum(int(after <= before) for fcs in ranges for before, after in zip(fcs, fcs[1:]))


def measure(time, value):
    freq, magnitude = spectrum(time, value)
    peak = centre(magnitude)
    result = {"fc": freq[peak], "lump": lump_db(freq, magnitude, peak), "errors": []}
    for name, figure in (("bw10", lambda: bw10(freq, magnitude, peak)), ("swing", lambda: swing(value))):
        try:
            result[name] = figure()
        except BurstError as error:
            result[name] = None
            result["errors"].append(f"{name}: {error}")
    return result


def summarize(ranges):
    codes = {f"r{r}_c{c:02d}": result for r, results in enumerate(ranges) for c, result in enumerate(results)}
    inside = {name: result for name, result in codes.items() if BAND[0] <= result["fc"] <= BAND[1]}
    for name, result in inside.items():
        if result["errors"]:
            raise BurstError(f"code {name} is in band but has no {'; '.join(result['errors'])}")

    summary = {
        "gap": gap(result["fc"] for result in codes.values()),
        "reversals": reversals([[result["fc"] for result in results] for results in ranges]),
        "lump_max": max(result["lump"] for result in codes.values()),
        "codes_in_band": len(inside),
    }
    # with no code in band the in-band figures are left out, so their rows read as unmeasured
    if inside:
        summary["bw10_min"] = min(result["bw10"] for result in inside.values())
        summary["bw10_max"] = max(result["bw10"] for result in inside.values())
        summary["swing_min"] = min(result["swing"] for result in inside.values())
    return summary


# Benches

def fc(time, value):
    freq, magnitude = spectrum(time, value)
    return freq[centre(magnitude)]


def measure_file(folder, name, figure):
    path = Path(folder) / name
    if not path.is_file():
        raise BurstError(f"{path}: missing")
    time, value = load(path)
    try:
        return figure(time, value)
    except BurstError as error:
        raise BurstError(f"{path}: {error}") from None


def sweep(folder):
    names = [[f"burst_r{r}_c{c:02d}.txt" for c in range(16)] for r in range(2)]
    missing = [name for row in names for name in row if not (Path(folder) / name).is_file()]
    if missing:
        raise BurstError(f"{folder}: missing {', '.join(missing)}")

    ranges, lines, notes = [], [], []
    for r, row in enumerate(names):
        ranges.append([])
        for c, name in enumerate(row):
            result = measure_file(folder, name, measure)
            ranges[-1].append(result)
            code = f"r{r}_c{c:02d}"
            lines.append((f"fc_{code}_ghz", result["fc"] / 1e9))
            if result["bw10"] is not None:
                lines.append((f"bw10_{code}_mhz", result["bw10"] / 1e6))
            if result["swing"] is not None:
                lines.append((f"swing_{code}_mvpp", result["swing"] * 1e3))
            lines.append((f"lump_{code}_db", result["lump"]))
            notes += [f"{name}: out of band, no {error}" for error in result["errors"]]

    summary = summarize(ranges)
    lines += [("gap_mhz", summary["gap"] / 1e6), ("reversals", summary["reversals"])]
    if summary["codes_in_band"]:
        lines += [
            ("bw10_min_mhz", summary["bw10_min"] / 1e6),
            ("bw10_max_mhz", summary["bw10_max"] / 1e6),
            ("swing_min_mvpp", summary["swing_min"] * 1e3),
        ]
    else:
        notes.append("no code has its fc within 6.5 to 8.0 GHz, so bw10 and swing are not printed")
    lines += [("lump_max_db", summary["lump_max"]), ("codes_in_band", summary["codes_in_band"])]
    return lines, notes


def code8(folder):
    return [("fc_low_ghz", measure_file(folder, "burst_low.txt", fc) / 1e9),
            ("fc_high_ghz", measure_file(folder, "burst_high.txt", fc) / 1e9)], []


def windows(folder, filename="slots_windows.txt", required=WINDOWS):
    path = Path(folder) / filename
    if not path.is_file():
        raise BurstError(f"{path}: missing")
    spans = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            name, start, stop = fields[0], float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise BurstError(f"{path}:{number}: expected 'name start stop'") from None
        if len(fields) != 3 or not start < stop or name in spans:
            raise BurstError(f"{path}:{number}: expected one 'name start stop' with start < stop")
        spans[name] = (start, stop)
    missing = set(required) - spans.keys()
    if missing:
        raise BurstError(f"{path}: no window for {', '.join(sorted(missing))}")
    return spans


def cut(time, value, start, stop):
    if start < time[0] or stop > time[-1]:
        raise BurstError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < MIN_POINTS:
        raise BurstError(f"window {start:g} to {stop:g} s holds too few points")
    return time[inside], value[inside]


def burst_in(spans, name):
    # fc and cycle count of the burst inside one named window
    def figure(time, value):
        time, value = cut(time, value, *spans[name])
        return fc(time, value), cycles(value)
    return figure


def slots(folder):
    spans = windows(folder)

    def vpp(name):
        def figure(time, value):
            return np.ptp(cut(time, value, *spans[name])[1])
        return figure

    fc_first, cycles_first = measure_file(folder, "slots.txt", burst_in(spans, "first"))
    fc_held, cycles_held = measure_file(folder, "slots.txt", burst_in(spans, "held"))
    zero_vpp = measure_file(folder, "slots.txt", vpp("zero"))
    return_first = measure_file(folder, "slots.txt", vpp("return_first"))
    return_held = measure_file(folder, "slots.txt", vpp("return_held"))
    fc_bias_on, _ = measure_file(folder, "bias_on.txt", burst_in(spans, "bias_on"))
    if not BAND[0] <= fc_bias_on <= BAND[1]:
        raise BurstError(f"bias-on burst at {fc_bias_on / 1e9:.4g} GHz, outside {BAND[0] / 1e9:g} to "
                         f"{BAND[1] / 1e9:g} GHz, so the slots code is not one in band")
    return [
        ("cycles_one", cycles_first),
        ("cycles_one", cycles_held),
        ("cycles_first", cycles_first),
        ("cycles_held", cycles_held),
        ("zero_vpp_mv", zero_vpp * 1e3),
        ("fc_first_ghz", fc_first / 1e9),
        ("fc_held_ghz", fc_held / 1e9),
        ("fc_bias_on_ghz", fc_bias_on / 1e9),
        ("settle_error_pct", 100 * abs(fc_held - fc_bias_on) / fc_bias_on),
        ("settle_first_pct", 100 * abs(fc_first - fc_bias_on) / fc_bias_on),
        ("return_vpp_mv", return_first * 1e3),
        ("return_vpp_mv", return_held * 1e3),
    ], []


def steady(folder):
    # slot_0 ... slot_N-1 in order, each against the bias-on burst of the same code
    spans = windows(folder, "steady_windows.txt", ("bias_on",))
    slot_names = [name for name in spans if name != "bias_on"]
    expected = [f"slot_{index}" for index in range(len(slot_names))]
    if len(slot_names) < 2 or slot_names != expected:
        raise BurstError(f"steady_windows.txt: expected slot_0 to slot_N in order, found {', '.join(slot_names)}")

    fc_on, _ = measure_file(folder, "bias_on.txt", burst_in(spans, "bias_on"))
    lines, fcs, counts, errors = [("fc_bias_on_ghz", fc_on / 1e9)], [], [], []
    for name in slot_names:
        fc_slot, count = measure_file(folder, "steady.txt", burst_in(spans, name))
        fcs.append(fc_slot)
        counts.append(count)
        errors.append(100 * abs(fc_slot - fc_on) / fc_on)
        lines += [(f"cycles_{name}", count), (f"fc_{name}_ghz", fc_slot / 1e9), (f"error_{name}_pct", errors[-1])]
    return lines + [
        ("cycles_min", min(counts)),
        ("error_first_pct", errors[0]),
        ("error_last_pct", errors[-1]),
        ("error_max_pct", max(errors)),
        # change of fc over the last slot, against the bias-on fc: small once the state is periodic
        ("drift_last_pct", 100 * abs(fcs[-1] - fcs[-2]) / fc_on),
    ], []


def change(folder):
    # each slot window names the bias-on run of its own code and range: c0_r1_after_c15 -> on_c0_r1
    spans = windows(folder, "change_windows.txt", ())
    slot_names = [name for name in spans if not name.startswith("on_")]
    if not slot_names:
        raise BurstError(f"{folder}: change_windows.txt names no slot")

    lines, errors = [], []
    for name in slot_names:
        reference = "on_" + name.split("_after_")[0]
        if reference not in spans:
            raise BurstError(f"change_windows.txt: no window {reference} for slot {name}")

        fc_slot, count = measure_file(folder, "change.txt", burst_in(spans, name))
        fc_on, _ = measure_file(folder, f"{reference}.txt", burst_in(spans, reference))
        error = 100 * abs(fc_slot - fc_on) / fc_on
        errors.append(error)
        lines += [(f"cycles_{name}", count), (f"fc_{name}_ghz", fc_slot / 1e9),
                  (f"fc_{reference}_ghz", fc_on / 1e9), (f"error_{name}_pct", error)]
    return lines + [("change_error_max_pct", max(errors))], []


def wake(folder):
    # The first slot after pd gives no full burst, so its swing is the peak-to-peak in its window.
    spans = windows(folder, "wake_windows.txt", ("wake", "bias_on"))

    def figures(name):
        def figure(time, value):
            time, value = cut(time, value, *spans[name])
            return fc(time, value), cycles(value), np.ptp(value)
        return figure

    fc_wake, cycles_wake, vpp_wake = measure_file(folder, "wake.txt", figures("wake"))
    fc_on, cycles_on, vpp_on = measure_file(folder, "bias_on.txt", figures("bias_on"))
    swing_on = measure_file(folder, "bias_on.txt", lambda time, value: swing(cut(time, value, *spans["bias_on"])[1]))
    return [
        ("cycles_wake", cycles_wake),
        ("cycles_bias_on", cycles_on),
        ("fc_wake_ghz", fc_wake / 1e9),
        ("fc_bias_on_ghz", fc_on / 1e9),
        ("wake_error_pct", 100 * (fc_wake - fc_on) / fc_on),
        ("vpp_wake_mv", vpp_wake * 1e3),
        ("vpp_bias_on_mv", vpp_on * 1e3),
        ("swing_bias_on_mvpp", swing_on * 1e3),
    ], []


COMMANDS = {"sweep": sweep, "code8": code8, "slots": slots, "change": change, "steady": steady, "wake": wake}


def check_finite(lines):
    for name, value in lines:
        if not math.isfinite(value):
            raise BurstError(f"{name} is not finite")


def report(lines, notes, source):
    # notes to stderr, figures as 'name = number' to stdout for signoff
    for note in notes:
        print(f"{source}: warning: {note}", file=sys.stderr)
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {float(value):.7g}")


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in COMMANDS:
        print("usage: burst.py sweep|code8|slots|change|steady|wake [DIR]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("burst.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        lines, notes = COMMANDS[argv[1]](folder)
        check_finite(lines)
    except BurstError as error:
        print(f"burst.py: {error}", file=sys.stderr)
        return 1
    report(lines, notes, "burst.py")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
