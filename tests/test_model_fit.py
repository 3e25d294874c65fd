import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


# Fits

def test_current_fit_recovers_a_linear_bank():
    codes = [0, 3, 8, 12, 15]
    base, step, residuals = model_bench.fit_current(codes, [10.3 + 0.645 * code for code in codes])
    assert base == pytest.approx(10.3, abs=1e-9)
    assert step == pytest.approx(0.645, abs=1e-9)
    assert np.abs(residuals).max() < 1e-9


def test_law_fit_recovers_t0_and_k():
    currents = np.array([10.3, 12.2, 15.4, 18.0, 19.95])
    t0, k, residuals = model_bench.fit_law(currents, 21.5 + 934.0 / currents)
    assert t0 == pytest.approx(21.5, abs=1e-9)
    assert k == pytest.approx(934.0, abs=1e-7)
    assert np.abs(residuals).max() < 1e-9


def test_law_fit_leaves_a_bent_law_in_its_residuals():
    currents = np.array([10.0, 12.0, 15.0, 18.0, 20.0])
    _, _, residuals = model_bench.fit_law(currents, 20.0 + 900.0 / currents + 2000.0 / currents**2)
    assert np.abs(residuals).max() > 0.1


def test_fits_refuse_a_law_that_runs_backwards():
    with pytest.raises(BenchError):
        model_bench.fit_current([0, 8, 15], [20.0, 15.0, 10.0])
    with pytest.raises(BenchError):
        model_bench.fit_law([10.0, 15.0, 20.0], [40.0, 50.0, 60.0])
    with pytest.raises(BenchError):
        model_bench.fit_law([10.0, 10.0, 10.0], [40.0, 40.0, 40.0])


# Cell delays

def taps(rise, fall, start=1e-9, edge=30e-12, step=1e-12, level=1.2):
    # x0 falls at start, then rising and falling cells alternate
    time = np.arange(0, start + 26 * max(rise, fall) + 1e-9, step)
    edges = [start]
    for index in range(1, 25):
        edges.append(edges[-1] + (rise if index % 2 else fall))
    values = []
    for index, at in enumerate(edges):
        ramp = np.clip((time - at) / edge + 0.5, 0, 1)
        values.append(level * (ramp if index % 2 else 1 - ramp))
    return time, values


def test_cell_delays_measure_rise_and_fall_apart():
    time, values = taps(rise=52e-12, fall=41e-12)
    rise, fall = model_bench.cell_delays(time, values, 0.6)
    assert rise == pytest.approx(52e-12, abs=0.05e-12)
    assert fall == pytest.approx(41e-12, abs=0.05e-12)


def test_cell_delays_fail_on_a_tap_that_never_turns():
    time, values = taps(rise=52e-12, fall=41e-12)
    values[7] = np.zeros_like(time)
    with pytest.raises(BenchError):
        model_bench.cell_delays(time, values, 0.6)


def test_crossing_interpolates_and_keeps_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert model_bench.crossing(time, value, 0.25, rising=True) == pytest.approx(0.25)
    assert model_bench.crossing(time, value, 0.25, rising=False) == pytest.approx(1.75)
    assert model_bench.crossing(time, value, 0.25, rising=True, after=1.0) == pytest.approx(2.25)


# Worst code

def test_worst_code_in_both_orders():
    assert model_bench.worst({"r0_c00": 0.021, "r1_c15": -0.034}) == ("r1_c15", pytest.approx(3.4))
    assert model_bench.worst({"r0_c00": -0.034, "r1_c15": 0.021}) == ("r0_c00", pytest.approx(3.4))
    assert model_bench.worst({"r0_c00": 0.005, "r0_c08": -0.001, "r1_c15": 0.012}) == ("r1_c15", pytest.approx(1.2))


def test_error_sign_follows_the_model():
    relative = model_bench.errors({"high": 7.0e9, "low": 7.0e9}, {"high": 7.21e9, "low": 6.79e9})
    assert relative["high"] == pytest.approx(0.03)
    assert relative["low"] == pytest.approx(-0.03)


def tone_record(path, freq, cycles=12, rest=0.3e-9, span=6.2e-9, step=1e-12):
    time = np.arange(0, span, step)
    inside = (time >= rest) & (time < rest + cycles / freq)
    value = np.where(inside, -0.05 * np.sin(2 * np.pi * freq * (time - rest)), 0.0)
    np.savetxt(path, np.column_stack([time, value]), fmt="%.6e %.9e")


