import numpy as np
import pytest

from conftest import VDD, ramp
from test_cli import write
from test_memory import steps
from rfmeasure import replay
from rfmeasure.__main__ import main
from rfmeasure.memory import checker_word
from rfmeasure.waves import WaveError

PERIOD = 5e-9
SHORT = 1.3e-9
SKEW = 0.28e-9
ACCESS = 1.9e-9
RESET = 0.3e-9
ROWS = [5, 10, 3, 10, 7]
FIRST = 2
# the ramps of conftest cross VDD/2 half a slope after their start
HALF_SLOPE = 25e-12


def bench_clock(short=SHORT, stretched=True, rises=8):
    """Rising and falling edges of the replay bench's clock, the read at edge 3 short and edge 5 stretched."""
    starts = [1e-9]
    for edge in range(rises - 1):
        starts.append(starts[-1] + (2 * PERIOD if stretched and edge == 5 else PERIOD))
    highs = [PERIOD / 2] * rises
    highs[3] = short
    if stretched:
        highs[5] = 1.5 * PERIOD
    falls = [start + high for start, high in zip(starts, highs)]
    return starts, falls[:-1]


def replay_waves(build, rows=ROWS, access=None, late_err=True, replay_err=False, flip=None,
                 rise_delay=1.2e-9, fall_delay=1.4e-9, slow_bit=None, charges=None, clock=None,
                 drop=None):
    """Waves of the replay run: each read's SDL rises an access time after its edge, RDATA follows
    the captured word after CLK falls, and ERR is high over the cycle its flag is registered in."""
    starts, falls = clock or bench_clock()
    access = access or {}
    edges = sorted(starts + falls)
    signals = {"v(clk)": lambda t: ramp(t, edges), "v(xdut.clk_s)": lambda t: ramp(t, [e + SKEW for e in edges])}
    reads = [(FIRST + index, row) for index, row in enumerate(rows)]
    captured = {}
    for bit in range(16):
        sdl_changes, data_changes = [], []
        for edge, row in reads:
            one = (checker_word(row, 0) >> bit) & 1
            settle = starts[edge] + access.get((edge, bit), ACCESS)
            if bit == slow_bit:
                settle += 0.2e-9
            sdl_changes += [(starts[edge] + 0.1e-9, 0.0)]
            if one:
                sdl_changes.append((settle, VDD))
            if edge >= len(falls):
                continue
            value = int(one and settle < falls[edge] + SKEW)
            if flip == (edge, bit):
                value = 1 - value
            previous = data_changes[-1][1] if data_changes else 0.0
            delay = rise_delay if value else fall_delay
            if bit == slow_bit:
                delay += 0.1e-9
            if value * VDD != previous:
                data_changes.append((falls[edge] + delay, value * VDD))
        signals[f"v(xdut.xb{bit}.xrd_sdl)"] = lambda t, c=sorted(sdl_changes): steps(t, c)
        signals[f"v(rdata{bit})"] = lambda t, c=data_changes: steps(t, c)
    err_changes = []
    if late_err:
        err_changes += [(falls[4] + 0.8e-9, VDD), (falls[5] + 0.9e-9, 0.0)]
    if replay_err:
        err_changes += [(falls[6] + 0.8e-9, VDD)]
    signals["v(err)"] = lambda t: steps(t, err_changes)
    charges = charges or {}
    pulses = [(edge, charges.get(index, 30e-15 * VDD)) for index, edge in enumerate(edges)]
    signals["vclkpin#branch"] = lambda t: pin_pulses(t, pulses)
    signals["v(vdd)"] = lambda t: 0 * t + VDD
    signals["v(pattern)"] = lambda t: 0 * t
    if drop:
        del signals[drop]
    return build(starts[-1] + 0.4e-9, signals, step=5e-12)


def pin_pulses(time, pulses, width=200e-12):
    """Triangular current pulses centred on the crossing of each clock edge, each of a given charge."""
    current = np.zeros_like(time)
    for edge, charge in pulses:
        centre = edge + HALF_SLOPE
        current += 2 * charge / width * np.clip(1 - np.abs(time - centre) / (width / 2), 0, None)
    return current


def figures(waves, rows=ROWS):
    return replay.replay_figures(waves, rows, FIRST, 0, VDD)


