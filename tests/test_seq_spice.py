"""Checks of the sequencer netlist converter, tools/seq_spice.py."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "seq_spice.py"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

pytestmark = pytest.mark.skipif(not KIT_SPICE.is_file(), reason="kit cell netlist not found through PDK_ROOT")


def cell(kind, directions, connections):
    return {"hide_name": 1, "type": kind, "port_directions": directions, "connections": connections}


def small_netlist():
    # Inverter into a flop, reset tied high
    inverter = cell("sg13g2_inv_1", {"A": "input", "Y": "output"}, {"A": [2], "Y": [5]})
    flop = cell("sg13g2_dfrbpq_1",
                {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
                {"CLK": [3], "D": [5], "RESET_B": [6], "Q": [4]})
    tie = cell("sg13g2_tiehi", {"L_HI": "output"}, {"L_HI": [6]})
    return {"modules": {"pp_seq": {
        "attributes": {"src": "rtl/small.sv:1.1-9.10"},
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "clk": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}},
        "cells": {"u_inv": inverter, "u_flop": flop, "u_tie": tie},
        "netnames": {"a_n": {"hide_name": 0, "bits": [5]}},
    }}}


def run(tmp_path, netlist):
    source = tmp_path / "netlist.json"
    if netlist is not None:
        source.write_text(json.dumps(netlist))
    output = tmp_path / "out.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(output)],
                            capture_output=True, text=True)
    return result, output


def kit_pins(kind):
    for line in KIT_SPICE.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", kind]:
            return fields[2:]
    raise AssertionError(f"{kind} missing from the kit netlist")


def test_pin_order_follows_kit(tmp_path):
    result, output = run(tmp_path, small_netlist())
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()

    flop = [line.split() for line in lines if line.endswith(" sg13g2_dfrbpq_1")]
    assert len(flop) == 1
    nets = {"Q": "y", "CLK": "clk", "D": "a_n", "RESET_B": "n6", "VDD": "vdd", "VSS": "vss"}
    assert flop[0][1:-1] == [nets[pin] for pin in kit_pins("sg13g2_dfrbpq_1")]


def test_subcircuit_frame(tmp_path):
    result, output = run(tmp_path, small_netlist())
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()

    assert lines[0].startswith("*") and "seq_spice.py" in lines[0] and "rtl/small.sv" in lines[0]
    assert lines[1] == ".subckt pp_seq a clk y vdd vss"
    assert lines[-1] == ".ends pp_seq"
    assert sum(line.lower().startswith(".subckt") for line in lines) == 1


def test_unknown_cell_fails(tmp_path):
    netlist = small_netlist()
    netlist["modules"]["pp_seq"]["cells"]["u_inv"]["type"] = "sg13g2_inv_99"
    result, output = run(tmp_path, netlist)
    assert result.returncode != 0
    assert "sg13g2_inv_99" in result.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    result, output = run(tmp_path, None)
    assert result.returncode != 0
    assert not output.exists()


def test_undriven_output_fails(tmp_path):
    netlist = small_netlist()
    del netlist["modules"]["pp_seq"]["cells"]["u_flop"]
    result, _ = run(tmp_path, netlist)
    assert result.returncode != 0
    assert "undriven" in result.stderr
