import numpy as np
import pytest

from conftest import VDD, ramp
from rfmeasure.waves import WaveError, Waves


def test_crossing_of_a_known_edge(build):
    waves = build(3e-9, {"a": lambda t: ramp(t, [1e-9, 2e-9], slope=100e-12)})
    rise = waves.crossings("a", VDD / 2, "rise")
    fall = waves.crossings("a", VDD / 2, "fall")
    assert rise == pytest.approx([1.05e-9], abs=1e-13)
    assert fall == pytest.approx([2.05e-9], abs=1e-13)


def test_last_crossing_in_a_span(build):
    waves = build(5e-9, {"a": lambda t: ramp(t, [1e-9, 2e-9, 3e-9, 4e-9])})
    assert waves.last_crossing("a", VDD / 2, "rise", 0, 3.5e-9) == pytest.approx(3.025e-9, abs=1e-13)
    assert waves.last_crossing("a", VDD / 2, "rise", 3.5e-9, 3.9e-9) is None


def test_value_at_time_and_vector_names(build):
    waves = build(2e-9, {"v(b)": lambda t: ramp(t, [1e-9])})
    assert waves.at("b", 0.5e-9) == pytest.approx(0)
    assert waves.at("b", 1.5e-9) == pytest.approx(VDD)
    with pytest.raises(WaveError):
        waves.at("b", 3e-9)


def test_missing_signal_fails(build):
    waves = build(1e-9, {"a": lambda t: 0 * t})
    with pytest.raises(WaveError):
        waves["nothing"]


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n0 0\n1e-9 zero\n")
    with pytest.raises(WaveError):
        Waves.load(path)


def test_empty_and_missing_files_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("")
    with pytest.raises(WaveError):
        Waves.load(path)
    with pytest.raises(OSError):
        Waves.load(tmp_path / "absent.txt")


def test_time_must_increase():
    with pytest.raises(WaveError):
        Waves(["time", "a"], np.array([[0, 0], [2e-9, 0], [1e-9, 0]]))


def test_first_column_must_be_time():
    with pytest.raises(WaveError):
        Waves(["a", "b"], np.array([[0, 0], [1e-9, 0]]))