def test_known_answers(build):
    result = figures(replay_waves(build))
    assert result["late_flagged"] == 1
    # the late read's ones are all missed, the zeros are right
    assert result["late_wrong_bits"] == 8
    assert result["late_after_capture_ps"] == pytest.approx((ACCESS - SHORT - SKEW) * 1e12, abs=2)
    assert result["late_window_slack_ns"] == pytest.approx((PERIOD + SKEW - ACCESS) * 1e9, abs=2e-3)
    assert result["replay_errors"] == 0
    assert result["replay_flags"] == 0
    assert result["replay_access_ns"] == pytest.approx(ACCESS * 1e9, abs=2e-3)
    assert result["read_errors"] == 0
    assert result["read_flags"] == 0
    assert result["rdata_min_ns"] == pytest.approx(1.2, abs=2e-3)
    assert result["rdata_max_ns"] == pytest.approx(1.4, abs=2e-3)
    assert result["err_min_ns"] == pytest.approx(0.8, abs=2e-3)
    assert result["err_max_ns"] == pytest.approx(0.9, abs=2e-3)
    assert result["clk_pin_ff"] == pytest.approx(30, rel=0.01)


def test_unflagged_late_read_and_flagged_wrong_replay(build):
    result = figures(replay_waves(build, late_err=False, replay_err=True, flip=(5, 4)))
    assert result["late_flagged"] == 0
    assert result["replay_flags"] == 1
    assert result["replay_errors"] == 1


def test_wrong_bit_of_a_normal_read(build):
    result = figures(replay_waves(build, flip=(6, 9)))
    assert result["read_errors"] == 1
    assert result["replay_errors"] == 0


def test_late_read_that_came_in_time_is_captured(build):
    # with a short cycle longer than the access the read is captured right and nothing is late
    result = figures(replay_waves(build, clock=bench_clock(short=1.95e-9)))
    assert result["late_wrong_bits"] == 0
    assert result["late_after_capture_ps"] < 0


def test_slowest_bit_sets_access_and_output_delay_in_either_position(build):
    for bit in (1, 15):
        result = figures(replay_waves(build, slow_bit=bit))
        assert result["replay_access_ns"] == pytest.approx((ACCESS + 0.2e-9) * 1e9, abs=2e-3)
        assert result["rdata_max_ns"] == pytest.approx(1.5, abs=2e-3)
        assert result["rdata_min_ns"] == pytest.approx(1.2, abs=2e-3)


def test_pin_load_takes_the_largest_edge_in_either_order(build):
    for index in (5, 12):
        result = figures(replay_waves(build, charges={index: 45e-15 * VDD}))
        assert result["clk_pin_ff"] == pytest.approx(45, rel=0.01)


def test_run_without_a_short_or_a_stretched_cycle_fails(build):
    with pytest.raises(WaveError):
        figures(replay_waves(build, late_err=False, clock=bench_clock(short=PERIOD / 2)))
    with pytest.raises(WaveError):
        figures(replay_waves(build, clock=bench_clock(stretched=False)))


def test_replay_of_another_row_fails(build):
    rows = [5, 10, 3, 12, 7]
    with pytest.raises(WaveError):
        figures(replay_waves(build, rows=rows), rows=rows)


def test_run_that_ends_before_the_replay_flag_fails(build):
    starts, falls = bench_clock(rises=7)
    with pytest.raises(WaveError):
        figures(replay_waves(build, clock=(starts, falls)))


def test_missing_signals_fail(build):
    for name in ("v(xdut.xb3.xrd_sdl)", "v(xdut.clk_s)", "vclkpin#branch", "v(err)"):
        with pytest.raises(WaveError):
            figures(replay_waves(build, drop=name))


def test_read_whose_sdl_never_rises_fails(build):
    # bit 1 of row 10 holds a 1; its sdl rising past the next edge is no settle in the cycle
    with pytest.raises(WaveError):
        figures(replay_waves(build, access={(5, 1): 11e-9}))


