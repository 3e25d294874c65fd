"""Figures printed as 'name = number' in a run folder's run.log and post.log (a deck bench) or
command.log (a command bench)."""

import math
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LOGS = ("run.log", "post.log", "command.log")


class FigureError(ValueError):
    pass


def parse(text, source):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            raise FigureError(f"{source}:{number}: {name} is not a number: {value!r}") from None
    return found


def read(folder, logs=LOGS):
    """Every printed value of each figure, in the order printed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FigureError(f"{folder}: no such run folder")
    found = {}
    for name in logs:
        path = folder / name
        if not path.is_file():
            continue
        for key, values in parse(path.read_text(), path).items():
            found.setdefault(key, []).extend(values)
    if not found:
        raise FigureError(f"{folder}: the run printed no figures")
    return found


def single(found, name, source):
    """The one finite value of a figure, which may be printed more than once only unchanged."""
    values = found.get(name)
    if not values:
        raise FigureError(f"{source}: {name} was not printed")
    if any(not math.isfinite(value) for value in values):
        raise FigureError(f"{source}: {name} is not finite")
    if any(value != values[0] for value in values):
        raise FigureError(f"{source}: {name} printed with different values")
    return values[0]
