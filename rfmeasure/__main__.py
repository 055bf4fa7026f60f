"""Figures of the rf16x16 benches from their waveform files, printed as name = value."""

import argparse
import sys

from . import memory, power, replay, window
from .waves import WaveError, Waves


def read_list(text):
    """Reads given as EDGE:BIT pairs, comma separated."""
    reads = []
    for item in text.split(","):
        edge, _, bit = item.partition(":")
        if bit not in ("0", "1"):
            raise WaveError(f"bad read {item!r}")
        reads.append((int(edge), int(bit)))
    return reads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rfmeasure")
    parser.add_argument("kind", choices=["checkerboard", "stored", "window", "mismatch", "wake", "entry", "replay"])
    parser.add_argument("file")
    parser.add_argument("--first", type=int, default=3, help="first write or read edge")
    parser.add_argument("--reads", help="window and mismatch: EDGE:BIT,...")
    parser.add_argument("--rows", default="5,10", help="wake and entry: rows read from the first edge on")
    args = parser.parse_args(argv)

    try:
        waves = Waves.load(args.file)
        vdd = memory.supply_level(waves)
        if args.kind in ("checkerboard", "stored"):
            pattern = logic_level_pattern(waves)
            if args.kind == "checkerboard":
                schedule = memory.write_then_read_schedule(pattern, args.first)
            else:
                schedule = memory.stored_read_schedule(pattern, args.first)
            errors, flags = memory.score_reads(waves, schedule, vdd)
            figures = {"errors": errors, "flags": flags, "reads": len(schedule)}
        elif args.kind == "wake":
            pattern, schedule = row_reads(waves, args)
            pd_fall = single_edge(waves, "pd", vdd, "fall")
            power.check_settled(waves, "xdut.vddp", waves.time[0], pd_fall[0], 5e-3)
            figures = {
                "exit_to_read_ns": power.exit_to_read(waves, schedule, vdd) * 1e9,
                "retention_errors": power.retention_errors(waves, pattern, vdd),
                "flags": power.flags_raised(waves, vdd, 1),
                "vddp_settle_ns": power.settle_time(waves, "xdut.vddp", pd_fall[0], 0.02) * 1e9,
            }
        elif args.kind == "entry":
            pattern, schedule = row_reads(waves, args)
            pd_rise = single_edge(waves, "pd", vdd, "rise")
            edges = waves.crossings("clk", vdd / 2, "rise")
            period = edges[1] - edges[0]
            outputs = [f"rdata{bit}" for bit in range(memory.BITS)] + ["err"]
            wordlines = [f"xdut.{kind}wl{row}" for kind in "rw" for row in range(memory.ROWS)]
            errors, flags = memory.score_reads(waves, schedule, vdd)
            figures = {
                "read_errors": errors,
                "read_flags": flags,
                "retention_errors": power.retention_errors(waves, pattern, vdd),
                "outputs_clear_cycles": power.clear_time(waves, outputs, pd_rise[0], 0.1 * vdd) / period,
                "wordline_peak_mv": power.peak_after(waves, wordlines, pd_rise[0]) * 1e3,
                "vddp_drop_mv": (waves.at("xdut.vddp", pd_rise[0]) - waves["xdut.vddp"][-1]) * 1e3,
                "vddp_end_mv": float(waves["xdut.vddp"][-1]) * 1e3,
            }
        elif args.kind == "replay":
            rows = replay.parse_rows(args.rows)
            figures = replay.replay_figures(waves, rows, args.first, logic_level_pattern(waves), vdd)
        else:
            if not args.reads:
                raise WaveError("--reads is required")
            reads = window.measure_reads(waves, read_list(args.reads), vdd)
            for read in reads:
                print(f"# read at edge {read.edge}: settle {read.settle} capture {read.capture} "
                      f"close {read.close} captured {read.captured} flagged {read.flagged}")
            if args.kind == "window":
                shadow_close = float(waves["shadow_close"][0])
                figures = window.window_counts(reads)
                figures.update(window.window_ends(reads, shadow_close))
            else:
                figures = window.mismatch_figures(reads)
    except (OSError, WaveError) as error:
        print(f"rfmeasure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def row_reads(waves, args):
    """The stored pattern and the reads of --rows, one a cycle from edge --first on."""
    pattern = logic_level_pattern(waves)
    rows = [int(row) for row in args.rows.split(",")]
    return pattern, [(args.first + index, memory.checker_word(row, pattern)) for index, row in enumerate(rows)]


def single_edge(waves, name, vdd, edge):
    """The one crossing of a signal that must move exactly once, as a list."""
    crossings = waves.crossings(name, vdd / 2, edge)
    if len(crossings) != 1:
        raise WaveError(f"{name} has {len(crossings)} {edge} edges, not one")
    return crossings


def logic_level_pattern(waves):
    """The pattern number, carried in the waveform file as a node at 0 or 1 V."""
    level = float(waves["pattern"][0])
    if abs(level) < 0.1:
        return 0
    if abs(level - 1) < 0.1:
        return 1
    raise WaveError(f"pattern node reads {level}")


if __name__ == "__main__":
    sys.exit(main())