def test_command_line(build, tmp_path, capsys):
    path = tmp_path / "waves.txt"
    write(replay_waves(build), path)
    assert main(["replay", str(path), "--first", "2", "--rows", "5,10,3,10,7"]) == 0
    out = capsys.readouterr().out
    assert "late_flagged = 1" in out
    assert "replay_errors = 0" in out
    assert main(["replay", str(path), "--first", "2", "--rows", "5,10,x"]) == 1
    assert main(["replay", str(path), "--first", "2", "--rows", "5,10,3,10,17"]) == 1
    # shifted by one edge, the short and stretched cycles are no longer the rows' late read and replay
    assert main(["replay", str(path), "--first", "3", "--rows", "5,10,3,10,7"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text()[:5000] + "\nnot a number\n")
    assert main(["replay", str(garbled), "--first", "2", "--rows", "5,10,3,10,7"]) == 1


# Pin timing checks

PIN_START = 2e-9
REGISTER_DELAY = 0.3e-9
OFFSETS = {"s_ra": 0.3e-9, "h_ra": 0.2e-9, "s_wa": 0.25e-9, "h_wa": -0.1e-9, "s_wd": 0.4e-9, "h_wd": 0.15e-9,
           "s_renf": 0.35e-9, "s_renr": -0.05e-9, "h_renf": 0.1e-9, "h_renr": 0.12e-9, "s_wenf": 0.22e-9,
           "s_wenr": 0.18e-9, "h_wenf": 0.08e-9, "h_wenr": 0.06e-9, "t_pd": 0.3e-9}
READ_ROWS = {3: 10, 5: 10, 8: 5, 10: 5}
WRITE_ROWS = {3: 10, 5: 10, 8: 3, 10: 6}
# what the registers hold from each edge on, with the write side clocked only where WEN was high
WORDS = {0: 0x5555, 3: 0xAAAA, 9: 0x5555, 10: 0xAAAA}
READ_ADDRESS = {0: 5, 3: 10, 6: 5}
WRITE_ADDRESS = {0: 5, 3: 10, 8: 3, 9: 12, 10: 6}
ENABLE = {0: 0, 3: 1, 6: 0, 8: 1, 11: 0}
WRITE_CLOCK = [2, 3, 4, 5, 8, 9, 10]
EDGES = 14


def pin_waves(build, offsets=None, read_rows=None, write_rows=None, words=None, release=2, wake=False,
              glitch=None, edges=EDGES, drop=None, still=None, late=None, dip=None, write_clock=None,
              read_enable=None):
    """Waves of a pin_timing run whose blocks do what each test edge asks, unless told otherwise.

    late moves one register's change at an edge by a delay, (node, edge, delay); dip pulls one
    register toward the other level within a cycle, (node, edge, share of the supply)."""
    values = dict(OFFSETS, **(offsets or {}))
    read_rows = READ_ROWS if read_rows is None else read_rows
    write_rows = WRITE_ROWS if write_rows is None else write_rows
    words = WORDS if words is None else words
    # edge times past the end of a short run only place changes that never happen
    e = [PIN_START + k * PERIOD for k in range(EDGES)]
    clock = sorted(e[:edges] + [edge + PERIOD / 2 for edge in e[:edges - 1]])
    signals = {"v(clk)": lambda t: ramp(t, clock), "v(vdd)": lambda t: 0 * t + VDD,
               "v(wake)": lambda t: 0 * t + VDD * wake}
    signals["v(rwl_en)"] = lambda t: steps(t, sorted(
        [(edge + 0.05e-9, 0.0) for edge in e[:edges]] + [(edge + 0.9e-9, VDD) for edge in e[:edges]]))
    signals["v(wwl_en)"] = lambda t: steps(t, sorted(
        [(edge + 1.0e-9, VDD) for edge in e[:edges]] + [(edge + PERIOD / 2, 0.0) for edge in e[:edges]]))
    for kind, rows, rise, fall in (("rwl", read_rows, 1.0e-9, PERIOD + 0.1e-9),
                                   ("wwl", write_rows, 1.1e-9, PERIOD / 2 + 0.05e-9)):
        for line in range(16):
            changes = []
            for k, row in rows.items():
                if row == line:
                    changes += [(e[k] + rise, VDD), (e[k] + fall, 0.0)]
            if glitch and glitch[0] == kind and glitch[1] == line:
                k = glitch[2]
                changes += [(e[k] + 1.5e-9, glitch[3]), (e[k] + 1.7e-9, 0.0)]
            signals[f"v({kind}{line})"] = lambda t, c=sorted(changes): steps(t, c)

    registers = {}
    for prefix, held in (("xrdec", READ_ADDRESS), ("xwdec", WRITE_ADDRESS)):
        for bit in range(4):
            registers[f"{prefix}.a{bit}"] = {k: (row >> bit) & 1 for k, row in held.items()}
            registers[f"{prefix}.ab{bit}"] = {k: 1 - ((row >> bit) & 1) for k, row in held.items()}
    for bit in range(16):
        registers[f"wd{bit}"] = {k: (word >> bit) & 1 for k, word in words.items()}
    registers["xrdec.en"] = dict(ENABLE if read_enable is None else read_enable)
    registers["xwdec.en"] = dict(ENABLE)
    registers["xps.q1"] = {0: 0, release - 1: 1}
    for node, held in registers.items():
        changes = []
        for k, level in sorted(held.items()):
            delay = late[2] if late and late[:2] == (node, k) else REGISTER_DELAY
            changes.append((e[k] + (delay if k else 0), level * VDD))
        if dip and dip[0] == node:
            level = held[max(k for k in held if k <= dip[1])]
            changes += [(e[dip[1]] + 0.5e-9, abs(level - dip[2]) * VDD), (e[dip[1]] + 0.7e-9, level * VDD)]
        signals[f"v({node})"] = lambda t, c=sorted(changes): steps(t, c)

    pulses = []
    for k in WRITE_CLOCK:
        end = e[k] + PERIOD / 2 + 0.1e-9
        if write_clock and write_clock[0] == k:
            end = e[k] + write_clock[1]
        pulses += [(e[k] + 0.25e-9, VDD), (end, 0.0)]
    if write_clock and write_clock[0] not in WRITE_CLOCK:
        pulses += [(e[write_clock[0]] + 0.5e-9, VDD), (e[write_clock[0]] + write_clock[1], 0.0)]
    signals["v(clk_w)"] = lambda t: steps(t, sorted(pulses))

    signals["v(xps.hold)"] = lambda t: ramp(t, [e[release] + 0.2e-9], start=1)
    middle = [edge + PERIOD / 2 for edge in e]
    pins = {
        "raddr0": (1, [e[3] - values["s_ra"], e[5] + values["h_ra"]]),
        "waddr0": (1, [e[3] - values["s_wa"], e[5] + values["h_wa"], middle[8]]),
        "wdata0": (1, [e[3] - values["s_wd"], e[5] + values["h_wd"], middle[7], middle[8], middle[9]]),
        "ren": (0, [middle[2], e[6] - values["s_renf"], e[8] - values["s_renr"],
                    e[10] + values["h_renf"], e[12] + values["h_renr"]]),
        "wen": (0, [middle[1], e[6] - values["s_wenf"], e[8] - values["s_wenr"],
                    e[10] + values["h_wenf"], e[12] + values["h_wenr"]]),
        "pd": (1, [e[0] + values["t_pd"]]),
    }
    for name, (start, toggles) in pins.items():
        if name == still:
            toggles = []
        signals[f"v({name})"] = lambda t, s=start, g=toggles: ramp(t, g, start=s)
    if drop:
        del signals[drop]
    return build(e[edges - 1] + 0.2e-9, signals, step=5e-12)


EXPECTED_OFFSETS = {"raddr_setup": "s_ra", "raddr_hold": "h_ra", "waddr_setup": "s_wa", "waddr_hold": "h_wa",
                    "wdata_setup": "s_wd", "wdata_hold": "h_wd", "ren_fall_setup": "s_renf",
                    "ren_rise_setup": "s_renr", "ren_fall_hold": "h_renf", "ren_rise_hold": "h_renr",
                    "wen_fall_setup": "s_wenf", "wen_rise_setup": "s_wenr", "wen_fall_hold": "h_wenf",
                    "wen_rise_hold": "h_wenr", "pd_hold": "t_pd"}


@pytest.fixture
def judge(build):
    return replay.PinJudge(pin_waves(build), pin_waves(build, offsets={"t_pd": -0.4e-9}, release=1, wake=True,
                                                       edges=3))


def failing(judge, waves):
    return [name for name, (passed, _) in judge(waves).items() if not passed]


def test_every_pin_test_passes_with_its_offset(build, judge):
    results = judge(pin_waves(build))
    assert set(results) == set(EXPECTED_OFFSETS)
    for name, parameter in EXPECTED_OFFSETS.items():
        passed, offset = results[name]
        assert passed, name
        assert offset == pytest.approx(OFFSETS[parameter], abs=2e-12), name


def test_data_edge_after_the_clock_edge_is_a_negative_setup(build, judge):
    results = judge(pin_waves(build, offsets={"s_ra": -0.2e-9, "h_wa": -0.3e-9}))
    assert results["raddr_setup"][1] == pytest.approx(-0.2e-9, abs=2e-12)
    assert results["waddr_hold"][1] == pytest.approx(-0.3e-9, abs=2e-12)


def test_references_are_the_clean_delays(build):
    waves = pin_waves(build, late=("xrdec.a1", 6, 0.5e-9))
    references = replay.register_references(waves, VDD, *replay.MAIN_REFERENCES)
    # a1 rises at e3 and falls at e6, the latter late; each direction keeps its own delay
    assert references[("xrdec.a1", "rise")] == pytest.approx(REGISTER_DELAY, abs=2e-12)
    assert references[("xrdec.a1", "fall")] == pytest.approx(0.5e-9, abs=2e-12)
    assert references[("clk_w", "rise")] == pytest.approx(0.25e-9, abs=2e-12)


def test_register_pushed_out_by_more_than_a_tenth_fails(build, judge):
    assert failing(judge, pin_waves(build, late=("xrdec.ab2", 3, 1.12 * REGISTER_DELAY))) == ["raddr_setup"]
    assert failing(judge, pin_waves(build, late=("xrdec.ab2", 3, 1.08 * REGISTER_DELAY))) == []
    assert failing(judge, pin_waves(build, late=("wd7", 3, 1.2 * REGISTER_DELAY))) == ["wdata_setup"]
    assert failing(judge, pin_waves(build, late=("xwdec.en", 8, 1.2 * REGISTER_DELAY))) == ["wen_rise_setup"]


def test_disturbed_register_fails_past_a_tenth_of_the_supply(build, judge):
    assert failing(judge, pin_waves(build, dip=("wd3", 5, 0.15))) == ["wdata_hold"]
    assert failing(judge, pin_waves(build, dip=("wd3", 5, 0.05))) == []
    assert failing(judge, pin_waves(build, dip=("xrdec.en", 10, 0.3))) == ["ren_fall_hold"]


def test_write_clock_runt_and_stray_pulse(build, judge):
    assert failing(judge, pin_waves(build, write_clock=(10, 1.0e-9))) == ["wen_fall_hold"]
    assert failing(judge, pin_waves(build, write_clock=(12, 0.9e-9))) == ["wen_rise_hold"]


def test_register_left_wrong_fails(build, judge):
    enable = dict(ENABLE)
    del enable[6]
    # REN read low at e6 but the register stays high: no wordline, yet the register is wrong
    assert "ren_fall_setup" in failing(judge, pin_waves(build, read_enable=enable))


def test_failed_test_leaves_the_next_one_of_its_pin_alone(build, judge):
    # a REN dropped at e10 is registered low at e11 as well, where e12 expects to start
    enable = {0: 0, 3: 1, 6: 0, 8: 1, 10: 0}
    assert failing(judge, pin_waves(build, read_enable=enable, read_rows={3: 10, 5: 10, 8: 5})) == ["ren_fall_hold"]


def test_wrong_row_fails_only_its_test(build, judge):
    cases = [
        (dict(glitch=("rwl", 7, 3, 0.2 * VDD)), "raddr_setup"),
        (dict(read_rows={3: 10, 5: 10, 6: 10, 8: 5, 10: 5}), "ren_fall_setup"),
        (dict(write_rows={3: 10, 5: 10, 8: 10, 10: 6}), "wen_rise_setup"),
        (dict(write_rows={3: 10, 5: 10, 8: 3, 10: 6, 12: 6}), "wen_rise_hold"),
        (dict(glitch=("wwl", 6, 10, 0.7 * VDD), write_rows={3: 10, 5: 10, 8: 3}), "wen_fall_hold"),
        (dict(release=1), "pd_hold"),
    ]
    for options, name in cases:
        assert failing(judge, pin_waves(build, **options)) == [name], options


def test_wake_run_checks_the_first_edge(build, judge):
    counted = pin_waves(build, offsets={"t_pd": -0.2e-9}, release=1, wake=True, edges=3)
    assert judge(counted) == {"pd_setup": (True, pytest.approx(0.2e-9, abs=2e-12))}
    missed = pin_waves(build, offsets={"t_pd": -0.1e-9}, release=2, wake=True, edges=4)
    assert judge(missed)["pd_setup"][0] is False


def test_move_without_a_clean_delay_fails(build):
    measure = replay.PinMeasure(True, 0.0, {("xrdec.en", "rise"): 0.3e-9}, 0.0)
    with pytest.raises(WaveError):
        replay.registered_right(measure, {})


def test_pin_checks_that_cannot_run_fail(build, judge):
    for options in (dict(drop="v(rwl_en)"), dict(drop="v(wd3)"), dict(drop="v(xps.hold)"), dict(drop="v(wake)"),
                    dict(drop="v(xrdec.ab1)"), dict(drop="v(clk_w)"), dict(still="wen"), dict(edges=EDGES - 1)):
        with pytest.raises(WaveError):
            judge(pin_waves(build, **options))
