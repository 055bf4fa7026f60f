"""Power-down exit: time to the first correct read, retention of the array, and the rail's settling."""

import re

import numpy as np

from .memory import BITS, checker_word, logic_level
from .waves import WaveError

CELL = re.compile(r"^(?:v\()?xdut\.xb(\d+)\.xc(\d+)_q\)?$")


def exit_to_read(waves, schedule, vdd, setup=0.1e-9):
    """Time from PD falling to the settled word of the first read that comes back correct."""
    falls = waves.crossings("pd", vdd / 2, "fall")
    if len(falls) != 1:
        raise WaveError(f"PD falls {len(falls)} times")
    edges = waves.crossings("clk", vdd / 2, "rise")
    for edge, expected in schedule:
        if edge + 1 >= len(edges):
            raise WaveError(f"run ends before the read at edge {edge} is sampled")
        when = edges[edge + 1] - setup
        word = [logic_level(waves.at(f"rdata{bit}", when), vdd) for bit in range(BITS)]
        if word != [(expected >> bit) & 1 for bit in range(BITS)]:
            continue
        settled = edges[edge]
        for bit in range(BITS):
            if (expected >> bit) & 1:
                rise = waves.last_crossing(f"rdata{bit}", vdd / 2, "rise", edges[edge], when)
                if rise is None:
                    raise WaveError(f"rdata{bit} was already high before the read at edge {edge}")
                settled = max(settled, rise)
        return settled - falls[0]
    raise WaveError("no read after power-down came back correct")


def retention_errors(waves, pattern, vdd):
    """Cells whose storage node at the end of the run differs from the stored checkerboard."""
    errors = 0
    cells = 0
    for name, values in waves.columns.items():
        match = CELL.match(name)
        if not match:
            continue
        column, row = int(match.group(1)), int(match.group(2))
        expected = (checker_word(row, pattern) >> column) & 1
        cells += 1
        if logic_level(values[-1], vdd) != expected:
            errors += 1
    if cells != 256:
        raise WaveError(f"{cells} storage nodes in the file, not 256")
    return errors


def settle_time(waves, name, start, band):
    """Time after start at which a signal last enters, and then stays in, a band around its final value."""
    time = waves.time
    values = waves[name]
    final = values[-1]
    outside = np.nonzero((np.abs(values - final) > band * abs(final)) & (time >= start))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise WaveError(f"{name} has not settled by the end of the run")
    return time[last + 1] - start


def flags_raised(waves, vdd, first_edge, setup=0.1e-9):
    """ERR samples at every rising edge from first_edge on that read high or undecided."""
    edges = waves.crossings("clk", vdd / 2, "rise")
    return sum(logic_level(waves.at("err", edge - setup), vdd) != 0 for edge in edges[first_edge:])


def check_settled(waves, name, start, stop, tolerance):
    """Fails unless a signal moves by less than the tolerance between two times."""
    drift = abs(waves.at(name, stop) - waves.at(name, start))
    if drift > tolerance:
        raise WaveError(f"{name} moved {drift * 1e3:.1f} mV between {start} and {stop} s, so it had not settled")
    return drift


def peak_after(waves, names, start):
    """Highest value that any of the named signals reaches from start to the end of the run."""
    after = waves.time >= start
    if not after.any():
        raise WaveError(f"the run ends before {start} s")
    return max(float(np.max(waves[name][after])) for name in names)


def clear_time(waves, names, start, level):
    """Time after start from which every named signal stays below level to the end of the run."""
    time = waves.time
    last = start
    for name in names:
        high = np.nonzero((waves[name] >= level) & (time >= start))[0]
        if len(high):
            if high[-1] + 1 >= len(time):
                raise WaveError(f"{name} is still at or above {level} V at the end of the run")
            last = max(last, time[high[-1] + 1])
    return last - start
