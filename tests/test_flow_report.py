"""Checks of the flow bench's report reader, tools/flow_report.py, on report texts in tests/cases/flow."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "flow_report.py"
CASES = ROOT / "tests" / "cases" / "flow"


def reports(tmp_path, **swap):
    """A copy of the base reports, with some files replaced by a case (name=case) or removed (name=None)."""
    folder = tmp_path / "reports"
    shutil.copytree(CASES / "base", folder)
    for name, case in swap.items():
        target = folder / {"checks": "pp_seq_checks.rpt", "lyrdb": "6_drc.lyrdb",
                           "route_drc": "5_route_drc.rpt", "antennas": "drt_antennas.log",
                           "route_log": "5_2_route.log"}[name]
        target.unlink()
        if case is not None:
            shutil.copy(CASES / case, target)
    return folder


def run(folder, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), "--reports", str(folder), "--logs", str(folder), *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_known_answer(tmp_path):
    # 2 routing DRC + 1 antenna net (the last check) + 3 KLayout items + 1 slew + 2 fanout
    code, figures, _ = run(reports(tmp_path))
    assert code == 0
    assert figures == {"violations": 9, "setup_slack_ns": 7.3482, "hold_slack_ns": 0.1451}


def test_slow_corner_worse(tmp_path):
    code, figures, _ = run(reports(tmp_path, checks="slow_worse.rpt"))
    assert code == 0
    assert figures["setup_slack_ns"] == 2.5
    assert figures["hold_slack_ns"] == 0.02


def test_fast_corner_worse(tmp_path):
    code, figures, _ = run(reports(tmp_path, checks="fast_worse.rpt"))
    assert code == 0
    assert figures["setup_slack_ns"] == -0.125
    assert figures["hold_slack_ns"] == -0.04


def test_clean_reports_count_zero(tmp_path):
    folder = reports(tmp_path, checks="slow_worse.rpt")
    (folder / "5_route_drc.rpt").write_text("")
    (folder / "drt_antennas.log").write_text("")
    (folder / "5_2_route.log").write_text("[INFO ANT-0002] Found 0 net violations.\n")
    text = (folder / "6_drc.lyrdb").read_text()
    start, end = text.index("<items>"), text.index("</items>")
    (folder / "6_drc.lyrdb").write_text(text[:start] + "<items>\n " + text[end:])
    code, figures, _ = run(folder)
    assert code == 0
    assert figures["violations"] == 0


@pytest.mark.parametrize("missing", ["checks", "lyrdb", "route_drc", "antennas", "route_log"])
def test_missing_report_fails(tmp_path, missing):
    code, figures, error = run(reports(tmp_path, **{missing: None}))
    assert code != 0
    assert figures == {}
    assert "missing report" in error


@pytest.mark.parametrize("name, case", [("checks", "garbled_checks.rpt"), ("lyrdb", "garbled.lyrdb"),
                                        ("route_drc", "garbled_route_drc.rpt"),
                                        ("checks", "untimed_checks.rpt"), ("checks", "no_gate_checks.rpt")])
def test_garbled_report_fails(tmp_path, name, case):
    code, figures, _ = run(reports(tmp_path, **{name: case}))
    assert code != 0
    assert figures == {}


def test_antenna_result_missing_from_log_fails(tmp_path):
    folder = reports(tmp_path)
    (folder / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 2.\n")
    code, figures, _ = run(folder)
    assert code != 0
    assert figures == {}


def test_same_circuit_passes(tmp_path):
    code, figures, _ = run(reports(tmp_path), "--netlist", str(CASES / "pp_seq.spice"),
                           "--synth", str(CASES / "pp_seq_synth.v"))
    assert code == 0
    assert figures["violations"] == 9


def test_flow_without_the_clock_gate_fails(tmp_path):
    code, figures, error = run(reports(tmp_path), "--netlist", str(CASES / "pp_seq.spice"),
                               "--synth", str(CASES / "pp_seq_synth_no_gate.v"))
    assert code != 0
    assert figures == {}
    assert "is not the circuit of the flow" in error
