import numpy as np
import pytest

from conftest import VDD, clock_edges, ramp
from test_memory import steps
from rfmeasure import memory, power
from rfmeasure.waves import WaveError, Waves

PERIOD = 5e-9


def wake_waves(build, word, bit_delays, pd_fall=1.2e-9, edges=6, wrong_first=False):
    """PD falls, then the read at edge 3 returns `word`, bit j settling bit_delays[j] after F3."""
    rises, clock = clock_edges(1e-9, PERIOD, edges)
    signals = {"v(clk)": lambda t: ramp(t, clock), "v(vdd)": lambda t: 0 * t + VDD,
               "v(pd)": lambda t: ramp(t, [pd_fall], start=1)}
    fall = rises[3] + PERIOD / 2
    for bit in range(16):
        value = (word >> bit) & 1
        if wrong_first and bit == 0:
            value = 1 - value
        changes = [(fall + bit_delays[bit], value * VDD)]
        signals[f"v(rdata{bit})"] = lambda t, c=changes: steps(t, c)
    return build(rises[-1] + 0.5e-9, signals, step=5e-12)


def test_exit_to_read_takes_the_slowest_one_bit(build):
    word = memory.checker_word(5, 0)
    for slow_bit in (0, 14):
        delays = [0.2e-9] * 16
        delays[slow_bit] = 0.5e-9
        waves = wake_waves(build, word, delays)
        exit_time = power.exit_to_read(waves, [(3, word)], VDD)
        fall_50 = 1.2e-9 + 25e-12
        settle_50 = 1e-9 + 3 * PERIOD + PERIOD / 2 + 0.5e-9 + 25e-12
        assert exit_time == pytest.approx(settle_50 - fall_50, abs=5e-12)


def test_exit_to_read_skips_a_wrong_first_read(build):
    word = memory.checker_word(5, 0)
    waves = wake_waves(build, word, [0.2e-9] * 16, wrong_first=True)
    with pytest.raises(WaveError):
        power.exit_to_read(waves, [(3, word)], VDD)


def test_pd_must_fall_once(build):
    rises, clock = clock_edges(1e-9, PERIOD, 6)
    waves = build(rises[-1], {"v(clk)": lambda t: ramp(t, clock), "v(pd)": lambda t: 0 * t + VDD})
    with pytest.raises(WaveError):
        power.exit_to_read(waves, [(3, 0)], VDD)


def storage_waves(pattern, flips=()):
    names = ["time"]
    columns = [np.array([0.0, 1e-9])]
    for column in range(16):
        for row in range(16):
            bit = (memory.checker_word(row, pattern) >> column) & 1
            if (column, row) in flips:
                bit = 1 - bit
            names.append(f"xdut.xb{column}.xc{row}_q")
            columns.append(np.array([bit * VDD, bit * VDD]))
    return Waves(names, np.column_stack(columns))


def test_retention_counts_flipped_cells():
    assert power.retention_errors(storage_waves(0), 0, VDD) == 0
    assert power.retention_errors(storage_waves(0, flips=[(3, 7), (15, 0)]), 0, VDD) == 2
    assert power.retention_errors(storage_waves(1), 0, VDD) == 256


def test_retention_needs_every_cell():
    waves = Waves(["time", "xdut.xb0.xc0_q"], np.array([[0, 0], [1e-9, 0]]))
    with pytest.raises(WaveError):
        power.retention_errors(waves, 0, VDD)


def test_settle_time_of_a_known_ramp(build):
    waves = build(10e-9, {"r": lambda t: np.clip((t - 1e-9) / 4e-9, 0, 1) * VDD})
    # within 2% of 1.2 V from 1.2 * 0.98, reached at 1 + 0.98 * 4 ns
    assert power.settle_time(waves, "r", 1e-9, 0.02) == pytest.approx(3.92e-9, abs=2e-12)


def test_check_settled(build):
    waves = build(2e-9, {"r": lambda t: 0.2 + 1e-3 * t / 2e-9})
    assert power.check_settled(waves, "r", 0, 1.9e-9, 5e-3) < 5e-3
    drifting = build(2e-9, {"r": lambda t: 0.2 + 0.1 * t / 2e-9})
    with pytest.raises(WaveError):
        power.check_settled(drifting, "r", 0, 1.9e-9, 5e-3)


def pulses(build, first, second):
    """Two lines, each a 0.5 V pulse from 2 to 3 ns at (first, second) times its own scale."""
    return build(10e-9, {
        "v(a)": lambda t: first * 0.5 * ((t > 2e-9) & (t < 3e-9)),
        "v(b)": lambda t: second * 0.5 * ((t > 6e-9) & (t < 7e-9)),
    }, step=10e-12)


def test_peak_after_takes_the_highest_line_in_either_order(build):
    assert power.peak_after(pulses(build, 1, 2), ["a", "b"], 1e-9) == pytest.approx(1.0)
    assert power.peak_after(pulses(build, 2, 1), ["a", "b"], 1e-9) == pytest.approx(1.0)


def test_peak_after_ignores_what_came_before_the_start(build):
    assert power.peak_after(pulses(build, 2, 1), ["a", "b"], 4e-9) == pytest.approx(0.5)


def test_peak_after_fails_past_the_end_and_on_a_missing_line(build):
    waves = pulses(build, 1, 1)
    with pytest.raises(WaveError):
        power.peak_after(waves, ["a"], 20e-9)
    with pytest.raises(WaveError):
        power.peak_after(waves, ["a", "c"], 1e-9)


def test_clear_time_waits_for_the_last_line_to_fall(build):
    waves = pulses(build, 1, 1)
    assert power.clear_time(waves, ["a", "b"], 1e-9, 0.25) == pytest.approx(6e-9, abs=20e-12)
    assert power.clear_time(waves, ["b", "a"], 1e-9, 0.25) == pytest.approx(6e-9, abs=20e-12)
    assert power.clear_time(waves, ["a"], 1e-9, 0.25) == pytest.approx(2e-9, abs=20e-12)


def test_clear_time_is_zero_for_lines_already_low(build):
    assert power.clear_time(pulses(build, 1, 1), ["a", "b"], 8e-9, 0.25) == 0


def test_clear_time_fails_for_a_line_high_at_the_end(build):
    waves = build(10e-9, {"v(a)": lambda t: 0.5 * (t > 2e-9)}, step=10e-12)
    with pytest.raises(WaveError):
        power.clear_time(waves, ["a"], 1e-9, 0.25)
