import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import burst  # noqa: E402


# Waveforms

def grid(span, step=0.5e-12):
    # alternate short and long steps, as ngspice never gives a uniform grid
    steps = np.resize([0.6 * step, 1.4 * step], int(round(span / step)))
    return np.concatenate([[0.0], np.cumsum(steps)])


def tone(freq, cycles=12, amplitude=1.0, rest=1e-9):
    time = grid(2 * rest + cycles / freq)
    inside = (time >= rest) & (time <= rest + cycles / freq)
    return time, np.where(inside, amplitude * np.sin(2 * np.pi * freq * (time - rest)), 0.0)


def pulses(freq, cycles=12, idle_high=False, span=5e-9, amplitude=0.2, start=1e-9, step=0.1e-12):
    # 50% duty trapezoids with edges a third of a period long
    time = np.arange(int(round(span / step)) + 1) * step
    period, rise = 1 / freq, 0.32 / freq
    index = np.clip(np.round((time - start - period / 4) / period), 0, cycles - 1)
    distance = np.abs(time - (start + index * period + period / 4))
    shape = np.clip((period / 4 + rise / 2 - distance) / rise, 0, 1)
    return time, amplitude * (1 - shape if idle_high else shape)


def high_pass(time, value, corner):
    # exact first-order update for a piecewise-linear input on a uniform grid
    tau = 1 / (2 * np.pi * corner)
    dt = time[1] - time[0]
    decay = math.exp(-dt / tau)
    gain = tau / dt * (1 - decay)
    out, level = [0.0], 0.0
    for change in np.diff(value).tolist():
        level = level * decay + change * gain
        out.append(level)
    return np.array(out)


def coupled(freq, corner=1.4e9, cycles=12, idle_high=False, span=5e-9):
    time, value = pulses(freq, cycles, idle_high, span)
    return time[::5], high_pass(time, value, corner)[::5]


def carrier(time, value):
    freq, magnitude = burst.spectrum(time, value)
    peak = burst.centre(magnitude)
    return freq[peak], burst.bw10(freq, magnitude, peak), burst.lump_db(freq, magnitude, peak)


def rect_width(cycles):
    # -10 dB full width of sinc^2 for a rectangular envelope, relative to fc
    low, high = 0.5, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if np.sinc(middle) ** 2 > 0.1 else (low, middle)
    return 2 * low / cycles


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]), fmt="%.8e")


# Spectrum

@pytest.mark.parametrize("freq", [6.5e9, 7.2e9, 8.0e9])
def test_rect_tone(freq):
    fc, bw10, _ = carrier(*tone(freq))
    assert rect_width(12) == pytest.approx(0.123, rel=0.005)
    assert fc == pytest.approx(freq, rel=0.002)
    assert bw10 == pytest.approx(rect_width(12) * freq, rel=0.02)


def test_gaussian_tone():
    sigma, freq = 0.5e-9, 7.0e9
    time = grid(12 * sigma)
    value = np.exp(-((time - 6 * sigma) ** 2) / (2 * sigma**2)) * np.sin(2 * np.pi * freq * time)
    fc, bw10, _ = carrier(time, value)
    assert fc == pytest.approx(freq, rel=0.002)
    assert bw10 == pytest.approx(math.sqrt(math.log(10)) / (math.pi * sigma), rel=0.02)


def test_lump_relative_to_carrier():
    # 14 cycles at 7 GHz and 3 cycles at 1.5 GHz fill the same 2 ns
    time = grid(4e-9)
    inside = (time >= 1e-9) & (time <= 3e-9)

    def wave(amplitude, freq):
        return np.where(inside, amplitude * np.sin(2 * np.pi * freq * (time - 1e-9)), 0.0)

    fc, _, lump = carrier(time, wave(1.0, 7e9) + wave(0.5, 1.5e9))
    assert fc == pytest.approx(7e9, rel=0.002)
    assert lump == pytest.approx(20 * math.log10(0.5), abs=0.5)

    fc, _, lump = carrier(time, wave(0.5, 7e9) + wave(1.0, 1.5e9))
    assert fc < 2e9 and lump == 0


def test_lump_wins_at_227_mhz():
    fc, _, lump = carrier(*coupled(8e9, corner=227e6, span=12e-9))
    assert fc < 0.5e9 and lump == 0


