#!/usr/bin/env python3
"""Sweep bench: the 32 isolated bursts of benches/sweep.sp at one corner, in chunks that run
side by side, then their figures from tools/burst.py."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import burst  # noqa: E402
from spice_runs import RunError, assemble, chunks, environment, ngspice  # noqa: E402

DECK = "benches/sweep.sp"
RANGES = (0, 1)
CODES = tuple(range(16))
# Four runs of eight bursts: a corner takes a quarter of the serial time when cores are
# free, as in the faults that rerun the sweep after the rows (doc/design_notes.rst).
RUNS = 4


def control(pairs):
    lines = [".control", "optran 1 1 1 1n 1u 0", "save v(ant)"]
    for band, code in pairs:
        lines += [
            f"alterparam band={band}",
            f"alterparam code={code}",
            "reset",
            # record from just before the launch, so the fire step stays out of the spectrum
            "tran 10p 11n 4.8n 20p",
            f"wrdata burst_r{band}_c{code:02d}.txt v(ant)",
            "destroy all",
        ]
    return lines + [".endc"]


def decks(header, netlist):
    pairs = [(band, code) for band in RANGES for code in CODES]
    return [(f"sweep_{index}", assemble(f"sweep: isolated bursts, chunk {index}", DECK, header, netlist,
                                        control(chunk)))
            for index, chunk in enumerate(chunks(pairs, RUNS))]


def main():
    try:
        folder, header, netlist = environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        ngspice(decks(header, netlist), folder)
        lines, notes = burst.sweep(folder)
        burst.check_finite(lines)
    except (RunError, burst.BurstError, OSError) as error:
        print(f"sweep_bench: {error}", file=sys.stderr)
        return 1
    burst.report(lines, notes, "sweep_bench")
    return 0


if __name__ == "__main__":
    sys.exit(main())
