"""The replay run (a late read flagged, then repeated under the stretched clock) and the pin timing runs."""

from dataclasses import dataclass

import numpy as np

from .memory import BITS, checker_word, logic_level, supply_level
from .waves import WaveError

# a cycle whose high phase is under this share of the core period is the short one
SHORT_SHARE = 0.4
# the replay cycle spans at least this many core periods and is high for most of it
STRETCH_PERIODS = 1.5
STRETCH_HIGH_SHARE = 0.6

# pin charge is taken around each clock edge, as in the capture bench
CHARGE_BEFORE = 150e-12
CHARGE_AFTER = 250e-12


def parse_rows(text):
    """Rows read one a cycle, comma separated."""
    try:
        rows = [int(item) for item in text.split(",")]
    except ValueError as error:
        raise WaveError(f"bad row list {text!r}") from error
    if any(not 0 <= row < 16 for row in rows):
        raise WaveError(f"row out of range in {text!r}")
    return rows


def sdl(bit):
    return f"xdut.xb{bit}.xrd_sdl"


class Clock:
    """Rising and falling edges of the macro clock pin, and the core period."""

    def __init__(self, waves, vdd):
        self.rises = waves.crossings("clk", vdd / 2, "rise")
        self.falls = waves.crossings("clk", vdd / 2, "fall")
        if len(self.rises) < 3:
            raise WaveError("fewer than three rising clock edges")
        self.period = float(np.median(np.diff(self.rises)))

    def rise(self, edge):
        if edge >= len(self.rises):
            raise WaveError(f"run ends before rising edge {edge}")
        return float(self.rises[edge])

    def high(self, edge):
        """High phase of the cycle that starts at a rising edge."""
        start = self.rise(edge)
        after = self.falls[self.falls > start]
        if not len(after):
            raise WaveError(f"clock never falls after rising edge {edge}")
        return float(after[0]) - start

    def span(self, edge):
        return self.rise(edge + 1) - self.rise(edge)


def classify(clock, reads):
    """Edges of the late read (short high phase) and of its replay (stretched cycle)."""
    short = [edge for edge, _ in reads if clock.high(edge) < SHORT_SHARE * clock.period]
    stretched = [edge for edge, _ in reads
                 if clock.span(edge) > STRETCH_PERIODS * clock.period
                 and clock.high(edge) > STRETCH_HIGH_SHARE * clock.span(edge)]
    if len(short) != 1:
        raise WaveError(f"{len(short)} reads on a short cycle, not one")
    if len(stretched) != 1:
        raise WaveError(f"{len(stretched)} reads on a stretched cycle, not one")
    late, replay = short[0], stretched[0]
    rows = dict(reads)
    if replay < late + 2:
        raise WaveError(f"the replay at edge {replay} comes before the flag of the late read at edge {late}")
    if rows[replay] != rows[late]:
        raise WaveError(f"the replay reads row {rows[replay]}, the late read row {rows[late]}")
    return late, replay


def wrong_bits(waves, when, expected, vdd):
    """Bits of RDATA at a time that differ from a word; a bit between the levels counts as wrong."""
    return sum(logic_level(waves.at(f"rdata{bit}", when), vdd) != (expected >> bit) & 1 for bit in range(BITS))


def flagged(waves, when, vdd):
    """ERR at a time; a level between the logic levels counts as a flag."""
    return int(logic_level(waves.at("err", when), vdd) != 0)


def settle(waves, start, stop, expected, vdd):
    """Latest SDL rise of the bits that read 1; every one of them must rise."""
    latest = None
    for bit in range(BITS):
        if not (expected >> bit) & 1:
            continue
        rises = waves.crossings(sdl(bit), vdd / 2, "rise", start, stop)
        if not len(rises):
            raise WaveError(f"sdl of bit {bit} never rises for the read at {start * 1e9:.2f} ns")
        latest = float(rises[0]) if latest is None else max(latest, float(rises[0]))
    if latest is None:
        raise WaveError("the late read holds no 1, so it can't be late")
    return latest


def window(waves, clock, edge, vdd):
    """Capture edge (clk_s falling) of the read at an edge and the window close (clk_s rising after it)."""
    capture = waves.last_crossing("xdut.clk_s", vdd / 2, "fall", clock.rise(edge), clock.rise(edge + 1))
    if capture is None:
        raise WaveError(f"no capture edge for the read at edge {edge}")
    closes = waves.crossings("xdut.clk_s", vdd / 2, "rise", start=capture)
    if not len(closes):
        raise WaveError(f"no window close for the read at edge {edge}")
    return capture, float(closes[0])


