"""Writes flow/macro_pins.tcl from pin_timing runs bisected at ss and ff and one replay run at each.

`python3 benches/pin_timing.py` runs everything (two corners side by side, one ngspice each), and
`python3 benches/pin_timing.py judge WAVES` is the post of the pin_timing bench.
"""

import argparse
import os
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeasure import memory, replay  # noqa: E402
from rfmeasure.waves import WaveError, Waves  # noqa: E402

CONFIG = "signoff/rf16x16.toml"

# bisection brackets of the offsets, failing end first, in seconds
BRACKETS = {"setup": (-0.5e-9, 1.0e-9), "hold": (-1.0e-9, 0.5e-9)}

# high phase of the replay bench's short cycle: past the wordline enable, short of the read
SHORT = {"ss": "1.3n", "ff": "0.6n"}

# a figure may move by the larger of these when the step is halved
STEP_SHARE = 0.02
STEP_FLOOR = 2e-12

READS = "5,10,3,10,7"
FIRST_READ = 2

PIN_NAMES = {"raddr": "RADDR", "ren_fall": "REN", "ren_rise": "REN", "waddr": "WADDR",
             "wen_fall": "WEN", "wen_rise": "WEN", "wdata": "WDATA", "pd": "PD"}


class Bisection:
    """Least offset that still registers right, between a failing and a passing end."""

    def __init__(self, test):
        self.test = test
        self.low, self.high = BRACKETS[test.kind]
        self.passed = None
        self.failed = None
        self.count = 0

    def next_offset(self):
        if self.count == 0:
            return self.high
        if self.count == 1:
            return self.low
        return (self.low + self.high) / 2

    def record(self, offset, passed, realized):
        if self.count == 0 and not passed:
            raise WaveError(f"{self.test.name} fails at {offset * 1e9:.3f} ns, the passing end of its bracket")
        if self.count == 1 and passed:
            raise WaveError(f"{self.test.name} passes at {offset * 1e9:.3f} ns, the failing end of its bracket")
        if passed:
            self.high = offset
            self.passed = realized
        else:
            self.low = offset
            self.failed = realized
        self.count += 1


def parameter_value(test, offset):
    """The deck parameter for an offset; the wake run moves PD ahead of e0."""
    if test is replay.WAKE_TEST:
        return -offset
    return offset


def run_bench(bench, corner, out, settings):
    """One signoff sim run; returns its waves and the CPU seconds of ngspice and the post."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    for name, value in settings.items():
        if isinstance(value, float):
            value = f"{value * 1e12:.1f}".rstrip("0").rstrip(".") + "p"
        command += ["--at", f"{name}={value}"]
    with open(f"{out}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise WaveError(f"{' '.join(command)} exited with {process.returncode}; see {out}.log")
    found = sorted(Path(out).rglob("waves.txt"))
    if len(found) != 1:
        raise WaveError(f"{out} holds {len(found)} waves.txt files, not one")
    return Waves.load(found[0]), usage.ru_utime + usage.ru_stime


def run_pair(corner, folder, label, main_settings, wake_settings, step):
    """A main run and a wake run at one step."""
    main, main_seconds = run_bench("pin_timing", corner, folder / f"{label}_main", dict(main_settings, tstep=step))
    wake, wake_seconds = run_bench("pin_timing", corner, folder / f"{label}_wake",
                                   dict(wake_settings, wake=1, tstep=step))
    return main, wake, f"main {main_seconds:.0f} s and wake {wake_seconds:.0f} s CPU"


def settings_at(bisections, end):
    """Deck settings with each offset at its bisection's next point or at one end of its bracket."""
    settings = {}
    for bisection in bisections:
        offset = bisection.next_offset() if end is None else getattr(bisection, end)
        if end is not None:
            margin = max(STEP_SHARE * abs(offset), STEP_FLOOR)
            offset += margin if end == "high" else -margin
        settings[bisection.test.parameter] = parameter_value(bisection.test, offset)
    return settings


def check_step(corner, folder, main, wake, step, journal):
    """Both ends of every final bracket again at the finer step, each widened by the allowed move,
    judged against clean runs at that step.

    The passing end must still pass and the failing end still fail, so no figure moves by more than
    its bracket and the larger of 2% and 2 ps.
    """
    clean = [Bisection(bisection.test) for bisection in main + [wake]]
    main_waves, wake_waves, cost = run_pair(corner, folder, "step_clean", settings_at(clean[:-1], None),
                                               settings_at(clean[-1:], None), step)
    judge = replay.PinJudge(main_waves, wake_waves)
    journal.append(f"{corner} step_clean at {step}: {cost}")
    for end in ("high", "low"):
        main_waves, wake_waves, cost = run_pair(corner, folder, f"step_{end}", settings_at(main, end),
                                                   settings_at([wake], end), step)
        results = {**judge(main_waves), **judge(wake_waves)}
        moved = [bisection.test.name for bisection in main + [wake]
                 if results[bisection.test.name][0] != (end == "high")]
        journal.append(f"{corner} step_{end} at {step}: {cost}, moved " + (" ".join(moved) or "none"))
        if moved:
            raise WaveError(f"at {corner} the step {step} moves {', '.join(moved)} out of its bracket")


