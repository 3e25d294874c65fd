"""Checks of the sequencer bench, benches/seqbench.sh, on slips planted in copies of the RTL."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "seqbench.sh"
RTL = ROOT / "rtl" / "pp_seq.sv"
NETLIST = ROOT / "build" / "seq" / "pp_seq.sp"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"



def test_tools_present():
    # a missing simulator or kit model must fail here rather than skip the checks below
    assert KIT_VERILOG.is_file(), f"{KIT_VERILOG} not found through PDK_ROOT"
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"


def slip(old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {RTL}"
    return text.replace(old, new)


def run(tmp_path, rtl_text=None, slots="40", netlist=NETLIST):
    assert netlist is None or netlist.is_file(), f"{netlist} is missing, run make seq"
    rtl = tmp_path / "pp_seq.sv"
    rtl.write_text(RTL.read_text() if rtl_text is None else rtl_text)
    work = tmp_path / "run"
    work.mkdir()
    env = dict(os.environ, SEQ_RTL=str(rtl), SEQ_SLOTS=slots, SIGNOFF_DIR=str(work))
    env.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}


def test_clean_copy_passes(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["failures"] == 0, result.stdout
    assert found["unknown_outputs"] == 0
    assert found["prf_slots"] == 40
    assert 0 < found["prf_bursts"] < 40


def test_launch_a_cycle_early(tmp_path):
    result = run(tmp_path, slip("assign launch  = count[1] & count[2];", "assign launch  = count[1];"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    assert "launch is 1 at c1, expected 0" in result.stdout


def test_fire_falling_after_launch(tmp_path):
    result = run(tmp_path, slip("assign fire    = count[0] & count[1];", "assign fire    = count[1] | count[2];"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    assert "fire is 1 at c4, expected 0" in result.stdout


def test_strobe_sampled_by_a_flop(tmp_path):
    # The counter leaves idle only on a sampled strobe, which works when strobe comes
    # late in the cycle and fails when it changes in the clk edge's own time step.
    result = run(tmp_path, slip("else    count <= {count[1:0], ~count[2]};",
                                "else if (busy | strobe) count <= {count[1:0], ~count[2]};"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    assert "clear is 0 at c0, expected 1" in result.stdout


def test_flop_without_reset(tmp_path):
    result = run(tmp_path, slip("always_ff @(posedge gated_clk or posedge pd) begin\n        if (pd) awake <= 1'b0;\n"
                                "        else    awake <= awake | count[0];",
                                "always_ff @(posedge gated_clk) begin\n        awake <= awake | count[0];"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["unknown_outputs"] > 0


def test_rtl_that_does_not_compile_fails(tmp_path):
    result = run(tmp_path, slip("assign launch  = count[1] & count[2];", "assign launch  = count[1] &;"))
    assert result.returncode != 0
    assert "failures" not in figures(result)


def test_garbled_slot_count_fails(tmp_path):
    result = run(tmp_path, slots="1e4")
    assert result.returncode != 0
    assert not figures(result)


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path, netlist=None)
    assert result.returncode != 0
    assert not figures(result)
