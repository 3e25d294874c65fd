import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import blocks_doc  # noqa: E402

# a distinct value for every code, so a column swap shows
CODE_VALUES = {"r0_c00": 1.0, "r0_c15": 2.0, "r1_c00": 3.0, "r1_c15": 4.0}


def write_run(root, corner, skip=None):
    folder = root / corner
    spec = folder / "spec" / "blocks" / corner
    spec.mkdir(parents=True)
    (folder / "netlists").mkdir()
    for cell in blocks_doc.EXTRACTED:
        (folder / "netlists" / f"{cell}.spice").write_text("")
    lines = []
    for row, (_, name) in enumerate(blocks_doc.ROWS):
        for tag, value in CODE_VALUES.items():
            figure = f"{tag}_{name}"
            if figure == skip:
                continue
            lines.append(f"{figure} = {12 if name == 'cycles' else value + 10 * row:g}")
    (spec / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    (spec / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def test_missing_figure_fails(tmp_path):
    folder = write_run(tmp_path, "typ", skip="r1_c15_bw10_mhz")
    with pytest.raises(blocks_doc.BlocksDocError, match="r1_c15_bw10_mhz"):
        blocks_doc.read_run("typ", folder)


def test_missing_folder_fails(tmp_path):
    runs = blocks_doc.parse_runs([f"{corner}={tmp_path / corner}" for corner in blocks_doc.CORNERS])
    with pytest.raises(blocks_doc.BlocksDocError, match="not found"):
        blocks_doc.document(runs)


def test_rows_land_in_their_columns(tmp_path):
    runs = {corner: write_run(tmp_path, corner) for corner in blocks_doc.CORNERS}
    text = blocks_doc.document(runs)
    header = next(line for line in text.splitlines() if line.startswith("figure"))
    assert header.split() == ["figure", "r0", "c0", "r0", "c15", "r1", "c0", "r1", "c15"]
    fall = [line for line in text.splitlines() if line.startswith("falling cell delay (ps)")]
    assert len(fall) == 3
    assert fall[0].split()[-4:] == ["11", "12", "13", "14"]
    assert fall[0].index("12") == header.index("r0 c15")
    assert fall[0].index("14") == header.index("r1 c15")
