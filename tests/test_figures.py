import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import figures  # noqa: E402


def test_both_logs_in_order(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\nvbn = 6.47e-01\nfc_ghz = 7.5\n")
    (tmp_path / "post.log").write_text("fc_ghz = 7.6\ncycles = 12\n")
    found = figures.read(tmp_path)
    assert found["vbn"] == [pytest.approx(0.647)]
    assert found["fc_ghz"] == [7.5, 7.6]
    assert "Doing" not in found


def test_single_value(tmp_path):
    (tmp_path / "run.log").write_text("idd_ua = 0.78\nidd_ua = 0.78\nswing = 1\nswing = 2\nbad = nan\n")
    found = figures.read(tmp_path)
    assert figures.single(found, "idd_ua", tmp_path) == 0.78
    for name in ("swing", "bad", "absent"):
        with pytest.raises(figures.FigureError):
            figures.single(found, name, tmp_path)


def test_garbled_and_missing_fail(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.parse("zero_vpp_mv = 1.2.3\n", "post.log")
    with pytest.raises(figures.FigureError):
        figures.read(tmp_path / "absent")
    with pytest.raises(figures.FigureError):
        figures.read(tmp_path)


def test_a_command_bench_prints_into_command_log(tmp_path):
    (tmp_path / "command.log").write_text("sweep_bench: warning: r1_c15 out of band\ngap_mhz = 160.5\n")
    assert figures.read(tmp_path)["gap_mhz"] == [160.5]