def output_delays(waves, clock, names, start, vdd):
    """Delays from each CLK fall after start to every crossing of the outputs before the next fall."""
    falls = clock.falls[clock.falls > start]
    delays = []
    for index, fall in enumerate(falls):
        stop = falls[index + 1] if index + 1 < len(falls) else waves.time[-1]
        for name in names:
            for edge in ("rise", "fall"):
                crossings = waves.crossings(name, vdd / 2, edge, fall, stop)
                delays += [float(crossing - fall) for crossing in crossings]
    return delays


def pin_current(waves):
    for name in ("i(vclkpin)", "vclkpin#branch"):
        try:
            return waves[name]
        except WaveError:
            continue
    raise WaveError("no clock pin current i(vclkpin)")


def integral(time, values, start, stop):
    if start < time[0] or stop > time[-1]:
        raise WaveError("charge window outside the simulated span")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)))


def pin_load(waves, clock, start, vdd):
    """Largest charge over swing at the clock pin, over its edges from start on, in farads."""
    current = pin_current(waves)
    edges = [edge for edge in np.concatenate((clock.rises, clock.falls))
             if edge >= start and edge + CHARGE_AFTER <= waves.time[-1]]
    if not edges:
        raise WaveError("no clock edge to take the pin charge on")
    charges = [abs(integral(waves.time, current, edge - CHARGE_BEFORE, edge + CHARGE_AFTER)) for edge in edges]
    return max(charges) / vdd


def replay_figures(waves, rows, first, pattern, vdd, setup=0.1e-9):
    """Figures of a run reading the given rows one a cycle from edge first on.

    RDATA of a read issued at edge k is sampled at edge k+1 and its ERR at edge
    k+2, each a setup early, under whatever clock the run applies.
    """
    clock = Clock(waves, vdd)
    reads = [(first + index, row) for index, row in enumerate(rows)]
    late, replay = classify(clock, reads)
    word = {edge: checker_word(row, pattern) for edge, row in reads}

    capture, close = window(waves, clock, late, vdd)
    late_settle = settle(waves, clock.rise(late), clock.rise(late + 1), word[late], vdd)
    replay_settle = settle(waves, clock.rise(replay), clock.rise(replay + 1), word[replay], vdd)

    read_errors = 0
    read_flags = 0
    for edge, _ in reads:
        if edge in (late, replay):
            continue
        read_errors += wrong_bits(waves, clock.rise(edge + 1) - setup, word[edge], vdd)
        if edge + 2 < len(clock.rises):
            read_flags += flagged(waves, clock.rise(edge + 2) - setup, vdd)

    start = clock.rise(first)
    rdata = output_delays(waves, clock, [f"rdata{bit}" for bit in range(BITS)], start, vdd)
    err = output_delays(waves, clock, ["err"], start, vdd)
    if not rdata:
        raise WaveError("RDATA never moves after the first read")
    if not err:
        raise WaveError("ERR never moves after the first read")

    return {
        "late_flagged": flagged(waves, clock.rise(late + 2) - setup, vdd),
        "late_wrong_bits": wrong_bits(waves, clock.rise(late + 1) - setup, word[late], vdd),
        "late_after_capture_ps": (late_settle - capture) * 1e12,
        "late_window_slack_ns": (close - late_settle) * 1e9,
        "replay_errors": wrong_bits(waves, clock.rise(replay + 1) - setup, word[replay], vdd),
        "replay_flags": flagged(waves, clock.rise(replay + 2) - setup, vdd),
        "replay_access_ns": (replay_settle - clock.rise(replay)) * 1e9,
        "read_errors": read_errors,
        "read_flags": read_flags,
        "rdata_min_ns": min(rdata) * 1e9,
        "rdata_max_ns": max(rdata) * 1e9,
        "err_min_ns": min(err) * 1e9,
        "err_max_ns": max(err) * 1e9,
        "clk_pin_ff": pin_load(waves, clock, clock.rise(first), vdd) * 1e15,
    }