def write_sweep(folder, model_error):
    for band in model_bench.RANGES:
        for code in model_bench.CODES:
            name = model_bench.code_name(band, code)
            freq = 5e9 + 0.2e9 * (16 * band + code)
            tone_record(folder / f"burst_{name}.txt", freq)
            tone_record(folder / f"model_{name}.txt", freq * (1 + model_error.get(name, 0.0)))


@pytest.mark.parametrize("worst_name, error", [("r0_c00", 0.025), ("r1_c15", -0.025)])
def test_compare_finds_the_worst_of_32_records(tmp_path, worst_name, error):
    write_sweep(tmp_path, {"r0_c07": 0.01, worst_name: error, "r1_c03": -0.005})
    lines, name, found = model_bench.compare(tmp_path)
    assert name == worst_name
    assert found == pytest.approx(2.5, abs=0.05)
    assert len([line for line in lines if line[0].startswith("fc_model_")]) == 32


def test_compare_fails_on_a_missing_model_record(tmp_path):
    write_sweep(tmp_path, {})
    (tmp_path / "model_r1_c09.txt").unlink()
    with pytest.raises(Exception, match="model_r1_c09.txt"):
        model_bench.compare(tmp_path)


# Simulation outputs

def test_law_table_refuses_missing_short_and_garbled_records(tmp_path):
    columns = ["time", "v(x0)"]
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.read_table(tmp_path / "law_r0_c0.txt", columns)
    with pytest.raises(BenchError, match="rows"):
        model_bench.read_table(CASES / "model_law_short.txt", columns)
    with pytest.raises(BenchError, match="numbers"):
        model_bench.read_table(CASES / "model_law_garbled.txt", columns)
    with pytest.raises(BenchError, match="no column"):
        model_bench.read_table(CASES / "model_law_short.txt", ["time", "v(x25)"])


def test_bank_current_must_be_printed_once_as_a_number():
    log = (CASES / "model_law.log").read_text()
    assert model_bench.read_current(log, 3) == pytest.approx(12.2291)
    for code in (8, 12, 15):
        with pytest.raises(BenchError):
            model_bench.read_current(log, code)


def test_diode_fingers_are_found_by_their_nets(tmp_path):
    assert model_bench.diode_devices(CASES / "model_bank.spice") == ["x7", "x12"]
    empty = tmp_path / "cells.spice"
    empty.write_text(".subckt pp_bank vbn vss\nX1 a vbn b vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(BenchError):
        model_bench.diode_devices(empty)


# Control sections of the runs

def test_bursts_keep_trtol_1_only_at_the_swing_ends():
    lines = model_bench.burst_control([(0, 0), (0, 1), (1, 15), (1, 14)])
    options = [line for line in lines if line.startswith("option trtol")]
    assert options == ["option trtol=1", "option trtol=7", "option trtol=1", "option trtol=7"]
    assert "wrdata burst_r1_c15.txt v(ant)" in lines
    assert "wrdata edges_r0_c00.txt v(launch) v(xdut.g0)" in lines


def test_bank_current_is_taken_in_one_law_run_only():
    first = "\n".join(model_bench.law_control(["x7"], 0, currents=True))
    second = "\n".join(model_bench.law_control(["x7"], 1, currents=False))
    assert "ibank_c" in first and "ibank_c" not in second
    assert "alterparam band=0" in first and "alterparam band=1" in second
    assert "wrdata law_r1_c{$c}.txt" in second


# Model in Icarus

def test_model_runs_at_the_fitted_period(tmp_path):
    assert shutil.which("iverilog"), "the model bench needs Icarus Verilog"
    figures = {"t0_low_ps": 20.0, "k_low_psua": 800.0, "t0_high_ps": 15.0, "k_high_psua": 600.0,
               "i_base_ua": 10.0, "i_step_ua": 0.5, "d_short_ps": 40.0, "swing_short_mv": 120.0,
               "d_long_ps": 100.0, "swing_long_mv": 190.0, "latency_ps": 1800.0}
    model_bench.run_model(tmp_path, figures)
    for band, t0, k in ((0, 20.0, 800.0), (1, 15.0, 600.0)):
        for code in (0, 15):
            delay = t0 + k / (10.0 + 0.5 * code)
            found = model_bench.burst.measure_file(tmp_path, f"model_r{band}_c{code:02d}.txt", model_bench.burst.fc)
            assert found == pytest.approx(1e12 / (2 * delay), rel=2e-3)
