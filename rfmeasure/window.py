"""Settle times of single-bit reads against the capture edge and the detection window."""

from dataclasses import dataclass

from .memory import logic_level
from .waves import WaveError

EARLY_BAND = 100e-12
# reads this far before the capture edge are the early end of the window
END_BAND = (100e-12, 120e-12)


@dataclass
class Read:
    edge: int
    expected: int
    settle: float | None
    capture: float
    close: float
    captured: int | None
    flag: int | None

    @property
    def flagged(self):
        """ERR raised to a full level; an ERR between the levels is no flag."""
        return self.flag == 1

    @property
    def quiet(self):
        """ERR held at a full low level."""
        return self.flag == 0

    @property
    def margin(self):
        """Capture edge less settle time; positive when the read settled first."""
        return None if self.settle is None else self.capture - self.settle

    @property
    def early(self):
        return self.expected == 1 and self.margin is not None and self.margin > EARLY_BAND

    @property
    def late(self):
        return (self.expected == 1 and self.settle is not None
                and self.capture < self.settle < self.close)

    @property
    def wrong(self):
        return self.captured != self.expected

    @property
    def slack(self):
        """Window close less settle time; a read that never settles has none."""
        return None if self.settle is None else self.close - self.settle


def measure_reads(waves, reads, vdd, setup=0.1e-9):
    """Each read of (issuing edge, expected bit) against the slice clock.

    The capture edge is the fall of clk_s at the slice, the window closes at its
    next rise. A read settles at the first rise of sdl after its own latch reset
    has ended, so a late set of the read before is not taken for it. The main
    flip-flop output q is sampled at the close, and the flag at the second
    rising edge of the macro clock after the read, a setup early.
    """
    edges = waves.crossings("clk", vdd / 2, "rise")
    result = []
    for edge, expected in reads:
        if edge + 2 >= len(edges):
            raise WaveError(f"run ends before the flag of the read at edge {edge}")
        start, stop = edges[edge], edges[edge + 1]
        resets = waves.crossings("sdl_rst", vdd / 2, "fall", start=start, stop=stop)
        if not len(resets):
            raise WaveError(f"no latch reset for the read at edge {edge}")
        capture = waves.last_crossing("clk_s", vdd / 2, "fall", start, stop)
        if capture is None:
            raise WaveError(f"no capture edge for the read at edge {edge}")
        closes = waves.crossings("clk_s", vdd / 2, "rise", start=capture)
        if not len(closes):
            raise WaveError(f"no window close for the read at edge {edge}")
        close = float(closes[0])
        rises = waves.crossings("sdl", vdd / 2, "rise", start=float(resets[0]), stop=edges[edge + 2])
        settle = float(rises[0]) if len(rises) else None
        captured = logic_level(waves.at("q", close), vdd)
        flag = logic_level(waves.at("flag", edges[edge + 2] - setup), vdd)
        result.append(Read(edge, expected, settle, capture, close, captured, flag))
    return result


def window_counts(reads):
    return {
        "early_reads": sum(read.early for read in reads),
        "late_reads": sum(read.late for read in reads),
        "early_flags": sum(read.early and not read.quiet for read in reads),
        "late_unflagged": sum(read.late and not read.flagged for read in reads),
        "wrong_unflagged": sum(read.wrong and not read.flagged for read in reads),
    }


def window_ends(reads, shadow_close):
    """Reads at the early end of the window, their flags, and the latest flagged read.

    shadow_close is the latest settle still flagged, as time before the slice
    clock's rise (negative when the shadow latch closes after that edge). The
    gap is how far before that close the latest flagged read of a 1 settled.
    """
    band = [read for read in reads if read.expected == 1 and read.margin is not None
            and END_BAND[0] <= read.margin <= END_BAND[1]]
    gaps = [read.close - read.settle - shadow_close for read in reads
            if read.expected == 1 and read.flagged and read.settle is not None
            and read.settle > read.capture]
    if not gaps:
        raise WaveError("no flagged read settled after its capture edge")
    return {
        "band_reads": len(band),
        "band_flags": sum(not read.quiet for read in band),
        "close_gap_ps": min(gaps) * 1e12,
    }


def mismatch_figures(reads):
    """Escapes over all reads, and the least window slack of the discharging reads."""
    escapes = sum(read.wrong and not read.flagged for read in reads)
    slacks = []
    for read in reads:
        if read.expected != 1:
            continue
        if read.slack is None:
            raise WaveError(f"the read at edge {read.edge} never settled")
        slacks.append(read.slack)
    if not slacks:
        raise WaveError("no discharging read to measure")
    return {"escapes": escapes, "window_slack_ns": min(slacks) * 1e9}