# Pin timing on the blocks that take the pins (the pin_timing bench)
#
# A data edge is registered right when the blocks do their job in that cycle and every register
# behind the pin settles no more than 10% later than with the data far from the edge, or, where it
# already held its value, moves less than 10% of the supply toward the other level. The bound on
# the register output, not the job alone, sets the figures: a job alone fails only once a register
# goes metastable for a whole cycle, a point that moves by several picoseconds with the time step.

PUSHOUT = 1.1
GLITCH = 0.1
# a wordline counts as raised above 80% of the supply and as quiet below 10%, as does the write clock
RAISED = 0.8
QUIET = 0.1
# the pin edge of a test lies within this of its clock edge
PIN_SPAN = 2e-9
WAKE_SAMPLE = 0.1e-9

ROW_READ = 10
READ_ADDRESS = [f"xrdec.{name}{bit}" for name in ("a", "ab") for bit in range(4)]
WRITE_ADDRESS = [f"xwdec.{name}{bit}" for name in ("a", "ab") for bit in range(4)]
WRITE_DATA = [f"wd{bit}" for bit in range(BITS)]
REGISTERS = READ_ADDRESS + WRITE_ADDRESS + WRITE_DATA + ["xrdec.en", "xwdec.en", "xps.q1"]


def address_levels(nodes, row):
    """Register levels of an address: a holds the row's bits and ab their complement."""
    levels = {}
    for node in nodes:
        bit = int(node[-1])
        value = (row >> bit) & 1
        levels[node] = 1 - value if ".ab" in node else value
    return levels


def word_levels(word):
    return {f"wd{bit}": (word >> bit) & 1 for bit in range(BITS)}


@dataclass
class PinTest:
    """One data edge against one clock edge, and what the blocks must do in that cycle."""
    pin: str
    kind: str
    edge: int
    parameter: str
    registers: dict
    row: int | None = None
    word: int | None = None
    side: str = "read"
    write_clock: str | None = None

    @property
    def name(self):
        return f"{self.pin}_{self.kind}"


PIN_TESTS = [
    PinTest("raddr", "setup", 3, "s_ra", address_levels(READ_ADDRESS, ROW_READ), row=ROW_READ),
    PinTest("raddr", "hold", 5, "h_ra", address_levels(READ_ADDRESS, ROW_READ), row=ROW_READ),
    PinTest("waddr", "setup", 3, "s_wa", address_levels(WRITE_ADDRESS, ROW_READ), row=ROW_READ, side="write"),
    PinTest("waddr", "hold", 5, "h_wa", address_levels(WRITE_ADDRESS, ROW_READ), row=ROW_READ, side="write"),
    PinTest("wdata", "setup", 3, "s_wd", word_levels(0xAAAA), word=0xAAAA, side="data"),
    PinTest("wdata", "hold", 5, "h_wd", word_levels(0xAAAA), word=0xAAAA, side="data"),
    PinTest("ren_fall", "setup", 6, "s_renf", {"xrdec.en": 0}),
    PinTest("ren_rise", "setup", 8, "s_renr", {"xrdec.en": 1}, row=5),
    PinTest("ren_fall", "hold", 10, "h_renf", {"xrdec.en": 1}, row=5),
    PinTest("ren_rise", "hold", 12, "h_renr", {"xrdec.en": 0}),
    PinTest("wen_fall", "setup", 6, "s_wenf", {"xwdec.en": 0}, side="write"),
    PinTest("wen_rise", "setup", 8, "s_wenr", {"xwdec.en": 1}, row=3, word=0xAAAA, side="write",
            write_clock="pulse"),
    PinTest("wen_fall", "hold", 10, "h_wenf", {"xwdec.en": 1}, row=6, word=0xAAAA, side="write",
            write_clock="pulse"),
    PinTest("wen_rise", "hold", 12, "h_wenr", {"xwdec.en": 0}, side="write", write_clock="quiet"),
    PinTest("pd", "hold", 0, "t_pd", {"xps.q1": 0}, side="wake"),
]
# the wake run carries the one test that needs PD to fall before e0
WAKE_TEST = PinTest("pd", "setup", 0, "t_pd", {"xps.q1": 1}, side="wake")

PIN_NODES = {"raddr": "raddr0", "waddr": "waddr0", "wdata": "wdata0", "ren_fall": "ren", "ren_rise": "ren",
             "wen_fall": "wen", "wen_rise": "wen", "pd": "pd"}


