import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import blocks  # noqa: E402
import burst  # noqa: E402


def train(widths, idle_high, period=140e-12, step=0.5e-12, edge=10e-12):
    time = np.arange(0, (len(widths) + 2) * period, step)
    value = np.zeros_like(time)
    for k, width in enumerate(widths):
        start = (k + 1) * period
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
        value += rise - fall
    return time, (1 - value if idle_high else value) * 1.2


@pytest.mark.parametrize("idle_high", [False, True])
def test_widths_known(idle_high):
    time, value = train([60e-12, 75e-12, 90e-12], idle_high)
    assert blocks.widths(time, value, 0.6) * 1e12 == pytest.approx([60, 75, 90], abs=0.5)


def test_widths_unfinished_pulse_dropped():
    time, value = train([60e-12, 75e-12], False)
    cut = time < 300e-12
    assert blocks.widths(time[cut], value[cut], 0.6) * 1e12 == pytest.approx([60], abs=0.5)


def test_widths_flat():
    time = np.linspace(0, 1e-9, 100)
    assert len(blocks.widths(time, np.full_like(time, 1.2), 0.6)) == 0


def test_missing_records(tmp_path):
    with pytest.raises(burst.BurstError):
        blocks.main(tmp_path, 1.2)


def test_garbled_record(tmp_path):
    (tmp_path / "blocks_r0_c00.txt").write_text("0 1 0 1\n1e-12 1 1e-12 1\n")
    with pytest.raises(burst.BurstError):
        blocks.main(tmp_path, 1.2)
