import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import spice_runs  # noqa: E402
import sweep_bench  # noqa: E402


def test_chunks_hold_every_code_once_and_both_ranges_each():
    pairs = [(band, code) for band in (0, 1) for code in range(16)]
    parts = spice_runs.chunks(pairs, 3)
    assert len(parts) == 3
    assert sorted(pair for part in parts for pair in part) == sorted(pairs)
    assert all({band for band, _ in part} == {0, 1} for part in parts)
    assert spice_runs.chunks(pairs[:2], 3) == [[pairs[0]], [pairs[1]]]


def test_a_failed_run_fails_the_stage_after_all_runs_end(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\ncase \"$2\" in bad*) echo broken; exit 1;; esac\n"
                                  "sleep 0.2; echo done > \"$2.done\"\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    models = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models.mkdir(parents=True)
    (models / "psp103.osdi").write_text("")
    run = tmp_path / "run"
    run.mkdir()
    texts = spice_runs.ngspice([("one", "* a\n"), ("two", "* b\n")], run)
    assert sorted(texts) == ["one", "two"]
    with pytest.raises(spice_runs.RunError, match="bad.sp exited with 1"):
        spice_runs.ngspice([("bad", "* c\n"), ("late", "* d\n")], run)
    assert (run / "late.sp.done").exists()


def test_sweep_control_runs_each_code_from_its_own_operating_point():
    lines = sweep_bench.control([(0, 3), (1, 12)])
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert lines.count("reset") == 2 and lines.count("destroy all") == 2
    assert lines.index("alterparam code=3") < lines.index("wrdata burst_r0_c03.txt v(ant)")
    assert "wrdata burst_r1_c12.txt v(ant)" in lines
    assert lines.count("tran 10p 11n 4.8n 20p") == 2


def test_sweep_decks_write_every_record_once(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    kit.mkdir(parents=True)
    (kit / "sg13g2_stdcell.spice").write_text(".subckt sg13g2_buf_1 A X VDD VSS\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pp_line a b\n.ends\n")
    decks = sweep_bench.decks("header.spice", str(netlist))
    assert [name for name, _ in decks] == [f"sweep_{index}" for index in range(sweep_bench.RUNS)]
    records = [line for _, deck in decks for line in deck.splitlines() if line.startswith("wrdata")]
    expected = {f"wrdata burst_r{band}_c{code:02d}.txt v(ant)" for band in (0, 1) for code in range(16)}
    assert len(records) == 32 and set(records) == expected
    # the project's own copy of a cell that signoff hands in is dropped
    assert all(deck.count(".subckt pp_line ") == 0 for _, deck in decks)


@pytest.mark.parametrize("script, figure", [("tools/sweep_bench.py", "gap_mhz"),
                                            ("model/model_bench.py", "fc_error_pct")])
def test_command_benches_fail_without_their_run_folder(script, figure):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / script)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert figure not in result.stdout