def test_carrier_wins_at_1500_mhz():
    time, value = coupled(8e9, corner=1.5e9)
    fc, bw10, lump = carrier(time, value)
    assert fc == pytest.approx(8e9, rel=0.01)
    # reference is the analytic sinc^2 width of 12 cycles at the 8 GHz carrier
    assert bw10 == pytest.approx(rect_width(12) * 8e9, rel=0.01)
    assert lump < -6
    assert burst.swing(value) == pytest.approx(0.2, rel=0.15)


def test_bw10_interpolation():
    # -3 dB per bin above the peak and -4 dB per bin below, so the edges sit 3.333 and 2.5 bins out
    freq = np.arange(20) * burst.BIN
    level = np.concatenate([-4.0 * np.arange(10, 0, -1), -3.0 * np.arange(10)])
    magnitude = 10 ** (level / 20)
    assert burst.bw10(freq, magnitude, 10) == pytest.approx((10 / 3 + 2.5) * burst.BIN, rel=1e-9)


def test_bw10_needs_both_edges():
    freq = np.arange(1000) * burst.BIN
    magnitude = np.concatenate([np.full(500, 0.5), [1.0], np.full(499, 0.1)])
    with pytest.raises(burst.BurstError, match="lower"):
        burst.bw10(freq, magnitude, 500)
    with pytest.raises(burst.BurstError, match="upper"):
        burst.bw10(freq, magnitude[::-1], 499)


def test_record_longer_than_frame():
    time = np.linspace(0, 1.1e-6, 20)
    with pytest.raises(burst.BurstError, match="frame"):
        burst.spectrum(time, np.sin(time * 1e7))


# Cycles

@pytest.mark.parametrize("idle_high", [False, True])
@pytest.mark.parametrize("glitch", [False, True])
def test_cycles_coupled(idle_high, glitch):
    time, value = coupled(7e9, idle_high=idle_high)
    if glitch:
        value = value + 0.22 * np.ptp(value) * np.exp(-(((time - 4e-9) / 20e-12) ** 2))
    assert burst.cycles(value) == 12


def test_cycles_ripple_on_tops():
    time, value = coupled(6.5e9)
    value = value + 0.03 * np.ptp(value) * np.sin(2 * np.pi * 90e9 * time)
    assert burst.cycles(value) == 12


def test_cycles_six():
    assert burst.cycles(coupled(7e9, cycles=6)[1]) == 6


def test_cycles_baseline():
    time = grid(3e-9)
    assert burst.cycles(np.zeros_like(time)) == 0
    assert burst.cycles(-0.1 * np.exp(-time / 0.5e-9)) == 0


def test_cycles_flat_noise():
    time = grid(3e-9)
    noise = np.random.default_rng(7).normal(0, 2e-6, time.size)
    assert burst.cycles(noise) == 0


@pytest.mark.parametrize("amplitude, expected", [(1.5e-3, 0), (4e-3, 11), (50e-3, 12)])
def test_cycles_floor(amplitude, expected):
    # 3, 8 and 100 mV peak to peak. At 8 mV the first crest rises only 4 mV from rest.
    assert burst.cycles(tone(7e9, amplitude=amplitude)[1]) == expected


def test_swing_definition():
    # counted maximum k less the lowest point before maximum k + 1, median of cycles 4 to 9
    tops = [0.10 + 0.01 * k for k in range(1, 13)]
    troughs = [-0.10 - 0.002 * k for k in range(1, 13)]
    levels = [0.0] + [level for pair in zip(tops, troughs) for level in pair] + [0.0]
    value = np.interp(np.arange(0, len(levels) - 1, 0.05), np.arange(len(levels)), levels)
    assert burst.cycles(value) == 12
    assert burst.swing(value) == pytest.approx(0.278, abs=1e-9)


def test_swing_needs_ten_cycles():
    with pytest.raises(burst.BurstError, match="6 cycles"):
        burst.swing(coupled(7e9, cycles=6)[1])


# Tuning

