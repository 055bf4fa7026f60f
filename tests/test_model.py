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


def test_deck_parameters_override_the_deck_defaults(tmp_path):
    source = tmp_path / "block.sp"
    source.write_text("* block\n.param tmax=10p tread=6n\n.tran {tmax} 1n\n.control\nrun\n.endc\n.end\n")
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    lines = model_bench.deck_text(source, env, params={"tmax": "5p"}).splitlines()
    # ngspice keeps the last definition, so the setting must come after the deck's own
    assert lines.index(".param tmax=5p") > lines.index(".param tmax=10p tread=6n")
    assert lines.index(".param tmax=5p") < lines.index(".control")


def test_deck_parameters_without_a_control_block(tmp_path):
    source = tmp_path / "block.sp"
    source.write_text("* block\n.param tmax=10p\n.tran {tmax} 1n\n.end\n")
    env = {"SIGNOFF_HEADER": "/h", "SIGNOFF_NETLIST": "/n"}
    lines = model_bench.deck_text(source, env, params={"tmax": "5p"}).splitlines()
    assert lines[-2:] == [".param tmax=5p", ".end"]


def test_flat_column_renames_the_inner_nets_only(tmp_path):
    source = tmp_path / "block.sp"
    source.write_text("* block\n.save v(xcol.xrd.sdl) v(xcol.lbl0) v(xdut.xrd.sdl)\n.end\n")
    env = {"SIGNOFF_HEADER": "/h", "SIGNOFF_NETLIST": "/n"}
    flat = model_bench.deck_text(source, env, flat_column=True)
    assert ".save v(xcol.xrd_sdl) v(xcol.lbl0) v(xdut.xrd.sdl)" in flat.splitlines()
    kept = model_bench.deck_text(source, env)
    assert ".save v(xcol.xrd.sdl) v(xcol.lbl0) v(xdut.xrd.sdl)" in kept.splitlines()


def test_flat_column_copies_its_includes_in_renamed(tmp_path):
    (tmp_path / "inc").mkdir()
    (tmp_path / "inc" / "storage.inc").write_text(".ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0\n")
    source = tmp_path / "block.sp"
    source.write_text("* block\n.include inc/storage.inc\n.end\n")
    env = {"SIGNOFF_HEADER": "/h", "SIGNOFF_NETLIST": "/n"}
    lines = model_bench.deck_text(source, env, flat_column=True).splitlines()
    assert ".ic v(xcol.xc0_q)={vdd} v(xcol.xc0_qb)=0" in lines
    assert not any("storage.inc" in line for line in lines)
    source.write_text("* block\n.include inc/missing.inc\n.end\n")
    with pytest.raises(SystemExit):
        model_bench.deck_text(source, env, flat_column=True)


def test_extracted_column_is_told_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slice_read a b\n.ends\n.subckt bitslice_far a\n.ends\n")
    assert not model_bench.extracted_column(netlist)
    netlist.write_text(".subckt slice_read a b\n.ends\n.SUBCKT bitslice wwl0 wwl1\n.ends\n")
    assert model_bench.extracted_column(netlist)
    with pytest.raises(SystemExit):
        model_bench.extracted_column(tmp_path / "missing.spice")


def test_step_factor_scales_each_deck():
    assert model_bench.step_params("wordline", "1") == {"tmax": "10p"}
    assert model_bench.step_params("wordline", "0.5") == {"tmax": "5p"}
    assert model_bench.step_params("merge", "0.5") == {"tmax": "2.5p"}
    assert model_bench.step_params("read_path", "0.5") == {"tstep": "5p"}
    for factor in ["half", "0", "2", ""]:
        with pytest.raises(SystemExit):
            model_bench.step_params("capture", factor)


def capture_figures(**changes):
    figures = {"capture_point_ps": 41.29, "capture_missed_ps": 41.10, "capture_sweep_ok": 1.0}
    figures.update(changes)
    return figures


def test_bracketed_point_takes_the_latest_taken_crossing():
    point = model_bench.bracketed_point(capture_figures(), "capture_point_ps", "capture_missed_ps",
                                        "capture_sweep_ok", "capture")
    assert point == pytest.approx(41.29)
    # a negative point (the shadow latch still taking SDL after its clock rises) is a valid answer
    point = model_bench.bracketed_point({"shadow_close_ps": -26.98, "shadow_lost_ps": -27.51, "shadow_sweep_ok": 1},
                                        "shadow_close_ps", "shadow_lost_ps", "shadow_sweep_ok", "capture")
    assert point == pytest.approx(-26.98)


@pytest.mark.parametrize("changes", [
    {"capture_sweep_ok": 0.0},                                  # an end of the bracket misbehaved
    {"capture_point_ps": 41.10, "capture_missed_ps": 41.29},    # taken and lost swapped
    {"capture_point_ps": 45.0},                                 # bracket not closed
    {"capture_point_ps": 1.0, "capture_missed_ps": -1.0},       # sweep never moved off its defaults
    {"capture_point_ps": float("nan")},
])
def test_bracketed_point_refuses_a_bad_sweep(changes):
    with pytest.raises(SystemExit):
        model_bench.bracketed_point(capture_figures(**changes), "capture_point_ps", "capture_missed_ps",
                                    "capture_sweep_ok", "capture")


def test_bracketed_point_needs_every_figure():
    figures = capture_figures()
    del figures["capture_missed_ps"]
    with pytest.raises(SystemExit):
        model_bench.bracketed_point(figures, "capture_point_ps", "capture_missed_ps", "capture_sweep_ok", "capture")


def test_latest_edge_in_both_orders():
    names = ["err_rise_ns", "err_fall_ns"]
    assert model_bench.latest_edge({"err_rise_ns": 0.41, "err_fall_ns": 0.38}, names, "wordline") == 0.41
    assert model_bench.latest_edge({"err_rise_ns": 0.38, "err_fall_ns": 0.41}, names, "wordline") == 0.41


@pytest.mark.parametrize("figures", [
    {"err_rise_ns": 0.41},
    {"err_rise_ns": 0.41, "err_fall_ns": -0.2},
    {"err_rise_ns": 0.41, "err_fall_ns": 0.0},
    {"err_rise_ns": float("nan"), "err_fall_ns": 0.4},
])
def test_latest_edge_refuses_missing_or_garbled_delays(figures):
    with pytest.raises(SystemExit):
        model_bench.latest_edge(figures, ["err_rise_ns", "err_fall_ns"], "wordline")