@dataclass
class PinMeasure:
    """What one run shows of one test; registered_right judges it against a clean run."""
    right: bool
    offset: float
    delays: dict
    glitch: float
    write_clock: bool = True


def peak(waves, name, start, stop):
    inside = (waves.time > start) & (waves.time < stop)
    values = np.concatenate((waves[name][inside], waves.at(name, [start, stop])))
    return float(values.max()), float(values.min())


def wordlines_right(waves, kind, row, rise, stop, vdd):
    """Only the given row's wordline (or none) rises between its enable edge and the next clock edge."""
    enables = waves.crossings(f"{kind}wl_en", vdd / 2, "rise", rise, stop)
    if not len(enables):
        raise WaveError(f"{kind}wl_en does not rise after the edge at {rise * 1e9:.2f} ns")
    for line in range(16):
        level = peak(waves, f"{kind}wl{line}", float(enables[0]), stop)[0]
        if line == row:
            if level < RAISED * vdd:
                return False
        elif level > QUIET * vdd:
            return False
    return True


def word_right(waves, word, rise, stop, vdd):
    """The write data register holds the word when the write wordline enable rises and when CLK falls."""
    enables = waves.crossings("wwl_en", vdd / 2, "rise", rise, stop)
    falls = waves.crossings("clk", vdd / 2, "fall", rise, stop)
    if not len(enables) or not len(falls):
        raise WaveError(f"no write phase after the edge at {rise * 1e9:.2f} ns")
    for when in (float(enables[0]), float(falls[0])):
        for bit in range(BITS):
            if logic_level(waves.at(f"wd{bit}", when), vdd) != (word >> bit) & 1:
                return False
    return True


def wake_right(waves, rises, release, vdd):
    """The wake hold stays high until the given edge and has fallen by the next one."""
    before = logic_level(waves.at("xps.hold", rises[release] - WAKE_SAMPLE), vdd)
    after = logic_level(waves.at("xps.hold", rises[release + 1] - WAKE_SAMPLE), vdd)
    return before == 1 and after == 0


def write_clock_right(waves, rule, rise, fall, vdd):
    """A full write clock pulse up to the CLK fall, or none; also returns the pulse's rise."""
    if rule == "quiet":
        return peak(waves, "clk_w", rise, fall)[0] < QUIET * vdd, None
    rises = waves.crossings("clk_w", vdd / 2, "rise", rise, fall)
    if not len(rises):
        return False, None
    start = float(rises[0])
    settled = waves.crossings("clk_w", RAISED * vdd, "rise", start, fall)
    if not len(settled):
        return False, start - rise
    dips = waves.crossings("clk_w", RAISED * vdd, "fall", float(settled[0]), fall)
    return not len(dips), start - rise


def register_moves(waves, levels, rise, stop, vdd):
    """Delays of the registers that change to their level after a clock edge, and the largest move
    toward the other level of those that already held it; a register left wrong gives None."""
    delays = {}
    glitch = 0.0
    for node, level in levels.items():
        before = logic_level(waves.at(node, rise), vdd)
        if logic_level(waves.at(node, stop), vdd) != level:
            return None, glitch
        if before == level:
            high, low = peak(waves, node, rise, stop)
            glitch = max(glitch, (vdd - low) / vdd if level else high / vdd)
            continue
        edge = "rise" if level else "fall"
        crossings = waves.crossings(node, vdd / 2, edge, rise, stop)
        if not len(crossings):
            return None, glitch
        delays[(node, edge)] = float(crossings[-1]) - rise
    return delays, glitch


def pin_edge(waves, test, clock_edge, vdd):
    """The crossing of the test's pin closest to its clock edge."""
    node = PIN_NODES[test.pin]
    near = [float(time) for edge in ("rise", "fall")
            for time in waves.crossings(node, vdd / 2, edge, clock_edge - PIN_SPAN, clock_edge + PIN_SPAN)]
    if not near:
        raise WaveError(f"{node} does not move within {PIN_SPAN * 1e9:.0f} ns of edge {test.edge}")
    return min(near, key=lambda time: abs(time - clock_edge))