def corner_figures(corner, out, runs, step, journal):
    """Setup, hold, output delays and clock pin load at one corner."""
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)

    waves, seconds = run_bench("replay", corner, folder / "replay", {"short": SHORT[corner]})
    vdd = memory.supply_level(waves)
    outputs = replay.replay_figures(waves, replay.parse_rows(READS), FIRST_READ, 0, vdd)
    journal.append(f"{corner} replay: {seconds:.0f} s CPU, " + ", ".join(f"{k} {v:.4g}" for k, v in outputs.items()))
    if not (outputs["late_flagged"] and outputs["replay_errors"] == 0 and outputs["replay_flags"] == 0):
        raise WaveError(f"the {corner} replay run did not flag its late read or replay it right")

    # The first pair, every offset at its passing end, is the clean pair the others are judged against.
    main = [Bisection(test) for test in replay.PIN_TESTS]
    wake = Bisection(replay.WAKE_TEST)
    judge = None
    for index in range(runs):
        offsets = {bisection.test.name: bisection.next_offset() for bisection in main + [wake]}
        main_waves, wake_waves, cost = run_pair(corner, folder, f"run{index:02d}", settings_at(main, None),
                                                   settings_at([wake], None), step)
        if judge is None:
            judge = replay.PinJudge(main_waves, wake_waves)
        results = {**judge(main_waves), **judge(wake_waves)}
        for bisection in main + [wake]:
            bisection.record(offsets[bisection.test.name], *results[bisection.test.name])
        journal.append(f"{corner} run{index:02d}: {cost}, failing "
                       + (" ".join(name for name, (passed, _) in results.items() if not passed) or "none"))

    check_step(corner, folder, main, wake, f"{float(step[:-1]) / 2:g}p", journal)

    figures = {"outputs": outputs, "setup": {}, "hold": {}}
    for bisection in main + [wake]:
        figures[bisection.test.kind][bisection.test.name] = bisection.passed
        journal.append(f"{corner} {bisection.test.name}: registered right at {bisection.passed * 1e12:.1f} ps, "
                       f"not at {bisection.failed * 1e12:.1f} ps")
    return figures


def tcl_text(figures, out, runs):
    lines = [f"# Generated by benches/pin_timing.py from {runs + 3} pairs of pin_timing runs (main and wake) and one "
             f"replay run at each of {', '.join(figures)}, run folders under {out}; do not edit."]
    for corner, found in figures.items():
        for kind in ("setup", "hold"):
            worst = {}
            for name, value in found[kind].items():
                pin = PIN_NAMES[name.rsplit("_", 1)[0]]
                worst[pin] = max(worst.get(pin, value), value)
            lines.append(f"# {corner} {kind}: " + ", ".join(f"{pin} {value * 1e9:.3f}" for pin, value in worst.items()))
    lines.append("")
    for corner, found in figures.items():
        outputs = found["outputs"]
        values = {
            "setup_ns": max(found["setup"].values()) * 1e9,
            "hold_ns": max(found["hold"].values()) * 1e9,
            "rdata_min_ns": outputs["rdata_min_ns"],
            "rdata_max_ns": outputs["rdata_max_ns"],
            "err_min_ns": outputs["err_min_ns"],
            "err_max_ns": outputs["err_max_ns"],
            "clk_pin_ff": outputs["clk_pin_ff"],
        }
        lines += [f"set macro_pins({corner},{name}) {value:.3f}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def judge(path):
    """The post of one run: each test's job, data edge, slowest register move and largest disturbance."""
    waves = Waves.load(path)
    for name, measure in replay.pin_measures(waves, memory.supply_level(waves)).items():
        print(f"{name}_right = {int(measure.right and measure.write_clock)}")
        print(f"{name}_ps = {measure.offset * 1e12:.1f}")
        if measure.delays:
            print(f"{name}_register_ps = {max(measure.delays.values()) * 1e12:.1f}")
        print(f"{name}_disturbance_pct = {measure.glitch * 100:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pin_timing")
    parser.add_argument("judge", nargs="?", help="judge: print the tests of one run's waves")
    parser.add_argument("waves", nargs="?")
    parser.add_argument("--corners", default="ss,ff")
    parser.add_argument("--runs", type=int, default=12, help="runs of each bisection, its two ends included")
    parser.add_argument("--step", default="20p", help="largest time step of the bisection runs; the step check halves it")
    parser.add_argument("--out", default="build/pin_timing")
    parser.add_argument("--tcl", default="flow/macro_pins.tcl")
    args = parser.parse_args(argv)

    try:
        if args.judge:
            if args.judge != "judge" or not args.waves:
                raise WaveError("usage: pin_timing.py judge WAVES")
            judge(args.waves)
            return 0

        out = Path(args.out)
        corners = args.corners.split(",")
        figures, journals, errors = {}, {corner: [] for corner in corners}, []

        def work(corner):
            try:
                figures[corner] = corner_figures(corner, out, args.runs, args.step, journals[corner])
            except (OSError, WaveError) as error:
                errors.append(f"{corner}: {error}")

        threads = [threading.Thread(target=work, args=(corner,)) for corner in corners]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        out.mkdir(parents=True, exist_ok=True)
        (out / "journal.txt").write_text("".join(line + "\n" for corner in corners for line in journals[corner]))
        if errors:
            raise WaveError("; ".join(errors))
        ordered = {corner: figures[corner] for corner in corners}
        text = tcl_text(ordered, args.out, args.runs)
        Path(ROOT / args.tcl).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / args.tcl).write_text(text)
        print(text, end="")
    except (OSError, WaveError) as error:
        print(f"pin_timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
