import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import band_plan  # noqa: E402

# t0 and k of the three corners, with the worst gap worked by hand for B = 20, r = 1.40
PLAN_LAW = {"slow_cold": (30.3, 1162.0), "typ": (21.5, 934.0), "fast_hot": (16.7, 769.0)}


def law_log(t0, k, unit, base, ratio=1.4, codes=(0, 8, 15)):
    lines = []
    for code in codes:
        current = (base + code) * unit
        delay = t0 + k / current
        lines.append(f"idiode_r1_c{code}_ua = {current}")
        lines.append(f"delay_r1_c{code}_ps = {delay}")
        lines.append(f"delay_r0_c{code}_ps = {ratio * delay}")
    return "\n".join(lines) + "\n"


def test_gap_of_known_set():
    assert band_plan.gap([6.6, 7.0, 7.9]) == pytest.approx(0.9)
    assert band_plan.gap([]) == pytest.approx(1.5)
    # points outside the band do not close it
    assert band_plan.gap([6.0, 8.5, 7.25]) == pytest.approx(0.75)


def test_fit_recovers_law():
    points = [(code, (20 + code) * 1.0, 30.0 + 1200.0 / ((20 + code) * 1.0)) for code in (0, 5, 15)]
    t0, k = band_plan.fit_law(points)
    assert t0 == pytest.approx(30.0)
    assert k == pytest.approx(1200.0)


def test_fit_needs_two_currents():
    with pytest.raises(ValueError):
        band_plan.fit_law([(0, 20.0, 60.0), (1, 20.0, 61.0)])


def test_unit_current_puts_top_code_at_8p1():
    # 1/(2 x 8.1 GHz) = 61.728 ps, so k/I = 31.728 ps and I = 37.82 uA over 35 units
    unit = band_plan.unit_current(30.0, 1200.0, 20)
    assert unit == pytest.approx(1.0806, rel=1e-3)
    low, high = band_plan.band_fc(30.0, 1200.0, 20, unit, 1.4)
    assert high[-1] == pytest.approx(8.1, rel=1e-6)
    assert high[0] < high[-1]
    assert low[-1] == pytest.approx(8.1 / 1.4, rel=1e-6)


def test_unit_current_refuses_slow_t0():
    with pytest.raises(ValueError):
        band_plan.unit_current(65.0, 1200.0, 20)


def test_plan_law_worst_gap():
    value, unit = band_plan.worst_gap(PLAN_LAW, 20, 1.40)
    assert value * 1e3 == pytest.approx(227.0, abs=1.0)
    assert unit * 35 == pytest.approx(37.0, abs=0.1)


def test_worst_gap_takes_the_worst_corner_in_either_order():
    wide = {"slow_cold": (30.3, 1162.0), "typ": (21.5, 934.0), "fast_hot": (40.0, 400.0)}
    swapped = {"fast_hot": (40.0, 400.0), "typ": (21.5, 934.0), "slow_cold": (30.3, 1162.0)}
    a, _ = band_plan.worst_gap(wide, 20, 1.40)
    b, _ = band_plan.worst_gap(swapped, 20, 1.40)
    assert a == pytest.approx(b)
    assert a > band_plan.worst_gap(PLAN_LAW, 20, 1.40)[0] + 0.1


def test_current_scale_moves_the_band():
    unit = band_plan.unit_current(*PLAN_LAW["slow_cold"], 20)
    _, plain = band_plan.band_fc(*PLAN_LAW["typ"], 20, unit, 1.4)
    _, scaled = band_plan.band_fc(*PLAN_LAW["typ"], 20, unit, 1.4, scale=1.2)
    assert all(b > a for a, b in zip(plain, scaled))


def test_search_finds_plan_choice():
    value, base, ratio, _ = band_plan.search(PLAN_LAW)
    assert value * 1e3 < 230.0
    assert 15 <= base <= 25
    assert ratio == pytest.approx(1.40, abs=0.03)


def test_main_on_logs(tmp_path, capsys):
    paths = []
    for corner, (t0, k) in PLAN_LAW.items():
        path = tmp_path / f"{corner}.log"
        path.write_text("noise line\n" + law_log(t0, k, 1.0, 20))
        paths.append(f"{corner}={path}")
    assert band_plan.main(paths + ["--base", "20", "--ratio", "1.4"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["t0_slow_cold_ps"]) == pytest.approx(30.3, abs=0.01)
    assert float(figures["k_fast_hot_ps_ua"]) == pytest.approx(769.0, abs=0.1)
    assert float(figures["ratio_typ"]) == pytest.approx(1.4, abs=1e-3)
    assert float(figures["worst_gap_mhz"]) == pytest.approx(227.0, abs=1.0)


def test_missing_corner_fails(tmp_path):
    path = tmp_path / "ss.log"
    path.write_text(law_log(30.3, 1162.0, 1.0, 20))
    with pytest.raises(ValueError):
        band_plan.load([f"slow_cold={path}"])


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        band_plan.parse_figures("delay_r1_c15_ps = 6x.2\n")
    with pytest.raises(ValueError):
        band_plan.parse_figures("delay_r1_c15_ps = nan\n")


def test_empty_log_fails():
    with pytest.raises(ValueError):
        band_plan.law_points(band_plan.parse_figures("nothing here\n"), 1)


def test_line_fc_fills_in_every_code():
    # delays from a known law at codes 0, 8 and 15 give back fc at every code
    unit, base = 0.6, 16
    points = [(code, (base + code) * unit, 35.0 + 530.0 / ((base + code) * unit)) for code in (0, 8, 15)]
    fcs = band_plan.line_fc(points)
    assert len(fcs) == 16
    for code in (0, 3, 15):
        delay = 35.0 + 530.0 / ((base + code) * unit)
        assert fcs[code] == pytest.approx(1e3 / (2 * delay), rel=1e-9)
    assert fcs[0] < fcs[15]


def test_measured_gaps_of_each_corner_in_either_order():
    # The high range starts at 7.24 GHz. A low range 1.3 times slower reaches 7.34 GHz and
    # leaves steps of under 200 MHz, one 1.9 times slower stops at 5.02 GHz and leaves a
    # 740 MHz hole from 6.5 GHz.
    close = band_plan.parse_figures(law_log(30.3, 1162.0, 1.5, 20, ratio=1.3))
    apart = band_plan.parse_figures(law_log(30.3, 1162.0, 1.5, 20, ratio=1.9))
    forward = band_plan.measured_gaps({"slow_cold": close, "fast_hot": apart})
    backward = band_plan.measured_gaps({"fast_hot": apart, "slow_cold": close})
    assert forward == backward
    assert forward["slow_cold"] == pytest.approx(0.190, abs=0.002)
    assert forward["fast_hot"] == pytest.approx(0.743, abs=0.002)


def test_line_fc_refuses_a_negative_current():
    points = [(8, 2.0, 500.0), (15, 20.0, 90.0)]
    with pytest.raises(ValueError):
        band_plan.line_fc(points)
