import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import blocks  # noqa: E402
import burst  # noqa: E402

VDD = 1.2
STEP = 0.5e-12


def ramp(time, middle, full, rising):
    # linear full-swing edge centred on middle, full seconds from rail to rail
    share = np.clip((time - middle) / full + 0.5, 0, 1)
    return VDD * (share if rising else 1 - share)


def record(rise=40e-12, fall=30e-12, taper_fall=90e-12, taper_rise=80e-12, slow_gate=None, swings=None, drift=0.0):
    # Line taps alternate falling and rising, stack gates the other way round.
    # The node turns at every gate midpoint, by the given half-cycle swings.
    delays = [rise if k % 2 else fall for k in range(1, blocks.TAPS)]
    taps_mid = 1e-9 + np.concatenate([[0], np.cumsum(delays)])
    gates_mid = taps_mid + np.where(np.arange(blocks.TAPS) % 2, taper_rise, taper_fall)
    time = np.arange(0, gates_mid[-1] + 400e-12, STEP)

    taps = np.column_stack([ramp(time, t, 20e-12, bool(k % 2)) for k, t in enumerate(taps_mid)])
    edges = [50e-12 if k % 2 == 0 else 30e-12 for k in range(blocks.TAPS)]
    if slow_gate is not None:
        edges[slow_gate[0]] = slow_gate[1]
    gates = np.column_stack([ramp(time, t, edges[k], k % 2 == 0) for k, t in enumerate(gates_mid)])

    swings = np.full(blocks.WINDOWS, 0.1) if swings is None else np.asarray(swings)
    signs = np.where(np.arange(blocks.WINDOWS) % 2, 1.0, -1.0)
    levels = 0.6 + np.concatenate([[0], np.cumsum(signs * swings)])
    levels[1:] += drift * np.arange(1, blocks.TAPS) / blocks.WINDOWS
    node = np.interp(time, gates_mid, levels)
    ant = node - 0.6
    return time, taps, gates, node, ant, gates_mid


def values(lines):
    return dict(lines)


# Edges

def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    assert blocks.crossing(time, np.array([0.0, 0.4, 1.2]), 0.8, rising=True) == pytest.approx(1.5)
    assert blocks.crossing(time, np.array([1.2, 0.4, 0.0]), 0.2, rising=False) == pytest.approx(1.5)


def test_crossing_wrong_direction_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(burst.BurstError):
        blocks.crossing(time, time * VDD, 0.6, rising=False)


def test_edge_times_known():
    time = np.arange(0, 200e-12, STEP)
    nodes = np.column_stack([ramp(time, 100e-12, 50e-12, True), ramp(time, 100e-12, 100e-12, False)])
    assert blocks.edge_times(time, nodes, VDD, True) * 1e12 == pytest.approx([30, 60], abs=0.1)


def test_edge_times_skip_bump():
    # a bump to 40% well before the edge must not start the edge
    time = np.arange(0, 400e-12, STEP)
    value = ramp(time, 300e-12, 50e-12, True) + 0.4 * VDD * np.exp(-(((time - 100e-12) / 20e-12) ** 2))
    assert blocks.edge_times(time, value[:, None], VDD, True)[0] * 1e12 == pytest.approx(30, abs=0.1)


# Node

def ac_file(path, node_farads, coupling=3e-12, freq=1e9):
    omega = 2 * math.pi * freq
    load = 1 / (1 / blocks.ANT_OHMS + 1j * omega * blocks.ANT_FARADS)
    branch = 1 / (1j * omega * coupling) + load
    node = 1 / (1j * omega * node_farads + 1 / branch)
    ant = node * load / branch
    path.write_text(f"{freq:.10e} {node.real:.10e} {node.imag:.10e} {freq:.10e} {ant.real:.10e} {ant.imag:.10e}\n")
    return path


@pytest.mark.parametrize("farads", [200e-15, 400e-15])
def test_node_capacitance_known(tmp_path, farads):
    path = ac_file(tmp_path / "blocks_ac_r0_c00.txt", farads)
    assert blocks.node_capacitance(path) == pytest.approx(farads, rel=1e-3)


def test_node_capacitance_garbled(tmp_path):
    path = tmp_path / "blocks_ac_r0_c00.txt"
    path.write_text("1e9 1 2\n")
    with pytest.raises(burst.BurstError):
        blocks.node_capacitance(path)


def test_half_swings_known():
    time, _, _, node, _, gates_mid = record(swings=np.linspace(0.05, 0.12, blocks.WINDOWS))
    swing = blocks.half_swings(blocks.extremes(time, node, gates_mid))
    assert swing == pytest.approx(np.linspace(0.05, 0.12, blocks.WINDOWS), abs=1e-4)


