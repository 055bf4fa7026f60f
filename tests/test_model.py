import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


def law_table(alpha, threshold, coefficient, exponent, reference=27.0, temperatures=(-40, 15, 27, 70, 125)):
    rows = []
    for celsius in temperatures:
        for volts in np.arange(0.8, 1.4001, 0.02):
            overdrive = volts - threshold - coefficient * (celsius - reference)
            current = 1e-4 * ((celsius + 273.15) / (reference + 273.15)) ** (-exponent) * overdrive ** alpha
            rows.append((volts, current, celsius))
    return np.array(rows)


def test_drive_law_recovers_known_parameters():
    table = law_table(alpha=1.4, threshold=0.45, coefficient=-0.0012, exponent=1.6)
    alpha, threshold, coefficient, exponent = model_bench.drive_law(table, 1.2, 27.0)
    assert alpha == pytest.approx(1.4, abs=0.02)
    assert threshold == pytest.approx(0.45, abs=0.004)
    assert coefficient == pytest.approx(-0.0012, abs=0.00005)
    assert exponent == pytest.approx(1.6, abs=0.03)


def test_drive_law_tells_a_steeper_law_apart():
    # twice the exponent must come back as twice, not as a shifted threshold
    table = law_table(alpha=2.0, threshold=0.30, coefficient=-0.0005, exponent=0.8)
    alpha, threshold, _, exponent = model_bench.drive_law(table, 1.2, 27.0)
    assert alpha == pytest.approx(2.0, abs=0.03)
    assert threshold == pytest.approx(0.30, abs=0.006)
    assert exponent == pytest.approx(0.8, abs=0.05)


def test_drive_law_needs_the_reference_temperature():
    table = law_table(alpha=1.4, threshold=0.45, coefficient=-0.001, exponent=1.5, temperatures=(-40, 70, 125))
    with pytest.raises(SystemExit):
        model_bench.drive_law(table, 1.2, 27.0)


def test_drive_law_needs_two_other_temperatures():
    table = law_table(alpha=1.4, threshold=0.45, coefficient=-0.001, exponent=1.5, temperatures=(27, 125))
    with pytest.raises(SystemExit):
        model_bench.drive_law(table, 1.2, 27.0)


def test_missing_figure_fails():
    with pytest.raises(SystemExit):
        model_bench.need({"pulse_ns": 0.5}, ["pulse_ns", "wordline_ns"], "wordline")
    assert model_bench.need({"pulse_ns": 0.5, "wordline_ns": 0.1}, ["wordline_ns", "pulse_ns"], "w") == [0.1, 0.5]


def test_deck_takes_the_signoff_models_and_cells(tmp_path):
    source = tmp_path / "block.sp"
    source.write_text("* block title\n.lib /somewhere/models.lib mos_tt\n.include ../cells/inv.sp\n"
                      ".include inc/loads.inc\nxinv a y vdd 0 inv\n.end\n")
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    text = model_bench.deck_text(source, env, hierarchy=["bitslice.sp"], params={"tfall": "0.2n"})
    lines = text.splitlines()
    assert lines[0] == "* block title"
    assert ".include /run/header.spice" in lines and ".include /run/cells.spice" in lines
    assert not any(line.startswith(".lib") for line in lines)
    assert not any("../cells/inv.sp" in line for line in lines)
    assert f".include {(tmp_path / 'inc' / 'loads.inc').resolve()}" in lines
    assert f".include {model_bench.ROOT / 'cells' / 'bitslice.sp'}" in lines
    assert ".param tfall=0.2n" in lines
