"""Model bench: measure the model's parameters on the blocks, run the model, compare with the read path.

Runs as a sign-off command bench in $SIGNOFF_DIR. Every deck includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the blocks are the ones sign-off simulates (the drawn slice extracted).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECKS = ROOT / "benches" / "model"

# largest time step of each transient deck; `--at step=0.5` scales them all for the step check
STEPS = {"wordline": ("tmax", 10e-12), "merge": ("tmax", 5e-12), "capture": ("tmax", 5e-12),
         "read_path": ("tstep", 10e-12)}

# A bisection ends with the latest point still taken and the earliest one lost; their gap must be
# under this, or the sweep did not close in on one point.
BRACKET_PS = 2.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FLAT_NET = re.compile(r"\bxcol\.(x\w+)\.(\w+)")


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"model bench: not set: {', '.join(missing)}")
    found = {name: os.environ[name] for name in names}
    found["SIGNOFF_STEP"] = os.environ.get("SIGNOFF_STEP", "1")
    return found


def step_params(deck, factor):
    """The deck's largest time step, scaled, as a .param."""
    try:
        scale = float(factor)
    except ValueError:
        sys.exit(f"model bench: step factor {factor!r} is not a number")
    if not 0 < scale <= 1:
        sys.exit(f"model bench: step factor {scale} is outside (0, 1]")
    name, value = STEPS[deck]
    return {name: f"{value * scale * 1e12:g}p"}


def extracted_column(netlist):
    """True when the sign-off netlist holds the column itself, extracted from its layout."""
    path = Path(netlist)
    if not path.is_file():
        sys.exit(f"model bench: no netlist at {path}")
    text = path.read_text()
    return re.search(r"^\s*\.subckt\s+bitslice\s", text, re.M | re.I) is not None


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]:
        lines.append(f"osdi {kit / (name + '.osdi')}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def flat_names(line):
    """Nets inside the column as the extracted, flat column names them (xcol.xc0.q becomes xcol.xc0_q)."""
    return FLAT_NET.sub(r"xcol.\1_\2", line)


def deck_text(source, env, hierarchy=(), includes=(), params=None, flat_column=False):
    """A block deck with the sign-off header and netlist in place of its own models and cells.

    Parameters go after the deck's own netlist, where they override its defaults. An extracted
    column is flat, so its inner nets are renamed, in the deck and in the files it includes, which are
    then copied in.
    """
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".lib") or (lowered.startswith(".include") and "cells/" in lowered):
            continue
        if lowered.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            path = (source.parent / name).resolve()
            if flat_column:
                if not path.is_file():
                    sys.exit(f"model bench: {source.name} includes {path}, which is missing")
                body += [flat_names(text) for text in path.read_text().splitlines()]
                continue
            line = f".include {path}"
        if flat_column:
            line = flat_names(line)
        body.append(line)
    head = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    head += [f".include {ROOT / 'cells' / name}" for name in hierarchy]
    head += [f".include {path}" for path in includes]
    settings = [f".param {name}={value}" for name, value in (params or {}).items()]
    stops = [index for index, line in enumerate(body) if line.strip().lower() in (".control", ".end")]
    at = stops[0] if stops else len(body)
    return "\n".join(head + body[:at] + settings + body[at:]) + "\n"


