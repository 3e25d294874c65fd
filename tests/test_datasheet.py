import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402

LIMITS = """
[[spec]]
name = "tuning_gap"
figure = "sweep.gap_mhz"
max = 300
unit = "MHz"
about = "widest gap"

[[spec]]
name = "fc_sigma_low"
figure = "code8.fc_low_ghz"
max = 0.03
samples = 30
statistic = "sigma/mean"
about = "fc sigma"

[[spec]]
name = "model_agreement"
figure = "model.fc_error_pct"
max = 3
unit = "%"
about = "model error"
"""

# a distinct value at each corner, so a column swap shows
VALUES = {"typ": 251.0, "slow_cold": 263.0, "fast_hot": 257.0}


def write_run(root, values_csv=None):
    spec = root / "spec"
    spec.mkdir(parents=True)
    if values_csv is None:
        lines = ["row,where,value,unit,netlist"]
        lines += [f"tuning_gap,{corner},{value},MHz,extracted" for corner, value in VALUES.items()]
        lines += [f"model_agreement,{corner},{index + 1}.5,%,extracted" for index, corner in enumerate(VALUES)]
        lines.append('fc_sigma_low,"typ, sigma/mean of 30 samples",0.0082,,extracted')
        values_csv = "\n".join(lines) + "\n"
    (spec / "values.csv").write_text(values_csv)
    (spec / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| widest gap | at most 300 | 263 | MHz | slow_cold | 251 | 263 | met |\n"
        "| model error | at most 3 | 3.5 | % | fast_hot | 1.5 | 3.5 | failed |\n")
    power = spec / "power" / "typ"
    power.mkdir(parents=True)
    shares = "\n".join(f"share_{name}_pj = {index + 1}" for index, (name, _) in enumerate(datasheet.BLOCKS))
    (power / "run.log").write_text(f"avg_uw = 18.3\nslot_energy_pj = 28\n{shares}\n")
    pd = spec / "pd" / "fast_hot"
    pd.mkdir(parents=True)
    currents = "\n".join(f"share_{name}_na = {10 * (index + 1)}" for index, (name, _) in enumerate(datasheet.BLOCKS))
    (pd / "run.log").write_text(f"idd_ua = 0.78\n{currents}\n")
    for index, corner in enumerate(datasheet.CORNERS):
        model = spec / "model" / corner
        model.mkdir(parents=True)
        (model / "command.log").write_text("\n".join(f"{name} = {index + 1}" for name, _ in datasheet.MODEL) + "\n")
    limits = root / "limits.toml"
    limits.write_text(LIMITS)
    return limits


def test_values_land_in_their_corner(tmp_path):
    limits = write_run(tmp_path)
    output = tmp_path / "out.rst"
    datasheet.write(tmp_path, limits, output)
    text = output.read_text()
    gap = next(line for line in text.splitlines() if line.startswith("tuning_gap"))
    assert gap.split()[5:8] == ["251", "263", "257"]
    assert "extracted line and bank" in gap and gap.rstrip().endswith("met")
    model = next(line for line in text.splitlines() if line.startswith("model_agreement"))
    assert model.split()[5:8] == ["1.5", "2.5", "3.5"]
    assert "model against" in model and model.rstrip().endswith("failed")
    sigma = next(line for line in text.splitlines() if line.startswith("fc_sigma_low"))
    assert "0.0082" in sigma and sigma.split().count("0.0082") == 1
    assert "slot" in text and "28" in text


def test_missing_and_garbled_fail(tmp_path):
    limits = write_run(tmp_path / "garbled", "row,where,value\ntuning_gap,typ,two hundred\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write(tmp_path / "garbled", limits, tmp_path / "out.rst")
    limits = write_run(tmp_path / "short", "row,where,value\ntuning_gap,typ,251\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write(tmp_path / "short", limits, tmp_path / "out.rst")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write(tmp_path / "absent", limits, tmp_path / "out.rst")
