import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

CONFIG = """
include = "signoff/putpulse.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.32
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""


def write_run(root, bench, corner, run_log="", post_log=None, status=""):
    folder = root / bench / corner / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    (root / bench / f"{corner}.log").write_text(f"{bench} {corner}: ...\n{status}")


def blocks_figures(r0_c00, r0_c15, r1_c00, r1_c15):
    return {"r0_c00_fc_ghz": [r0_c00], "r0_c15_fc_ghz": [r0_c15],
            "r1_c00_fc_ghz": [r1_c00], "r1_c15_fc_ghz": [r1_c15]}


def test_parse_keeps_repeats_in_order():
    text = "vbn                 =  6.47e-01\nreturn_vpp_mv = 15.2\nnoise line\nreturn_vpp_mv = 9.1\n"
    figures = crossings.parse_figures(text, "run.log")
    assert figures["vbn"] == [pytest.approx(0.647)]
    assert figures["return_vpp_mv"] == [15.2, 9.1]
    assert crossings.pick("return_vpp_mv", 1)(figures) == 9.1
    assert crossings.pick("return_vpp_mv", 2)(figures) is None


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("zero_vpp_mv = 1.2.3\n", "post.log")


def test_band_edges_in_both_orders():
    # the bottom edge may be held by either range, and so may the top
    assert crossings.lowest_fc(blocks_figures(6.2, 8.1, 7.3, 10.5)) == 6.2
    assert crossings.lowest_fc(blocks_figures(7.3, 8.1, 6.2, 10.5)) == 6.2
    assert crossings.highest_fc(blocks_figures(5.0, 8.4, 7.3, 7.9)) == 8.4
    assert crossings.highest_fc(blocks_figures(5.0, 7.9, 7.3, 8.4)) == 8.4


def test_range_overlap_sign():
    assert crossings.range_overlap(blocks_figures(5.0, 7.5, 7.3, 10.0)) == pytest.approx(200)
    assert crossings.range_overlap(blocks_figures(5.0, 7.3, 7.5, 10.0)) == pytest.approx(-200)


def test_limits_mark_misses():
    assert crossings.cell(4.9, crossings.at_most(5)) == "4.9"
    assert crossings.cell(5.2, crossings.at_most(5)) == "5.2 unmet"
    assert crossings.cell(8.05, crossings.at_least(8.0)) == "8.05"
    assert crossings.cell(7.84, crossings.at_least(8.0)) == "7.84 unmet"
    assert crossings.cell(11, crossings.exactly(12)) == "11 unmet"
    assert crossings.cell(13, crossings.exactly(12)) == "13 unmet"
    assert crossings.cell(None, crossings.exactly(12)) == "none"


def test_document_columns_and_failed_run(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    write_run(tmp_path, "slots", "hot", run_log="vbn_first_v = 0.5\n",
              post_log="cycles_first = 12\ncycles_held = 11\nzero_vpp_mv = 1.5\n")
    write_run(tmp_path, "slots", "cold", status="signoff sim exit status 1\n")
    text = crossings.document(tmp_path, ["slots"], ["hot", "cold"], config)
    corners = [line.split() for line in text.splitlines() if line.startswith(("hot ", "cold "))]
    assert corners == [["hot", "ff", "1.08", "70", "bcs"], ["cold", "ss", "1.32", "0", "wcs"]]
    header = next(line for line in text.splitlines() if line.startswith("figure"))
    assert header.split() == ["figure", "limit", "hot", "cold"]
    held = next(line for line in text.splitlines() if line.startswith("cycles, held-bias"))
    assert held.split()[-3:] == ["11", "unmet", "failed"]
    zero = next(line for line in text.splitlines() if line.startswith("zero-bit"))
    assert zero.split()[-2:] == ["1.5", "failed"]


def test_missing_log_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(tmp_path, "slots", "hot")


def test_run_without_figures_fails(tmp_path):
    write_run(tmp_path, "mirror", "hot", run_log="Doing analysis at TEMP = 70\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(tmp_path, "mirror", "hot")


def test_unknown_corner_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    with pytest.raises(crossings.CrossingError):
        crossings.corner_settings(config, ["hot", "warm"])


def test_hole_counts_only_the_band():
    # ranges apart by 410 MHz inside the band, then apart only above it, then overlapping
    assert crossings.hole_in_band(blocks_figures(4.6, 6.95, 7.36, 10.8)) == pytest.approx(410)
    assert crossings.hole_in_band(blocks_figures(6.0, 9.04, 9.65, 14.0)) == 0
    assert crossings.hole_in_band(blocks_figures(5.6, 8.28, 8.22, 11.7)) == 0
    assert crossings.hole_in_band(blocks_figures(4.0, 6.2, 6.9, 8.3)) == pytest.approx(400)


def test_in_band_picks_only_codes_in_band_either_way():
    figures = blocks_figures(6.0, 7.2, 7.6, 9.0)
    figures.update({"r0_c00_bw10_mhz": [300.0], "r0_c15_bw10_mhz": [900.0],
                    "r1_c00_bw10_mhz": [950.0], "r1_c15_bw10_mhz": [1500.0]})
    assert crossings.in_band("bw10_mhz", min)(figures) == 900.0
    assert crossings.in_band("bw10_mhz", max)(figures) == 950.0
    figures["r0_c15_bw10_mhz"], figures["r1_c00_bw10_mhz"] = [950.0], [900.0]
    assert crossings.in_band("bw10_mhz", min)(figures) == 900.0
    assert crossings.in_band("bw10_mhz", max)(figures) == 950.0