def run_deck(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M | re.I):
        sys.exit(f"model bench: ngspice failed on {name} (see {name}.log)")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        sys.exit(f"model bench: {deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def bracketed_point(figures, point, other, sweep_ok, deck):
    """A bisected point in ps: the latest crossing still taken, checked against the earliest lost.

    The sweep must have taken its first end and lost its second, and the two closest runs must
    straddle the point within BRACKET_PS.
    """
    taken, lost, ok = need(figures, [point, other, sweep_ok], deck)
    if ok != 1:
        sys.exit(f"model bench: {deck}: the ends of the {point} sweep did not take and lose as set up")
    if not (np.isfinite(taken) and np.isfinite(lost)) or abs(taken) >= 1000 or abs(lost) >= 1000:
        sys.exit(f"model bench: {deck}: {point} found no bracket ({taken} and {lost} ps)")
    if not 0 < taken - lost < BRACKET_PS:
        sys.exit(f"model bench: {deck}: {point} {taken:.3f} ps and {other} {lost:.3f} ps do not "
                 f"bracket one point within {BRACKET_PS} ps")
    return taken


def latest_edge(figures, names, deck):
    """The later of an output's edge delays, each of which must be there and positive."""
    values = need(figures, names, deck)
    for name, value in zip(names, values):
        if not np.isfinite(value) or value <= 0:
            sys.exit(f"model bench: {deck}: {name} = {value} is no delay")
    return max(values)


def drive_law(table, reference_vdd, reference_temperature):
    """Fit I = k (T/T0)^-m (V - Vt - c (T - T0))^alpha to the drive currents.

    Alpha and Vt come from the supply sweep at the reference temperature, m and c from the
    other temperatures at the reference supply.
    """
    volts, current, temperature = table[:, 0], table[:, 1], table[:, 2]
    at_reference = np.isclose(temperature, reference_temperature, atol=0.5)
    if not at_reference.any():
        sys.exit("model bench: the drive sweep has no run at the reference temperature")
    v0, i0 = volts[at_reference], current[at_reference]
    best = None
    for threshold in np.arange(0.10, 0.70, 0.002):
        x = np.log(v0 - threshold)
        slope, intercept = np.polyfit(x, np.log(i0), 1)
        error = np.sum((np.log(i0) - (slope * x + intercept)) ** 2)
        if best is None or error < best[0]:
            best = (error, threshold, slope)
    _, threshold, alpha = best

    def current_at(celsius):
        rows = np.isclose(temperature, celsius, atol=0.5)
        return np.interp(reference_vdd, volts[rows], current[rows])

    reference_current = current_at(reference_temperature)
    others = sorted({round(t, 1) for t in temperature if abs(t - reference_temperature) > 0.5})
    if len(others) < 2:
        sys.exit("model bench: the drive sweep needs two temperatures besides the reference")
    ratios = [(t, current_at(t) / reference_current) for t in others]
    best = None
    for exponent in np.arange(0.0, 3.0, 0.01):
        for coefficient in np.arange(-0.0030, 0.0005, 0.00002):
            error = 0.0
            for t, ratio in ratios:
                overdrive = reference_vdd - threshold - coefficient * (t - reference_temperature)
                guess = ((t + 273.15) / (reference_temperature + 273.15)) ** (-exponent) \
                    * (overdrive / (reference_vdd - threshold)) ** alpha
                error += np.log(guess / ratio) ** 2
            if best is None or error < best[0]:
                best = (error, exponent, coefficient)
    return alpha, threshold, best[2], best[1]


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    spiceinit(folder)
    vdd = float(env["SIGNOFF_VDD"])
    temperature = float(env["SIGNOFF_TEMP"])
    flat = extracted_column(env["SIGNOFF_NETLIST"])
    column = () if flat else ("bitslice.sp",)

    def block(name, hierarchy=()):
        settings = step_params(name, env["SIGNOFF_STEP"]) if name in STEPS else {}
        text = deck_text(BLOCK_DECKS / f"{name}.sp", env, hierarchy=hierarchy, params=settings, flat_column=flat)
        return run_deck(name, text, folder)

    # clock pin to wordline, slice clock and ERR
    clock = block("wordline")
    pulse, wordline, slice_rise, slice_fall = need(
        clock, ["pulse_ns", "wordline_ns", "slice_rise_ns", "slice_fall_ns"], "wordline")
    error_output = latest_edge(clock, ["err_rise_ns", "err_fall_ns"], "wordline")

    # bitline charge and read current
    line = block("bitline", column)
    bitline_ff, read_current = need(line, ["bitline_ff", "read_current_ua"], "bitline")
    if read_current <= 0 or bitline_ff <= 0:
        sys.exit(f"model bench: bitline gave {bitline_ff} fF and {read_current} uA")
    bitline_ns = bitline_ff * 1e-15 * (vdd / 2) / (read_current * 1e-6) * 1e9

    # merge, latch and flip-flop output, the bitline discharged by its own cells
    merge = block("merge", column)
    merge_ns, clock_to_output = need(merge, ["merge_ns", "clock_to_output_ns"], "merge")

    # capture point and shadow latch close on the slice clock, RDATA from the clock pin
    capture = block("capture", column)
    rdata_output = latest_edge(capture, ["rdata_rise_ns", "rdata_fall_ns"], "capture")
    capture_point = bracketed_point(capture, "capture_point_ps", "capture_missed_ps", "capture_sweep_ok", "capture")
    shadow_close = bracketed_point(capture, "shadow_close_ps", "shadow_lost_ps", "shadow_sweep_ok", "capture")

    # supply and temperature law
    run_deck("drive", deck_text(BLOCK_DECKS / "drive.sp", env), folder)
    raw = np.loadtxt(folder / "drive.txt")
    if raw.ndim != 2 or raw.shape[1] < 2:
        sys.exit("model bench: drive.txt is not a table")
    points = len(np.arange(0.8, 1.4 + 1e-9, 0.02))
    sweeps = [-40.0, 15.0, 70.0, 125.0]
    if raw.shape[0] != points * len(sweeps):
        sys.exit(f"model bench: drive.txt has {raw.shape[0]} rows, expected {points * len(sweeps)}")
    table = np.column_stack([raw[:, 0], raw[:, 1], np.repeat(sweeps, points)])
    # the reference temperature is the corner's, so sweep once more there
    run_deck("drive_reference", deck_text(BLOCK_DECKS / "drive.sp", env).replace(
        "temp -40 125 55", "").replace("drive.txt", "drive_reference.txt"), folder)
    reference = np.loadtxt(folder / "drive_reference.txt")
    table = table[~np.isclose(table[:, 2], temperature, atol=0.5)]
    table = np.vstack([table, np.column_stack([reference[:, 0], reference[:, 1],
                                               np.full(len(reference), temperature)])])
    alpha, threshold, threshold_tc, mobility = drive_law(table, vdd, temperature)

    params = {
        "reference_vdd": vdd,
        "reference_temperature": temperature,
        "alpha": alpha,
        "threshold_v": threshold,
        "threshold_tc_v_per_k": threshold_tc,
        "mobility_exponent": mobility,
        "pulse_reference_ns": pulse,
        "wordline_reference_ns": wordline,
        "merge_reference_ns": merge_ns,
        "bitline_ff": bitline_ff,
        "read_current_ua": read_current,
        "capture_reference_ns": slice_fall - capture_point * 1e-3,
        "window_reference_ns": slice_rise - shadow_close * 1e-3,
        # RDATA stays at the slice output (qb) behind a one-slice clock driver. The pin figure printed
        # below is later (0.85 against 0.50 ns at tt), and with it the controller bench's droop, which
        # slows the macro 3.7 times, carries RDATA past the controller's register edge.
        "output_reference_ns": slice_fall + clock_to_output,
        "error_reference_ns": error_output,
    }
    lines = [f"// Generated by benches/model.py, the model bench, at {os.environ.get('SIGNOFF_CORNER', '?')} "
             f"({vdd} V, {temperature} C); the copy in model/ comes from `make model-params`"]
    lines += [f"localparam real {name} = {value:.6g};" for name, value in params.items()]
    (folder / "rf16x16_params.svh").write_text("\n".join(lines) + "\n")

    # the model with these parameters
    compiled = folder / "access_bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(compiled),
                            str(ROOT / "model" / "access_bench.sv"),
                            str(ROOT / "model" / "rf16x16_model.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit("model bench: iverilog failed\n" + build.stdout + build.stderr)
    simulation = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    (folder / "model.log").write_text(simulation.stdout + simulation.stderr)
    model_figures = {}
    for text in simulation.stdout.splitlines():
        match = FIGURE.match(text)
        if match:
            model_figures[match.group(1)] = float(match.group(2))
    if simulation.returncode != 0:
        sys.exit("model bench: the model run failed (see model.log)")
    (access_model,) = need(model_figures, ["access_model_ns"], "the model")

    # the read path on the transistors, the drawn slice extracted
    read_path = ROOT / "benches" / "read_path.sp"
    transistor = run_deck("read_path", deck_text(read_path, env, hierarchy=column, flat_column=flat,
                                                 params=step_params("read_path", env["SIGNOFF_STEP"])), folder)
    (access_transistor,) = need(transistor, ["access_ns"], "read_path")

    figures = {
        "pulse_ns": pulse, "wordline_ns": wordline, "bitline_ns": bitline_ns, "merge_ns": merge_ns,
        "bitline_ff": bitline_ff, "read_current_ua": read_current,
        "alpha": alpha, "threshold_v": threshold,
        "capture_point_ps": capture_point, "shadow_close_ps": shadow_close,
        "rdata_slice_ns": slice_fall + clock_to_output, "rdata_pin_ns": rdata_output, "err_pin_ns": error_output,
        "access_model_ns": access_model, "access_transistor_ns": access_transistor,
        "access_error_pct": 100 * abs(access_model - access_transistor) / access_transistor,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
