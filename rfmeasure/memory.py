"""Scoring of whole-macro runs: words read against words expected, and flags raised."""

import numpy as np

from .waves import WaveError

BITS = 16
ROWS = 16


def checker_word(row, pattern):
    """Checkerboard word of a row: bit j is (row + j + pattern) mod 2."""
    return sum(((row + bit + pattern) % 2) << bit for bit in range(BITS))


def write_then_read_schedule(pattern, first_write):
    """Reads of the checkerboard run, as (issuing edge, expected word).

    Row r is written with the pattern at edge first_write + r, and with its inverse
    at edge first_write + 16 + r. Every write cycle reads the row written one cycle
    earlier, and one more read follows the last write. The first read returns row
    15 of the inverse, which the array holds at the start.
    """
    reads = [(first_write, checker_word(ROWS - 1, 1 - pattern))]
    reads += [(first_write + 1 + row, checker_word(row, pattern)) for row in range(ROWS)]
    reads += [(first_write + 1 + ROWS + row, checker_word(row, 1 - pattern)) for row in range(ROWS)]
    return reads


def stored_read_schedule(pattern, first_read):
    """Reads of a checkerboard already stored, row r at edge first_read + r."""
    return [(first_read + row, checker_word(row, pattern)) for row in range(ROWS)]


def logic_level(value, vdd):
    """1 above 80% of the supply, 0 below 20%, None in between."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def score_reads(waves, schedule, vdd, setup=0.1e-9, clock="clk"):
    """Wrong bits and raised flags over a schedule of reads.

    RDATA of a read issued at edge k is sampled at edge k+1 and its ERR at edge
    k+2, each a setup time early. A bit between the logic levels counts as wrong.
    """
    edges = waves.crossings(clock, vdd / 2, "rise")
    errors = 0
    flags = 0
    for edge, expected in schedule:
        if edge + 2 >= len(edges):
            raise WaveError(f"run ends before the flag of the read at edge {edge}")
        when = edges[edge + 1] - setup
        for bit in range(BITS):
            level = logic_level(waves.at(f"rdata{bit}", when), vdd)
            if level != (expected >> bit) & 1:
                errors += 1
        flag = logic_level(waves.at("err", edges[edge + 2] - setup), vdd)
        if flag != 0:
            flags += 1
    return errors, flags


def supply_level(waves, name="vdd"):
    level = float(np.median(waves[name]))
    if not 0.5 < level < 2.0:
        raise WaveError(f"supply {name} reads {level} V")
    return level
