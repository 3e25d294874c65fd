#!/usr/bin/env python3
"""Model bench: the real-number model's parameters fitted at one corner, and its fc against the transistors."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import burst  # noqa: E402
import spice_runs  # noqa: E402
from spice_runs import RunError as BenchError, assemble, chunks, ngspice  # noqa: E402

LAW_DECK = "benches/model_law.sp"
SWEEP_DECK = "benches/sweep.sp"
MODEL_SOURCES = ["model/pp_model.sv", "model/model_tb.sv"]

RANGES = (0, 1)
CODES = tuple(range(16))
LAW_CODES = (0, 3, 8, 12, 15)
CELLS = 24
NAMES = {0: "low", 1: "high"}

# the two ends of the delay range, where the swing points are taken
LONG = (0, 0)
SHORT = (1, 15)

# ngspice runs at once: the law of each range and the bursts in three chunks, each
# about three minutes alone at typ (doc/design_notes.rst)
BURST_RUNS = 3
FC_TRTOL = 7

PARAMETERS = [
    ("T0_LOW_PS", "t0_low_ps"),
    ("K_LOW_PSUA", "k_low_psua"),
    ("T0_HIGH_PS", "t0_high_ps"),
    ("K_HIGH_PSUA", "k_high_psua"),
    ("I_BASE_UA", "i_base_ua"),
    ("I_STEP_UA", "i_step_ua"),
    ("D_SHORT_PS", "d_short_ps"),
    ("SWING_SHORT_MV", "swing_short_mv"),
    ("D_LONG_PS", "d_long_ps"),
    ("SWING_LONG_MV", "swing_long_mv"),
    ("LATENCY_PS", "latency_ps"),
]


def code_name(band, code):
    return f"r{band}_c{code:02d}"


# Decks

def diode_devices(netlist):
    # Fingers of the vbn diode's top device: gate on vbn, one diffusion on dn. Extraction
    # renumbers devices, so they are found by their nets.
    lines = Path(netlist).read_text().splitlines()
    inside, devices = False, []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == "pp_bank"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(fields) >= 6 and fields[5] == "sg13_lv_nmos":
            drain, gate, source = fields[1:4]
            if gate == "vbn" and "dn" in (drain, source):
                devices.append(keyword)
    if not devices:
        raise BenchError(f"{netlist}: no vbn diode device on dn in pp_bank")
    return devices


def law_control(devices, band, currents):
    # The bank does not see the range, so its current is taken once a code, in one chunk only.
    probe = " + ".join(f"abs(@n.xbank.{device}.nsg13_lv_nmos[ids])" for device in devices)
    taps = " ".join(f"v(x{index})" for index in range(CELLS + 1))
    codes = " ".join(str(code) for code in LAW_CODES)
    lines = [".control", "set num_threads=1", "optran 1 1 1 1n 1u 0", "set wr_singlescale", "set wr_vecnames",
             f"save {taps}"]
    if currents:
        lines += [
            f"foreach c {codes}",
            "  alterparam code=$c",
            "  reset",
            "  op",
            f"  let ibank = ({probe})*1e6",
            "  echo \"ibank_c{$c}_ua = $&ibank\"",
            "  destroy all",
            "end",
        ]
    return lines + [
        f"alterparam band={band}",
        f"foreach c {codes}",
        "  alterparam code=$c",
        "  reset",
        "  tran 5p 6n",
        f"  wrdata law_r{band}_c{{$c}}.txt {taps}",
        "  destroy all",
        "end",
        ".endc",
    ]


def burst_control(pairs):
    # Only fc is compared, and at the default trtol of 7 a burst takes about 30% less CPU
    # and gives fc within 3 MHz of the sweep's trtol = 1 (doc/design_notes.rst). The two
    # ends keep trtol = 1, since their swing shapes the model's envelope.
    lines = [".control", "optran 1 1 1 1n 1u 0", "set wr_singlescale", "set wr_vecnames",
             "save v(ant) v(launch) v(xdut.g0)"]
    for band, code in pairs:
        name = code_name(band, code)
        lines += [
            f"alterparam band={band}",
            f"alterparam code={code}",
            "reset",
            f"option trtol={1 if (band, code) in (LONG, SHORT) else FC_TRTOL}",
            "tran 10p 11n 4.8n 20p",
            f"wrdata burst_{name}.txt v(ant)",
            f"wrdata edges_{name}.txt v(launch) v(xdut.g0)",
            "destroy all",
        ]
    return lines + [".endc"]


# Records

def read_table(path, columns):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise BenchError(f"{path}: empty")
    names = [name.lower() for name in rows[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise BenchError(f"{path}: not a table of numbers") from None
    if data.ndim != 2 or data.shape[0] < burst.MIN_POINTS or data.shape[1] != len(names):
        raise BenchError(f"{path}: expected at least {burst.MIN_POINTS} rows of {len(names)} numbers")
    if not np.isfinite(data).all():
        raise BenchError(f"{path}: not finite")
    if (np.diff(data[:, 0]) < 0).any():
        raise BenchError(f"{path}: time goes backwards")
    return {name: data[:, names.index(name)] for name in columns}


def crossing(time, value, level, rising, after=-math.inf):
    # first crossing of level in the given direction after a time, interpolated
    above = value > level
    change = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if change.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V")
    index = change[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def cell_delays(time, taps, level):
    # x0 falls on the launch edge and every later tap turns the other way
    edges = []
    for index, value in enumerate(taps):
        after = edges[-1] if edges else -math.inf
        edges.append(crossing(time, value, level, rising=index % 2 == 1, after=after))
    delays = np.diff(edges)
    return float(delays[0::2].mean()), float(delays[1::2].mean())


def read_current(log, code):
    name = f"ibank_c{code}_ua"
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"law log: expected one line '{name} = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"law log: {name} is not a number: {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"law log: {name} = {value} is not a current")
    return value


def law_delays(folder, band, code, level):
    path = Path(folder) / f"law_r{band}_c{code}.txt"
    columns = ["time"] + [f"v(x{index})" for index in range(CELLS + 1)]
    table = read_table(path, columns)
    try:
        rise, fall = cell_delays(table["time"], [table[name] for name in columns[1:]], level)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    return rise * 1e12, fall * 1e12


# Fits

def least_squares(columns, target):
    matrix = np.column_stack(columns)
    target = np.asarray(target, dtype=float)
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise BenchError("fit is singular: too few distinct points")
    return solution, target - matrix @ solution


def fit_current(codes, currents):
    codes = np.asarray(codes, dtype=float)
    (base, step), residuals = least_squares([np.ones_like(codes), codes], currents)
    if step <= 0 or base <= 0:
        raise BenchError(f"bank current fit I = {base:.4g} + {step:.4g} code does not rise from a positive base")
    return base, step, residuals


def fit_law(currents, delays):
    inverse = 1 / np.asarray(currents, dtype=float)
    (t0, k), residuals = least_squares([np.ones_like(inverse), inverse], delays)
    if k <= 0:
        raise BenchError(f"delay law d = {t0:.4g} + {k:.4g}/I does not fall with current")
    return t0, k, residuals


# Comparison

def errors(transistor, model):
    return {name: model[name] / transistor[name] - 1 for name in transistor}


def worst(relative):
    name = max(relative, key=lambda key: abs(relative[key]))
    return name, abs(relative[name]) * 100


# Bench stages

def simulate(folder, header, netlist):
    # law of each range and the bursts in chunks, all at once; returns the log with the bank currents
    devices = diode_devices(netlist)
    decks = [(f"law_r{band}", assemble(f"model law: line and bank, range {band}", LAW_DECK, header, netlist,
                                       law_control(devices, band, currents=band == RANGES[0])))
             for band in RANGES]
    pairs = [(band, code) for band in RANGES for code in CODES]
    decks += [(f"sweep_{index}", assemble(f"model sweep: bursts, chunk {index}", SWEEP_DECK, header, netlist,
                                          burst_control(chunk)))
              for index, chunk in enumerate(chunks(pairs, BURST_RUNS))]
    return ngspice(decks, folder)[f"law_r{RANGES[0]}"]


def fit(folder, log, vdd):
    currents = [read_current(log, code) for code in LAW_CODES]
    base, step, residuals = fit_current(LAW_CODES, currents)
    figures = {"i_base_ua": base, "i_step_ua": step}
    lines = []
    for code, current, residual in zip(LAW_CODES, currents, residuals):
        lines += [(f"ibank_c{code:02d}_ua", current), (f"ibank_residual_c{code:02d}_ua", residual)]

    fitted = [base + step * code for code in LAW_CODES]
    delays = {}
    for band in RANGES:
        for code in LAW_CODES:
            rise, fall = law_delays(folder, band, code, vdd / 2)
            delays[(band, code)] = (rise + fall) / 2
            name = code_name(band, code)
            lines += [(f"rise_{name}_ps", rise), (f"fall_{name}_ps", fall), (f"delay_{name}_ps", delays[(band, code)])]
        t0, k, residuals = fit_law(fitted, [delays[(band, code)] for code in LAW_CODES])
        figures[f"t0_{NAMES[band]}_ps"] = t0
        figures[f"k_{NAMES[band]}_psua"] = k
        lines += [(f"delay_residual_{code_name(band, code)}_ps", residual) for code, residual in zip(LAW_CODES, residuals)]

    figures["d_long_ps"] = delays[LONG]
    figures["d_short_ps"] = delays[SHORT]
    return figures, lines


def latency(folder, band, code, vdd):
    path = Path(folder) / f"edges_{code_name(band, code)}.txt"
    table = read_table(path, ["time", "v(launch)", "v(xdut.g0)"])
    try:
        launch = crossing(table["time"], table["v(launch)"], vdd / 2, rising=True)
        start = crossing(table["time"], table["v(xdut.g0)"], vdd / 2, rising=True, after=launch)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    return (start - launch) * 1e12


def ends(folder, vdd):
    # Swing and latency serve the model's waveform only. The fc comparison does not use them.
    def swing(time, value):
        return burst.swing(value)

    figures = {}
    for key, name in ((LONG, "long"), (SHORT, "short")):
        record = f"burst_{code_name(*key)}.txt"
        figures[f"swing_{name}_mv"] = burst.measure_file(folder, record, swing) * 1e3
        figures[f"latency_{name}_ps"] = latency(folder, *key, vdd)
    figures["latency_ps"] = (figures["latency_long_ps"] + figures["latency_short_ps"]) / 2
    return figures


def run_model(folder, figures):
    binary = Path(folder) / "model.vvp"
    overrides = [f"-Pmodel_tb.{parameter}={figures[name]:.6f}" for parameter, name in PARAMETERS]
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides, *sources],
                              capture_output=True, text=True)
    if compile_.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    summary = re.findall(r"^model_tb: bursts = (\d+), errors = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(summary) != 1:
        raise BenchError(f"model run failed, see {folder}/model.log")
    bursts, faults = map(int, summary[0])
    if bursts != len(RANGES) * len(CODES) or faults:
        raise BenchError(f"model sent {bursts} clean bursts with {faults} errors, see {folder}/model.log")


def centre_frequencies(folder, prefix):
    return {code_name(band, code): burst.measure_file(folder, f"{prefix}_{code_name(band, code)}.txt", burst.fc)
            for band in RANGES for code in CODES}


def compare(folder):
    transistor = centre_frequencies(folder, "burst")
    model = centre_frequencies(folder, "model")
    relative = errors(transistor, model)
    lines = []
    for name in transistor:
        lines += [(f"fc_{name}_ghz", transistor[name] / 1e9), (f"fc_model_{name}_ghz", model[name] / 1e9),
                  (f"fc_error_{name}_pct", relative[name] * 100)]
    name, error = worst(relative)
    return lines, name, error


def environment():
    folder, header, netlist, vdd = spice_runs.environment(
        ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
    try:
        return folder, header, netlist, float(vdd)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {vdd}") from None


def report(lines):
    for name, value in lines:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.7g}")


def main():
    try:
        folder, header, netlist, vdd = environment()
        log = simulate(folder, header, netlist)
        figures, law_lines = fit(folder, log, vdd)
        figures.update(ends(folder, vdd))
        run_model(folder, figures)
        code_lines, name, error = compare(folder)
        band, code = int(name[1]), int(name[-2:])
        report(law_lines + sorted(figures.items()) + code_lines
               + [("fc_error_worst_range", band), ("fc_error_worst_code", code), ("fc_error_pct", error)])
    except (BenchError, burst.BurstError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
