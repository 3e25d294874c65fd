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
MODEL = ROOT / "model" / "pp_model.sv"
NETLIST = ROOT / "build" / "seq" / "pp_seq.sp"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"



def test_tools_present():
    # a missing simulator or kit model must fail here rather than skip the checks below
    assert KIT_VERILOG.is_file(), f"{KIT_VERILOG} not found through PDK_ROOT"
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"


def slip(old, new, source=RTL):
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {source}"
    return text.replace(old, new)


def run(tmp_path, rtl_text=None, slots="40", netlist=NETLIST, model_text=None):
    assert netlist is None or netlist.is_file(), f"{netlist} is missing, run make seq"
    rtl = tmp_path / "pp_seq.sv"
    rtl.write_text(RTL.read_text() if rtl_text is None else rtl_text)
    model = tmp_path / "pp_model.sv"
    model.write_text(MODEL.read_text() if model_text is None else model_text)
    work = tmp_path / "run"
    work.mkdir()
    env = dict(os.environ, SEQ_RTL=str(rtl), SEQ_MODEL=str(model), SEQ_SLOTS=slots, SIGNOFF_DIR=str(work))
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
    # five slots right after a pd exit and one strobe in the cycle after pd falls
    assert found["wake_flags"] == 6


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
    result = run(tmp_path, slip("else    count <= next;", "else if (busy | strobe) count <= next;"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    assert "clear is 0 at c0, expected 1" in result.stdout


def test_flop_without_reset(tmp_path):
    result = run(tmp_path, slip("always_ff @(posedge gated_clk or posedge pd) begin\n        if (pd) awake <= 1'b0;\n"
                                "        else    awake <= awake | count[0];",
                                "always_ff @(posedge gated_clk) begin\n        awake <= awake | count[0];"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["unknown_outputs"] > 0


def test_plain_johnson_counter_fails_powerup(tmp_path):
    # the plain shift loops through 010 and 101 and never launches with pd tied low
    text = slip("    assign busy = |count;", "    assign busy = count[0] | count[2];")
    result = run(tmp_path, text.replace("else    count <= next;", "else    count <= {count[1:0], ~count[2]};"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] >= 4
    assert "from 010 (awake 0): 0 launches and 0 fires, expected 3 and 3" in result.stdout
    assert "from 101 (awake 1): 0 launches and 0 fires, expected 3 and 3" in result.stdout


def test_unused_state_that_launches(tmp_path):
    # 101 stepping to 111 leaves by one bit but sends a launch that no strobe asked for
    result = run(tmp_path, slip("count[0] & (count[1] | ~count[2]),", "count[0],"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    assert "from 101 (awake 0): 4 launches" in result.stdout


def test_model_without_wake_check(tmp_path):
    model = slip("            if ($realtime - woken_at < WAKE_PS) flag(\"launch before the wake-up time after pd fell\");\n"
                 "            else if", "            if", source=MODEL)
    result = run(tmp_path, model_text=model)
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    assert "the model counts 0 errors, expected 1 wake-up flags" in result.stdout


def test_model_with_longer_wake(tmp_path):
    model = slip("parameter real WAKE_PS      = 200000.0,", "parameter real WAKE_PS      = 300000.0,", source=MODEL)
    result = run(tmp_path, model_text=model)
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    assert "expected 6 wake-up flags" in result.stdout


def test_netlist_with_unnamed_counter_flop(tmp_path):
    # a netlist whose counter bit the test cannot find counts one failure and still reports
    netlist = tmp_path / "renamed.sp"
    netlist.write_text(NETLIST.read_text().replace("count_1", "stage_1").replace("next_1", "step_1"))
    result = run(tmp_path, netlist=netlist)
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] == 1
    assert "no single flop found for count_1 in the cell netlist" in result.stdout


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
