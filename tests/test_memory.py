import numpy as np
import pytest

from conftest import VDD, clock_edges, ramp
from rfmeasure import memory
from rfmeasure.waves import WaveError

PERIOD = 5e-9
FIRST = 1e-9


def steps(time, changes, slope=50e-12):
    """A signal that moves linearly to each (time, level) in turn."""
    level = np.zeros_like(time)
    previous = 0.0
    for when, value in changes:
        share = np.clip((time - when) / slope, 0, 1)
        level = np.where(time >= when, previous + (value - previous) * share, level)
        previous = value
    return level


def macro_waves(build, schedule, flip=None, flags=(), edges=38, middle=None):
    """Waves of a macro that reads each word of a schedule, with optional faults."""
    rises, clock = clock_edges(FIRST, PERIOD, edges)
    signals = {"v(clk)": lambda t: ramp(t, clock), "v(vdd)": lambda t: 0 * t + VDD}
    for bit in range(16):
        changes = []
        for edge, word in schedule:
            value = (word >> bit) & 1
            if flip == (edge, bit):
                value = 1 - value
            level = value * VDD
            if middle == (edge, bit):
                level = VDD / 2
            changes.append((rises[edge] + PERIOD / 2 + 0.2e-9, level))
        signals[f"v(rdata{bit})"] = lambda t, c=changes: steps(t, c)
    err_changes = []
    for edge in flags:
        err_changes += [(rises[edge + 1] + PERIOD / 2 + 0.2e-9, VDD),
                        (rises[edge + 2] + PERIOD / 2 + 0.2e-9, 0.0)]
    signals["v(err)"] = lambda t: steps(t, err_changes)
    return build(rises[-1] + 1e-9, signals, step=5e-12)


def test_checker_words():
    assert memory.checker_word(0, 0) == 0xAAAA
    assert memory.checker_word(1, 0) == 0x5555
    assert memory.checker_word(0, 1) == 0x5555
    assert memory.checker_word(15, 1) == 0xAAAA


def test_first_read_of_a_run_returns_the_opposite_pattern():
    schedule = memory.write_then_read_schedule(0, 3)
    assert schedule[0] == (3, memory.checker_word(15, 1))
    assert schedule[1] == (4, memory.checker_word(0, 0))
    assert schedule[16] == (19, memory.checker_word(15, 0))
    assert schedule[17] == (20, memory.checker_word(0, 1))
    assert schedule[-1] == (35, memory.checker_word(15, 1))
    assert len(schedule) == 33


def test_stored_schedule():
    schedule = memory.stored_read_schedule(1, 3)
    assert schedule[0] == (3, 0x5555)
    assert schedule[15] == (18, 0xAAAA)


def test_clean_run_scores_zero(build):
    schedule = memory.write_then_read_schedule(0, 3)
    waves = macro_waves(build, schedule)
    assert memory.score_reads(waves, schedule, VDD) == (0, 0)


def test_one_wrong_bit_and_one_undecided_bit(build):
    schedule = memory.write_then_read_schedule(1, 3)
    waves = macro_waves(build, schedule, flip=(7, 4), middle=(9, 15))
    assert memory.score_reads(waves, schedule, VDD) == (2, 0)


def test_flag_is_taken_two_edges_after_its_read(build):
    schedule = memory.write_then_read_schedule(0, 3)
    waves = macro_waves(build, schedule, flags=(5,))
    assert memory.score_reads(waves, schedule, VDD) == (0, 1)
    # the reads one edge before and after it don't own the flag
    others = [read for read in schedule if read[0] != 5]
    assert memory.score_reads(waves, others, VDD)[1] == 0


def test_wrong_pattern_fails_every_bit(build):
    schedule = memory.write_then_read_schedule(0, 3)
    waves = macro_waves(build, schedule)
    errors, _ = memory.score_reads(waves, memory.write_then_read_schedule(1, 3), VDD)
    assert errors == 33 * 16


def test_run_too_short_for_the_last_flag_fails(build):
    schedule = memory.write_then_read_schedule(0, 3)
    waves = macro_waves(build, schedule, edges=37)
    with pytest.raises(WaveError):
        memory.score_reads(waves, schedule, VDD)


def test_supply_level(build):
    waves = build(1e-9, {"v(vdd)": lambda t: 0 * t + 1.08})
    assert memory.supply_level(waves) == pytest.approx(1.08)
    dead = build(1e-9, {"v(vdd)": lambda t: 0 * t})
    with pytest.raises(WaveError):
        memory.supply_level(dead)
