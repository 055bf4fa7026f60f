import pytest

from rfmeasure.netlist import count, read_subcircuits


def test_counts_through_the_hierarchy(tmp_path):
    (tmp_path / "inv.sp").write_text(
        "* inverter\n.subckt inv a y vdd vss wn=0.3u\n"
        "xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u\n"
        "xn y a vss vss sg13_lv_nmos w={wn} l=0.13u\n.ends inv\n")
    (tmp_path / "top.sp").write_text(
        "* two buffers\n.subckt top a y vdd vss\nx1 a m vdd vss inv wn=1u\n"
        "x2 m n vdd vss\n+ inv\nx3 n y vdd vss inv\nc1 y vss 1f\n.ends top\n")
    subcircuits = read_subcircuits(tmp_path)
    assert count(subcircuits, "inv") == 2
    assert count(subcircuits, "top") == 6


def test_unknown_subcircuit_fails(tmp_path):
    (tmp_path / "top.sp").write_text(".subckt top a y\nx1 a y nowhere\n.ends\n")
    with pytest.raises(KeyError):
        count(read_subcircuits(tmp_path), "top")
