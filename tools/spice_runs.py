#!/usr/bin/env python3
"""Command benches' ngspice runs: decks put together from the project's benches and the
cells that signoff hands in, run as single-threaded ngspice runs side by side."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class RunError(RuntimeError):
    pass


def environment(keys):
    """The values of signoff's variables for a command bench, in the order asked."""
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set")
    return [os.environ[key] for key in keys]


# Decks

def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise RunError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def subckt_names(lines):
    names = set()
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
    return names


def drop_subckts(lines, names):
    kept, skipping = [], False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and keyword == ".ends":
            skipping = False
    return kept


def expand(path):
    # inline the project's .include chain, since ngspice runs in the run folder
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            lines += expand(fields[1].strip("\"'"))
        else:
            lines.append(line)
    return lines


def assemble(title, body, header, netlist, control=()):
    # The netlist's cells (extracted or schematic) replace the project's own copies.
    cells = Path(netlist).read_text().splitlines()
    defined = subckt_names(cells)
    kit = kit_root() / STDCELLS
    stdcells = drop_subckts(kit.read_text().splitlines(), defined)
    defined |= subckt_names(stdcells)

    lines = [line for line in drop_subckts(expand(body), defined) if line.strip().lower() != ".end"]
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", *stdcells, *lines,
                      *control, ".end", ""])


def chunks(items, count):
    # round robin, so that each chunk holds codes of both ranges
    return [items[index::count] for index in range(count) if items[index::count]]


# Runs

FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted|interrupted due to error|no such vector|"
                   r"unable to find definition|can't evaluate", re.IGNORECASE)


def spiceinit(folder):
    # A command bench gets no start-up file from signoff, so the kit's OSDI models are loaded here.
    kit = kit_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise RunError(f"{kit}: no OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in models)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder)}


def ngspice(decks, folder):
    # Each deck is one single-threaded ngspice run; the runs of a stage go side by side.
    folder = Path(folder)
    env = spiceinit(folder)
    runs = []
    try:
        for name, deck in decks:
            path = folder / f"{name}.sp"
            path.write_text(deck)
            stream = open(folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=env,
                                       stdout=stream, stderr=subprocess.STDOUT)
            runs.append((name, process, stream))
    finally:
        for _, process, stream in runs:
            process.wait()
            stream.close()
    texts = {}
    for name, process, _ in runs:
        log = folder / f"{name}.log"
        text = log.read_text()
        if process.returncode != 0:
            raise RunError(f"ngspice {name}.sp exited with {process.returncode}, see {log}")
        fatal = [line for line in text.splitlines() if FATAL.search(line)]
        if fatal:
            raise RunError(f"ngspice {name}.sp: {fatal[0].strip()} (see {log})")
        texts[name] = text
    return texts