@pytest.mark.parametrize(
    "fcs, expected",
    [
        ([7.3e9, 7.5e9, 7.7e9], 800),
        ([7.7e9, 7.5e9, 7.3e9], 800),
        ([6.8e9, 7.0e9, 7.2e9], 800),
        ([7.2e9, 7.0e9, 6.8e9], 800),
        ([7.0e9, 7.4e9, 7.5e9, 7.7e9], 500),
        ([6.0e9, 7.25e9, 9.0e9], 750),
        ([6.4e9, 7.0e9, 8.1e9], 1000),
        ([6.5e9, 8.0e9, 7.1e9], 900),
        ([], 1500),
        ([5.0e9, 8.5e9], 1500),
    ],
)
def test_gap(fcs, expected):
    assert burst.gap(fcs) / 1e6 == pytest.approx(expected)


def test_reversals():
    rising = [6.0e9 + 0.1e9 * code for code in range(16)]
    low_reversed, high_reversed, high_flat = list(rising), list(rising), list(rising)
    low_reversed[5] = low_reversed[6] + 1e6
    high_reversed[15] = high_reversed[14] - 1e6
    high_flat[9] = high_flat[8]
    assert burst.reversals([rising, rising]) == 0
    assert burst.reversals([low_reversed, rising]) == 1
    assert burst.reversals([rising, high_reversed]) == 1
    assert burst.reversals([rising, high_flat]) == 1
    assert burst.reversals([rising, [fc - 1.5e9 for fc in rising]]) == 0


def code(fc, bw10=800e6, swing=0.15, lump=-20.0, errors=()):
    return {"fc": fc, "bw10": bw10, "swing": swing, "lump": lump, "errors": list(errors)}


def test_summary_picks():
    fcs = [6.6e9 + 0.05e9 * index for index in range(16)]
    for worst in (0, 15):
        low = [code(fc) for fc in fcs]
        high = [code(fc) for fc in fcs]
        low[worst] = code(fcs[worst], bw10=510e6, swing=0.11, lump=-3.0)
        high[15 - worst] = code(fcs[15 - worst], bw10=1090e6)
        high[worst] = code(9.0e9, bw10=100e6, swing=0.01, lump=-1.0)
        summary = burst.summarize([low, high])
        assert summary["bw10_min"] == 510e6
        assert summary["bw10_max"] == 1090e6
        assert summary["swing_min"] == 0.11
        assert summary["lump_max"] == -1.0
        assert summary["codes_in_band"] == 31


def test_summary_failures():
    low = [code(6.6e9 + 0.05e9 * index) for index in range(16)]
    high = [code(5.0e9, bw10=None, errors=["bw10: power never falls"]) for _ in range(16)]
    assert burst.summarize([low, high])["codes_in_band"] == 16

    low[3] = code(low[3]["fc"], swing=None, errors=["swing: 6 cycles counted"])
    with pytest.raises(burst.BurstError, match="r0_c03"):
        burst.summarize([low, high])
    empty = burst.summarize([high, high])
    assert empty["codes_in_band"] == 0 and empty["gap"] == 1500e6
    assert "bw10_min" not in empty and "swing_min" not in empty


# Records

def test_load_header_and_repeats(tmp_path):
    time, value = tone(7e9)
    rows = [f"{t:.8e} {v:.8e}" for t, v in zip(time, value)]
    rows.insert(100, rows[100].split()[0] + " 5.0")
    (tmp_path / "burst.txt").write_text(" time v(ant)\n" + "\n".join(rows) + "\n")
    loaded_time, loaded_value = burst.load(tmp_path / "burst.txt")
    assert loaded_time.size == time.size
    assert loaded_value[100] == pytest.approx(value[100], abs=1e-8)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "cannot read"),
        ("", "0 points"),
        ("0 0\n1e-12 abc\n", "not a number"),
        ("0 0\n1e-12 nan\n", "not finite"),
        ("0 0 0\n", "2 columns"),
        ("time v(out)\n0 0\n", "not a number"),
        ("0 0\n" * 3, "3 points"),
    ],
)
def test_load_rejects(tmp_path, text, message):
    path = tmp_path / "burst.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(burst.BurstError, match=message):
        burst.load(path)


def test_load_rejects_backward_time(tmp_path):
    time, value = tone(7e9)
    time[200], time[201] = time[201], time[200]
    write(tmp_path / "burst.txt", time, value)
    with pytest.raises(burst.BurstError, match=":202: time goes backwards"):
        burst.load(tmp_path / "burst.txt")