def pin_measure(waves, test, vdd):
    """One test of a run: whether the blocks did their job, the data edge against the clock edge at
    the pins (positive for a setup test when the data moved first, for a hold test when it moved
    after), and how the registers behind the pin moved."""
    rises = waves.crossings("clk", vdd / 2, "rise")
    # a PD fall before the edge makes it the first one counted, so the hold ends an edge earlier
    release = test.edge + (1 if test.kind == "setup" else 2)
    last = release + 1 if test.side == "wake" else test.edge + 1
    if last >= len(rises):
        raise WaveError(f"run ends before edge {last}")
    rise, stop = float(rises[test.edge]), float(rises[test.edge + 1])
    if test.side == "wake":
        right = wake_right(waves, rises, release, vdd)
    elif test.side == "data":
        right = word_right(waves, test.word, rise, stop, vdd)
    else:
        right = wordlines_right(waves, "r" if test.side == "read" else "w", test.row, rise, stop, vdd)
        if right and test.word is not None:
            right = word_right(waves, test.word, rise, stop, vdd)
    data = pin_edge(waves, test, rise, vdd)
    offset = rise - data if test.kind == "setup" else data - rise
    delays, glitch = register_moves(waves, test.registers, rise, stop, vdd)
    measure = PinMeasure(right and delays is not None, offset, delays or {}, glitch)
    if test.write_clock:
        falls = waves.crossings("clk", vdd / 2, "fall", rise, stop)
        if not len(falls):
            raise WaveError(f"clock does not fall after edge {test.edge}")
        clock_right, clock_delay = write_clock_right(waves, test.write_clock, rise, float(falls[0]), vdd)
        measure.write_clock = clock_right
        if clock_delay is not None:
            measure.delays[("clk_w", "rise")] = clock_delay
    return measure


def pin_measures(waves, vdd):
    """Every test of a pin_timing run; the wake run (node wake high) carries only the PD setup test."""
    wake = logic_level(float(waves["wake"][0]), vdd)
    if wake is None:
        raise WaveError("the wake node is neither high nor low")
    tests = [WAKE_TEST] if wake else PIN_TESTS
    return {test.name: pin_measure(waves, test, vdd) for test in tests}


def register_references(waves, vdd, nodes, first_edge):
    """Each node's shortest delay after a CLK rise, by direction, from the given edge on, in a run
    whose data edges are all far from their clock edges."""
    rises = waves.crossings("clk", vdd / 2, "rise")
    if first_edge + 1 >= len(rises):
        raise WaveError(f"run ends before edge {first_edge + 1}")
    references = {}
    for node in nodes:
        for start, stop in zip(rises[first_edge:-1], rises[first_edge + 1:]):
            for edge in ("rise", "fall"):
                # registers move, and the write clock rises, in the first half of the cycle
                crossings = waves.crossings(node, vdd / 2, edge, start, (start + stop) / 2)
                if len(crossings):
                    delay = float(crossings[0]) - start
                    references[(node, edge)] = min(references.get((node, edge), delay), delay)
    return references


# the clean runs' edges: the main run's registers from the first test edge, the wake run's counter from e0
MAIN_REFERENCES = ([node for node in REGISTERS if node != "xps.q1"] + ["clk_w"], 3)
WAKE_REFERENCES = (["xps.q1"], 0)


def registered_right(measure, references):
    """A run's test against the delays of a clean run: the job done, every register that moved no
    more than 10% later, and every register that held its level disturbed by under 10%."""
    if not (measure.right and measure.write_clock) or measure.glitch > GLITCH:
        return False
    for key, delay in measure.delays.items():
        if key not in references:
            raise WaveError(f"no clean delay of {key[0]} ({key[1]}) to hold a move to")
        if delay > PUSHOUT * references[key]:
            return False
    return True


class PinJudge:
    """Judges runs against the clean main and wake runs of the same corner and step."""

    def __init__(self, main, wake):
        self.references = {}
        self.clean = {}
        for waves, (nodes, first_edge) in ((main, MAIN_REFERENCES), (wake, WAKE_REFERENCES)):
            vdd = supply_level(waves)
            self.references.update(register_references(waves, vdd, nodes, first_edge))
            self.clean.update(pin_measures(waves, vdd))

    def __call__(self, waves):
        """Each test of a run as (registered right, data edge against the clock edge)."""
        results = {}
        for name, measure in pin_measures(waves, supply_level(waves)).items():
            references = {**self.references, **self.clean[name].delays}
            results[name] = (registered_right(measure, references), measure.offset)
        return results