# Figures

def test_figures_known():
    time, taps, gates, node, ant, _ = record()
    found = values(blocks.figures(time, taps, gates, node, ant, VDD))
    assert found["line_rise_ps"] == pytest.approx(40, abs=0.1)
    assert found["line_fall_ps"] == pytest.approx(30, abs=0.1)
    assert found["gate_rise_mean_ps"] == pytest.approx(30, abs=0.1)
    assert found["gate_fall_mean_ps"] == pytest.approx(18, abs=0.1)
    # pull-down window: rising cell delay and the rising taper's lead over the falling one
    assert found["window_down_mean_ps"] == pytest.approx(30, abs=0.1)
    assert found["window_up_mean_ps"] == pytest.approx(40, abs=0.1)
    assert found["node_half_swing_median_mv"] == pytest.approx(100, abs=0.5)
    assert found["ant_half_swing_min_mv"] == pytest.approx(100, abs=0.5)
    assert found["node_walk_mv"] == pytest.approx(0, abs=0.5)
    assert found["node_shift_mv"] == pytest.approx(-50, abs=2)


@pytest.mark.parametrize("which", [2, 22])
def test_figures_worst_gate(which):
    time, taps, gates, node, ant, _ = record(slow_gate=(which, 100e-12))
    found = values(blocks.figures(time, taps, gates, node, ant, VDD))
    assert found["gate_rise_worst_ps"] == pytest.approx(60, abs=0.1)
    assert found["gate_rise_mean_ps"] == pytest.approx((12 * 30 + 60) / 13, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_shortest_and_smallest(order):
    swings = np.linspace(0.06, 0.14, blocks.WINDOWS)[::order]
    time, taps, gates, node, ant, _ = record(swings=swings)
    found = values(blocks.figures(time, taps, gates, node, ant, VDD))
    assert found["node_half_swing_min_mv"] == pytest.approx(60, abs=0.5)
    assert found["node_half_swing_median_mv"] == pytest.approx(100, abs=0.5)


def test_figures_window_extremes():
    # Widening the tapers' spread shortens every pull-down and lengthens every pull-up
    time, taps, gates, node, ant, _ = record(taper_rise=70e-12)
    found = values(blocks.figures(time, taps, gates, node, ant, VDD))
    assert found["window_down_shortest_ps"] == pytest.approx(20, abs=0.1)
    assert found["window_up_longest_ps"] == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("drift", [0.08, -0.08])
def test_figures_walk_sign(drift):
    time, taps, gates, node, ant, _ = record(drift=drift)
    found = values(blocks.figures(time, taps, gates, node, ant, VDD))
    assert found["node_walk_mv"] * drift > 0
    assert abs(found["node_walk_mv"]) == pytest.approx(abs(drift) * 1e3 * 20 / 24, rel=0.1)


# Records

def write_record(folder, tag="r0_c00", **kwargs):
    time, taps, gates, node, ant, _ = record(**kwargs)
    columns = [taps[:, k] for k in range(blocks.TAPS)] + [gates[:, k] for k in range(blocks.TAPS)] + [node, ant]
    data = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(folder / f"blocks_{tag}.txt", data)
    ac_file(folder / f"blocks_ac_{tag}.txt", 350e-15)


def test_main_reads_records(tmp_path):
    write_record(tmp_path)
    found = values(blocks.main(tmp_path, VDD))
    assert found["r0_c00_line_rise_ps"] == pytest.approx(40, abs=0.1)
    assert found["r0_c00_node_cap_ff"] == pytest.approx(350, abs=0.5)


def test_missing_records(tmp_path):
    with pytest.raises(burst.BurstError):
        blocks.main(tmp_path, VDD)


def test_missing_ac_record(tmp_path):
    write_record(tmp_path)
    (tmp_path / "blocks_ac_r0_c00.txt").unlink()
    with pytest.raises(burst.BurstError):
        blocks.main(tmp_path, VDD)


def test_garbled_record(tmp_path):
    (tmp_path / "blocks_r0_c00.txt").write_text("0 1 0 1\n1e-12 1 1e-12 1\n")
    with pytest.raises(burst.BurstError):
        blocks.main(tmp_path, VDD)


def test_text_in_record(tmp_path):
    write_record(tmp_path)
    path = tmp_path / "blocks_r0_c00.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(burst.BurstError):
        blocks.main(tmp_path, VDD)
