import pytest

from conftest import VDD, clock_edges, ramp
from test_memory import steps
from rfmeasure import window
from rfmeasure.waves import WaveError

PERIOD = 3e-9
SKEW = 0.3e-9


def read_waves(build, reads, edges=8, reset=True):
    """Reads given as (edge, settle relative to the capture edge or None, captured, flagged)."""
    rises, clock = clock_edges(1e-9, PERIOD, edges)
    sdl, q, flag = [], [], []
    for edge, settle, captured, flagged in reads:
        capture = rises[edge] + PERIOD / 2 + SKEW
        sdl.append((rises[edge] + SKEW + 0.1e-9, 0.0))
        if settle is not None:
            sdl.append((capture + settle, VDD))
        q.append((capture + 0.1e-9, captured * VDD))
        flag.append((rises[edge + 1] + PERIOD / 2 + 0.2e-9, flagged * VDD))
    # latch reset pulse after every slice clock rise
    pulses = []
    for rise in rises:
        pulses += [(rise + SKEW + 0.02e-9, VDD), (rise + SKEW + 0.12e-9, 0.0)]
    signals = {
        "v(clk)": lambda t: ramp(t, clock),
        "v(clk_s)": lambda t: ramp(t, [edge + SKEW for edge in clock]),
        "v(sdl_rst)": lambda t: steps(t, pulses),
        "sdl": lambda t: steps(t, sdl),
        "q": lambda t: steps(t, q),
        "v(flag)": lambda t: steps(t, flag),
        "v(vdd)": lambda t: 0 * t + VDD,
    }
    if not reset:
        del signals["v(sdl_rst)"]
    return build(rises[-1] + 0.5e-9, signals, step=2e-12)


def test_early_band_and_late_reads(build):
    waves = read_waves(build, [(1, -150e-12, 1, False), (2, -50e-12, 1, True),
                               (3, 200e-12, 0, True), (4, 200e-12, 0, False)])
    reads = window.measure_reads(waves, [(1, 1), (2, 1), (3, 1), (4, 1)], VDD)
    assert reads[0].margin == pytest.approx(150e-12, abs=3e-12)
    assert [read.early for read in reads] == [True, False, False, False]
    assert [read.late for read in reads] == [False, False, True, True]
    counts = window.window_counts(reads)
    assert counts == {"early_reads": 1, "late_reads": 2, "early_flags": 0,
                      "late_unflagged": 1, "wrong_unflagged": 1}


def test_flag_on_an_early_read_counts(build):
    waves = read_waves(build, [(1, -300e-12, 1, True), (2, -300e-12, 1, False)])
    reads = window.measure_reads(waves, [(1, 1), (2, 1)], VDD)
    assert window.window_counts(reads)["early_flags"] == 1


def test_mismatch_takes_the_least_slack_in_either_order(build):
    for settles in ([-400e-12, 100e-12], [100e-12, -400e-12]):
        waves = read_waves(build, [(1, settles[0], 1, False), (2, settles[1], 0, True)])
        reads = window.measure_reads(waves, [(1, 1), (2, 1)], VDD)
        figures = window.mismatch_figures(reads)
        assert figures["window_slack_ns"] == pytest.approx(PERIOD / 2 * 1e9 - 0.1, abs=5e-3)
        assert figures["escapes"] == 0


def test_escape_of_a_read_of_zero(build):
    waves = read_waves(build, [(1, -400e-12, 1, False), (2, None, 1, False)])
    reads = window.measure_reads(waves, [(1, 1), (2, 0)], VDD)
    assert window.mismatch_figures(reads)["escapes"] == 1


def test_read_that_never_settles_fails(build):
    waves = read_waves(build, [(1, None, 0, False)])
    reads = window.measure_reads(waves, [(1, 1)], VDD)
    with pytest.raises(WaveError):
        window.mismatch_figures(reads)


def test_read_whose_flag_is_past_the_run_fails(build):
    waves = read_waves(build, [(1, -400e-12, 1, False)], edges=3)
    with pytest.raises(WaveError):
        window.measure_reads(waves, [(1, 1)], VDD)


def test_late_set_of_the_read_before_is_not_taken(build):
    # read 1 sets sdl 10 ps after the window closes, just before read 2's latch reset
    waves = read_waves(build, [(1, PERIOD / 2 + 10e-12, 0, False), (2, -150e-12, 1, False)])
    reads = window.measure_reads(waves, [(1, 1), (2, 1)], VDD)
    assert reads[1].margin == pytest.approx(150e-12, abs=3e-12)
    assert reads[0].slack == pytest.approx(-10e-12, abs=3e-12)


def test_missing_latch_reset_fails(build):
    waves = read_waves(build, [(1, -150e-12, 1, False)], reset=False)
    with pytest.raises(WaveError):
        window.measure_reads(waves, [(1, 1)], VDD)


def test_ends_of_the_window(build):
    waves = read_waves(build, [(1, -110e-12, 1, False), (2, -115e-12, 1, True),
                               (3, -150e-12, 1, False), (4, -90e-12, 1, False),
                               (5, 200e-12, 0, True)], edges=9)
    reads = window.measure_reads(waves, [(edge, 1) for edge in range(1, 6)], VDD)
    ends = window.window_ends(reads, -10e-12)
    assert ends["band_reads"] == 2
    assert ends["band_flags"] == 1
    # read 5 settles 1.3 ns before the slice clock's rise, which the latch still sees 10 ps after it
    assert ends["close_gap_ps"] == pytest.approx(1310, abs=3)


def test_close_gap_takes_the_latest_flagged_read_in_either_order(build):
    for settles in ([PERIOD / 2 - 40e-12, PERIOD / 2 - 70e-12], [PERIOD / 2 - 70e-12, PERIOD / 2 - 40e-12]):
        waves = read_waves(build, [(1, settles[0], 0, True), (2, settles[1], 0, True),
                                   (3, PERIOD / 2 - 20e-12, 0, False)])
        reads = window.measure_reads(waves, [(1, 1), (2, 1), (3, 1)], VDD)
        ends = window.window_ends(reads, 5e-12)
        assert ends["close_gap_ps"] == pytest.approx(35, abs=3)
        assert ends["band_reads"] == 0


def test_no_flagged_late_read_fails(build):
    waves = read_waves(build, [(1, -300e-12, 1, False), (2, 100e-12, 0, False)])
    reads = window.measure_reads(waves, [(1, 1), (2, 1)], VDD)
    with pytest.raises(WaveError):
        window.window_ends(reads, 0.0)


def test_flag_between_the_levels_counts_against_both_ends(build):
    waves = read_waves(build, [(1, -110e-12, 1, 0.5), (2, 200e-12, 0, 0.5), (3, 300e-12, 0, 1)])
    reads = window.measure_reads(waves, [(1, 1), (2, 1), (3, 1)], VDD)
    counts = window.window_counts(reads)
    assert counts["early_flags"] == 1
    assert counts["late_unflagged"] == 1
    ends = window.window_ends(reads, 0.0)
    assert ends["band_flags"] == 1
    # only the read with a full flag sets the gap, 1.2 ns before the slice clock's rise
    assert ends["close_gap_ps"] == pytest.approx(1200, abs=3)
