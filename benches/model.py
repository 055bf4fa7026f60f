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

# The capture point (latest latch crossing still captured, before the slice clock falls) and the
# shadow latch's closing point (latest crossing it still takes, after the slice clock rises) come
# from the capture bench of the drawn slice at tt (capture_point_ps 42.2, shadow_close_ps -24.7),
# which needs a bisection of many runs, so they are kept here rather than measured again.
CAPTURE_POINT_NS = 0.0422
SHADOW_CLOSE_NS = 0.0247

# The stage delays moved under 0.4% with the decks' steps halved (wordline 5p, merge 2.5p) at tt,
# outside the sign-off run.

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"model bench: not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]:
        lines.append(f"osdi {kit / (name + '.osdi')}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_text(source, env, hierarchy=(), includes=(), params=None):
    """A block deck with the sign-off header and netlist in place of its own models and cells."""
    body = []
    for line in source.read_text().splitlines()[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".lib") or (lowered.startswith(".include") and "cells/" in lowered):
            continue
        if lowered.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            line = f".include {(source.parent / name).resolve()}"
        body.append(line)
    head = [source.read_text().splitlines()[0],
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}"]
    head += [f".include {ROOT / 'cells' / name}" for name in hierarchy]
    head += [f".include {path}" for path in includes]
    for name, value in (params or {}).items():
        head.append(f".param {name}={value}")
    return "\n".join(head + body) + "\n"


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
    figures = {}

    # clock pin to wordline and slice clock
    clock = run_deck("wordline", deck_text(BLOCK_DECKS / "wordline.sp", env), folder)
    pulse, wordline, slice_rise, slice_fall = need(
        clock, ["pulse_ns", "wordline_ns", "slice_rise_ns", "slice_fall_ns"], "wordline")

    # bitline charge and read current
    line = run_deck("bitline", deck_text(BLOCK_DECKS / "bitline.sp", env), folder)
    bitline_ff, read_current = need(line, ["bitline_ff", "read_current_ua"], "bitline")
    bitline_ns = bitline_ff * 1e-15 * (vdd / 2) / (read_current * 1e-6) * 1e9

    # merge, latch and flip-flop output, the bitline discharged by its own cells
    merge = run_deck("merge", deck_text(BLOCK_DECKS / "merge.sp", env), folder)
    merge_ns, clock_to_output = need(merge, ["merge_ns", "clock_to_output_ns"], "merge")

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
    single = run_deck("drive_reference", deck_text(BLOCK_DECKS / "drive.sp", env).replace(
        "temp -40 125 55", "").replace("drive.txt", "drive_reference.txt"), folder)
    del single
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
        "capture_reference_ns": slice_fall - CAPTURE_POINT_NS,
        "window_reference_ns": slice_rise + SHADOW_CLOSE_NS,
        "output_reference_ns": slice_fall + clock_to_output,
        "error_reference_ns": slice_fall + clock_to_output,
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
    transistor = run_deck("read_path", deck_text(read_path, env, hierarchy=["bitslice.sp"]), folder)
    (access_transistor,) = need(transistor, ["access_ns"], "read_path")

    figures.update({
        "pulse_ns": pulse, "wordline_ns": wordline, "bitline_ns": bitline_ns, "merge_ns": merge_ns,
        "bitline_ff": bitline_ff, "read_current_ua": read_current,
        "alpha": alpha, "threshold_v": threshold,
        "access_model_ns": access_model, "access_transistor_ns": access_transistor,
        "access_error_pct": 100 * abs(access_model - access_transistor) / access_transistor,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