# Command line

FIGURE = re.compile(r"^[a-z0-9_]+ = -?\d+(\.\d+)?(e[+-]\d+)?$")


def run(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "tools/burst.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), lines
    return [(name, float(value)) for name, value in (line.split(" = ") for line in lines)]


@pytest.fixture(scope="module")
def sweep_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    for r, base in enumerate((6.05e9, 6.95e9)):
        for c in range(16):
            write(folder / f"burst_r{r}_c{c:02d}.txt", *tone(base + 0.1e9 * c, amplitude=0.1, rest=0.5e-9))
    return folder


def test_sweep_cli(sweep_folder):
    lines = figures(run("sweep", str(sweep_folder)))
    codes = [f"r{r}_c{c:02d}" for r in range(2) for c in range(16)]
    per_code = [f"{kind}_{name}_{unit}" for name in codes
                for kind, unit in (("fc", "ghz"), ("bw10", "mhz"), ("swing", "mvpp"), ("lump", "db"))]
    summary = ["gap_mhz", "reversals", "bw10_min_mhz", "bw10_max_mhz", "swing_min_mvpp", "lump_max_db",
               "codes_in_band"]
    assert [name for name, _ in lines] == per_code + summary

    values = dict(lines)
    assert values["fc_r0_c05_ghz"] == pytest.approx(6.55, rel=0.002)
    assert values["codes_in_band"] == 22
    assert values["reversals"] == 0
    assert values["gap_mhz"] == pytest.approx(100, abs=10)
    assert values["bw10_min_mhz"] == pytest.approx(rect_width(12) * 6550, rel=0.02)
    assert values["bw10_max_mhz"] == pytest.approx(rect_width(12) * 7950, rel=0.02)
    assert values["swing_min_mvpp"] == pytest.approx(200, rel=0.01)


def test_sweep_cli_missing_file(sweep_folder, tmp_path):
    for path in sweep_folder.iterdir():
        if path.name != "burst_r1_c07.txt":
            (tmp_path / path.name).write_bytes(path.read_bytes())
    result = run("sweep", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "burst_r1_c07.txt" in result.stderr and len(result.stderr.splitlines()) == 1


def slots_folder(folder, returns=(4e-3, 1.5e-3), bias_on=7.02e9):
    # one record holding three slots and the stretch after each burst, then the bias-on run on its own
    names = ("first", "return_first", "zero", "held", "return_held")
    shapes = ((7.07e9, 0.1), (1e9, returns[0] / 2), (1e9, 1e-3), (7.0e9, 0.1), (1e9, returns[1] / 2))
    parts, edges, start = [], [], 0.0
    for freq, amplitude in shapes:
        time, value = tone(freq, amplitude=amplitude)
        parts.append((time[:-1] + start, value[:-1]))
        edges.append((start + 0.1e-9, start + time[-1] - 0.1e-9))
        start += time[-1]
    write(folder / "slots.txt", np.concatenate([p[0] for p in parts]), np.concatenate([p[1] for p in parts]))
    time, value = tone(bias_on, amplitude=0.1)
    tail = grid(2e-9)[1:] + time[-1]
    write(folder / "bias_on.txt", np.concatenate([time, tail]), np.concatenate([value, 0 * tail]))
    (folder / "slots_windows.txt").write_text(
        "".join(f"{name} {a:.6e} {b:.6e}\n" for name, (a, b) in zip(names, edges)) + f"bias_on 0 {edges[0][1]:.6e}\n")


@pytest.mark.parametrize("returns", [(4e-3, 1.5e-3), (1.5e-3, 4e-3)])
def test_slots_and_code8_cli(tmp_path, returns):
    for name, freq in (("burst_low", 6.6e9), ("burst_high", 7.9e9)):
        write(tmp_path / f"{name}.txt", *tone(freq, amplitude=0.1))
    slots_folder(tmp_path, returns)

    lines = figures(run("slots", folder=tmp_path))
    assert [name for name, _ in lines] == [
        "cycles_one", "cycles_one", "cycles_first", "cycles_held", "zero_vpp_mv", "fc_first_ghz",
        "fc_held_ghz", "fc_bias_on_ghz", "settle_error_pct", "settle_first_pct", "return_vpp_mv", "return_vpp_mv"]
    values = dict(lines)
    assert [value for name, value in lines if name == "cycles_one"] == [12, 12]
    assert values["fc_first_ghz"] == pytest.approx(7.07, rel=0.002)
    assert values["fc_held_ghz"] == pytest.approx(7.0, rel=0.002)
    assert values["zero_vpp_mv"] == pytest.approx(2.0, rel=0.01)
    assert values["settle_error_pct"] == pytest.approx(100 * 0.02 / 7.02, rel=0.1)
    assert values["settle_first_pct"] == pytest.approx(100 * 0.05 / 7.02, rel=0.1)
    returned = [value for name, value in lines if name == "return_vpp_mv"]
    assert returned == pytest.approx([1e3 * level for level in returns], rel=0.01)

    lines = figures(run("code8", str(tmp_path)))
    assert [name for name, _ in lines] == ["fc_low_ghz", "fc_high_ghz"]
    assert dict(lines)["fc_low_ghz"] == pytest.approx(6.6, rel=0.002)
    assert dict(lines)["fc_high_ghz"] == pytest.approx(7.9, rel=0.002)


@pytest.mark.parametrize("bias_on", [6.3e9, 8.3e9])
def test_slots_cli_code_out_of_band(tmp_path, bias_on):
    slots_folder(tmp_path, bias_on=bias_on)
    result = run("slots", folder=tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "outside 6.5 to 8 GHz" in result.stderr


RETURNS = "return_first 3e-9 4e-9\nreturn_held 4e-9 5e-9\n"


@pytest.mark.parametrize("windows", [
    None,
    "first 0 1e-9\nzero 1e-9 2e-9\nheld 2e-9 3e-9\n" + RETURNS,
    "first 0 1e-9\nzero 1e-9 2e-9\nheld 2e-9 3e-9\nbias_on 1e-9 0\n" + RETURNS,
    "first 0 1e-9\nzero 1e-9 x\nheld 2e-9 3e-9\nbias_on 0 1e-9\n" + RETURNS,
    "first 0 1e-9\nzero 1e-9 2e-9\nheld 2e-9 9e-6\nbias_on 0 1e-9\n" + RETURNS,
    "first 0 1e-9\nzero 1e-9 2e-9\nheld 2e-9 3e-9\nbias_on 0 1e-9\nreturn_first 3e-9 4e-9\n",
    "first 0 1e-9\nzero 1e-9 2e-9\nheld 2e-9 3e-9\nbias_on 0 1e-9\nreturn_held 4e-9 5e-9\n",
    "first 0 1e-9\nzero 1e-9 2e-9\nheld 2e-9 3e-9\nbias_on 0 1e-9\nreturn_first 3e-9\nreturn_held 4e-9 5e-9\n",
    "first 0 1e-9\nzero 1e-9 2e-9\nheld 2e-9 3e-9\nbias_on 0 1e-9\nreturn_first 3e-9 4e-9\nreturn_held 5e-9 4e-9\n",
    "first 0 1e-9\nzero 1e-9 2e-9\nheld 2e-9 3e-9\nbias_on 0 1e-9\nreturn_first 3e-9 4e-9\nreturn_held 4e-9 9e-6\n",
])
def test_slots_cli_bad_windows(tmp_path, windows):
    slots_folder(tmp_path)
    path = tmp_path / "slots_windows.txt"
    if windows is None:
        path.unlink()
    else:
        path.write_text(windows)
    result = run("slots", folder=tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.startswith("burst.py: ") and "Traceback" not in result.stderr


def test_sweep_cli_out_of_band(tmp_path):
    for r in range(2):
        for c in range(16):
            write(tmp_path / f"burst_r{r}_c{c:02d}.txt", *tone(5.0e9 + 0.02e9 * c + 0.5e9 * r, amplitude=0.1))
    names = [name for name, _ in figures(run("sweep", str(tmp_path)))]
    assert names[-4:] == ["gap_mhz", "reversals", "lump_max_db", "codes_in_band"]
    assert "bw10_min_mhz" not in names and "swing_min_mvpp" not in names


# Code change

def change_folder(folder, slot_freqs=(7.0e9, 6.3e9), reference_freqs=(7.07e9, 6.3e9)):
    # two slots in one record, each with its own bias-on run
    names = ("c15_r1_after_pd", "c0_r1_after_c15")
    references = ("on_c15_r1", "on_c0_r1")
    parts, edges, start = [], [], 0.0
    for freq in slot_freqs:
        time, value = tone(freq, amplitude=0.1)
        parts.append((time[:-1] + start, value[:-1]))
        edges.append((start + 0.1e-9, start + time[-1] - 0.1e-9))
        start += time[-1]
    write(folder / "change.txt", np.concatenate([p[0] for p in parts]), np.concatenate([p[1] for p in parts]))
    lines = [f"{name} {a:.6e} {b:.6e}\n" for name, (a, b) in zip(names, edges)]
    for reference, freq in zip(references, reference_freqs):
        time, value = tone(freq, amplitude=0.1)
        write(folder / f"{reference}.txt", time, value)
        lines.append(f"{reference} 0 {time[-1]:.6e}\n")
    (folder / "change_windows.txt").write_text("".join(lines))


@pytest.mark.parametrize("slot_freqs, reference_freqs", [
    ((7.0e9, 6.3e9), (7.07e9, 6.3e9)),
    ((7.07e9, 6.237e9), (7.07e9, 6.3e9)),
])
def test_change_cli(tmp_path, slot_freqs, reference_freqs):
    change_folder(tmp_path, slot_freqs, reference_freqs)
    lines = figures(run("change", str(tmp_path)))
    values = dict(lines)
    assert [name for name, _ in lines][-1] == "change_error_max_pct"
    assert values["cycles_c15_r1_after_pd"] == 12 and values["cycles_c0_r1_after_c15"] == 12
    assert values["fc_c15_r1_after_pd_ghz"] == pytest.approx(slot_freqs[0] / 1e9, rel=0.002)
    assert values["fc_on_c0_r1_ghz"] == pytest.approx(6.3, rel=0.002)
    # one slot 1% off its bias-on burst and the other on it, in both orders
    assert values["change_error_max_pct"] == pytest.approx(1.0, abs=0.15)


@pytest.mark.parametrize("damage", ["reference_window", "reference_file", "no_slot"])
def test_change_cli_rejects(tmp_path, damage):
    change_folder(tmp_path)
    windows = tmp_path / "change_windows.txt"
    if damage == "reference_window":
        windows.write_text("".join(line for line in windows.read_text().splitlines(True)
                                   if not line.startswith("on_c0_r1")))
    elif damage == "reference_file":
        (tmp_path / "on_c15_r1.txt").unlink()
    else:
        windows.write_text("".join(line for line in windows.read_text().splitlines(True) if line.startswith("on_")))
    result = run("change", str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.startswith("burst.py:")


# Many slots in a row

def steady_folder(folder, slot_freqs, reference_freq=7.0e9):
    # slots one after another in one record, and the bias-on burst in its own
    parts, lines, start = [], [], 0.0
    for index, freq in enumerate(slot_freqs):
        time, value = tone(freq, amplitude=0.1)
        parts.append((time[:-1] + start, value[:-1]))
        lines.append(f"slot_{index} {start + 0.1e-9:.6e} {start + time[-1] - 0.1e-9:.6e}\n")
        start += time[-1]
    write(folder / "steady.txt", np.concatenate([p[0] for p in parts]), np.concatenate([p[1] for p in parts]))
    time, value = tone(reference_freq, amplitude=0.1)
    write(folder / "bias_on.txt", time, value)
    (folder / "steady_windows.txt").write_text("\n" + "".join(lines) + f"bias_on 0 {time[-1]:.6e}\n")


@pytest.mark.parametrize("slot_freqs, first, last, drift", [
    # error growing over the slots, and shrinking: first and last are read by position
    ((7.0e9, 6.965e9, 6.93e9), 0.0, 1.0, 0.5),
    ((6.93e9, 6.965e9, 7.0e9), 1.0, 0.0, 0.5),
])
def test_steady_cli(tmp_path, slot_freqs, first, last, drift):
    steady_folder(tmp_path, slot_freqs)
    values = dict(figures(run("steady", str(tmp_path))))
    assert values["fc_bias_on_ghz"] == pytest.approx(7.0, rel=0.002)
    assert values["fc_slot_1_ghz"] == pytest.approx(6.965, rel=0.002)
    assert values["cycles_min"] == 12
    assert values["error_first_pct"] == pytest.approx(first, abs=0.15)
    assert values["error_last_pct"] == pytest.approx(last, abs=0.15)
    assert values["error_max_pct"] == pytest.approx(1.0, abs=0.15)
    assert values["drift_last_pct"] == pytest.approx(drift, abs=0.15)


@pytest.mark.parametrize("damage", ["no_reference", "one_slot", "out_of_order", "missing_record"])
def test_steady_cli_rejects(tmp_path, damage):
    steady_folder(tmp_path, (7.0e9, 6.965e9, 6.93e9))
    windows = tmp_path / "steady_windows.txt"
    text = windows.read_text()
    if damage == "no_reference":
        windows.write_text("".join(line for line in text.splitlines(True) if not line.startswith("bias_on")))
    elif damage == "one_slot":
        windows.write_text("".join(line for line in text.splitlines(True) if line.startswith(("slot_0", "bias_on"))))
    elif damage == "out_of_order":
        windows.write_text(text.replace("slot_1 ", "slot_9 "))
    else:
        (tmp_path / "steady.txt").unlink()
    result = run("steady", str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.startswith("burst.py:")


# Wake-up slot

def wake_folder(folder, wake_freq, wake_cycles, reference_freq=7.0e9):
    # the wake burst at half the amplitude, and a loud tone after its window that must stay out
    time, value = tone(wake_freq, cycles=wake_cycles, amplitude=0.05)
    late_time, late_value = tone(2.0e9, cycles=4, amplitude=0.5)
    write(folder / "wake.txt", np.concatenate([time[:-1], late_time + time[-1]]),
          np.concatenate([value[:-1], late_value]))
    reference_time, reference_value = tone(reference_freq, amplitude=0.1)
    write(folder / "bias_on.txt", reference_time, reference_value)
    (folder / "wake_windows.txt").write_text(f"wake 0 {time[-1]:.6e}\nbias_on 0 {reference_time[-1]:.6e}\n")


@pytest.mark.parametrize("wake_freq, wake_cycles, error", [
    # slow and short, and fast and whole: the sign of the error follows fc
    (6.3e9, 5, -10.0),
    (7.7e9, 12, 10.0),
])
def test_wake_cli(tmp_path, wake_freq, wake_cycles, error):
    wake_folder(tmp_path, wake_freq, wake_cycles)
    values = dict(figures(run("wake", str(tmp_path))))
    assert values["cycles_wake"] == wake_cycles
    assert values["cycles_bias_on"] == 12
    assert values["fc_wake_ghz"] == pytest.approx(wake_freq / 1e9, rel=0.01)
    assert values["fc_bias_on_ghz"] == pytest.approx(7.0, rel=0.002)
    assert values["wake_error_pct"] == pytest.approx(error, abs=1.0)
    assert values["vpp_wake_mv"] == pytest.approx(100.0, rel=0.02)
    assert values["vpp_bias_on_mv"] == pytest.approx(200.0, rel=0.02)
    assert values["swing_bias_on_mvpp"] == pytest.approx(200.0, rel=0.02)


@pytest.mark.parametrize("damage", ["no_reference", "missing_record", "garbled_record", "short_reference"])
def test_wake_cli_rejects(tmp_path, damage):
    wake_folder(tmp_path, 6.3e9, 5)
    windows = tmp_path / "wake_windows.txt"
    if damage == "no_reference":
        windows.write_text(windows.read_text().splitlines(True)[0])
    elif damage == "missing_record":
        (tmp_path / "wake.txt").unlink()
    elif damage == "garbled_record":
        (tmp_path / "wake.txt").write_text("time v(ant)\n0 0\n1e-12 x\n")
    else:
        # a reference of five cycles has no swing
        time, value = tone(7.0e9, cycles=5, amplitude=0.1)
        write(tmp_path / "bias_on.txt", time, value)
        windows.write_text(f"wake 0 1e-9\nbias_on 0 {time[-1]:.6e}\n")
    result = run("wake", str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.startswith("burst.py:")
