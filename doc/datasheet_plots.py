"""Datasheet plots from a sign-off run of the macro.

Usage: python3 doc/datasheet_plots.py RUN_FOLDER "RUN NAME" [OUT]
RUN_FOLDER is the macro's sign-off folder (build/signoff/rf16x16 after `make check`); the run name
goes into each plot's title. Writes access.png, window.png and mismatch.png into OUT (default doc/).
"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
READ_LINE = re.compile(r"^# read at edge (\d+): settle (\S+) capture (\S+) close (\S+) captured (\S+) flagged (\S+)$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
CORNERS = {"tt": (1.2, 27), "ss": (1.08, 125), "ff": (1.32, -40), "sf": (1.08, -40), "fs": (1.32, 125)}


def finish(figure, axis, title, path, legend):
    axis.set_title(title, fontsize=9)
    axis.legend(**legend)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def figures(path):
    if not path.exists():
        sys.exit(f"datasheet plots: missing {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def bench_runs(run, bench):
    runs = sorted(path for path in run.glob(f"**/spec/{bench}/*") if path.is_dir())
    if not runs:
        sys.exit(f"datasheet plots: no runs of {bench} under {run}")
    return runs


def model_access(params_folder, vdd, temperature, binary):
    result = subprocess.run(["vvp", "-n", str(binary), f"+vdd={vdd}", f"+temperature={temperature}"],
                            capture_output=True, text=True)
    found = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, result.stdout.splitlines()) if m}
    if result.returncode != 0 or "access_model_ns" not in found:
        sys.exit(f"datasheet plots: model run failed at {vdd} V, {temperature} C\n{result.stdout}{result.stderr}")
    return found["access_model_ns"]


def access_plot(run, name, out):
    points = {}
    for folder in bench_runs(run, "read_path"):
        corner = folder.name.split("_")[0]
        value = figures(folder / "run.log").get("access_ns")
        if value is None:
            sys.exit(f"datasheet plots: {folder} printed no access_ns")
        points[corner] = value
    params = list(run.glob("**/spec/model/tt/rf16x16_params.svh"))
    if len(params) != 1:
        sys.exit("datasheet plots: the run has no model parameters at tt")
    binary = out / "access_bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(params[0].parent), "-o", str(binary),
                            str(ROOT / "model" / "access_bench.sv"), str(ROOT / "model" / "rf16x16_model.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit("datasheet plots: iverilog failed\n" + build.stdout + build.stderr)

    supplies = [1.00 + 0.02 * step for step in range(18)]
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for temperature, style in [(-40, ":"), (27, "-"), (125, "--")]:
        curve = [model_access(params[0].parent, vdd, temperature, binary) for vdd in supplies]
        axis.plot(supplies, curve, "k" + style, lw=1, label=f"model, tt devices, {temperature} C")
    for corner, value in sorted(points.items()):
        vdd, temperature = CORNERS[corner]
        axis.plot(vdd, value, "o", label=f"transistors {corner}, {temperature} C")
        axis.annotate(corner, (vdd, value), textcoords="offset points", xytext=(5, 3), fontsize=8)
    axis.axhline(2.0, color="r", lw=0.8)
    axis.axhline(1.2, color="r", lw=0.8, ls="--")
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("read access, CLK to latch (ns)")
    finish(figure, axis, f"Read access ({name})", out / "access.png", {"fontsize": 6, "loc": "upper right"})
    binary.unlink()


def window_plot(run, name, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    labels = []
    for row, folder in enumerate(bench_runs(run, "window")):
        reads = []
        for line in (folder / "post.log").read_text().splitlines():
            match = READ_LINE.match(line)
            if match and match.group(2) != "None":
                settle, capture = float(match.group(2)), float(match.group(3))
                reads.append(((settle - capture) * 1e12, match.group(6) == "True"))
        if not reads:
            sys.exit(f"datasheet plots: {folder} has no reads")
        labels.append(folder.name.replace("_temp_", " ").replace(".0", " C"))
        axis.scatter([r[0] for r in reads if r[1]], [row] * sum(r[1] for r in reads),
                     marker="x", color="r", label="flagged" if row == 0 else None)
        axis.scatter([r[0] for r in reads if not r[1]], [row] * sum(not r[1] for r in reads),
                     marker="o", facecolors="none", edgecolors="b", label="not flagged" if row == 0 else None)
    axis.axvline(0, color="k", lw=0.8)
    axis.axvspan(-100, 0, color="0.9")
    axis.set_yticks(range(len(labels)))
    axis.set_yticklabels(labels, fontsize=8)
    axis.set_xlabel("latch settle time after the capture edge (ps); shaded: the 100 ps band")
    finish(figure, axis, f"Window sweep ({name})", out / "window.png", {"fontsize": 7, "loc": "lower right"})


def mismatch_plot(run, name, out):
    slacks = {}
    for folder in bench_runs(run, "mismatch"):
        match = re.search(r"temp_(-?\d+)", folder.name)
        if not match:
            sys.exit(f"datasheet plots: no temperature in {folder.name}")
        value = figures(folder / "post.log").get("window_slack_ns")
        if value is None:
            sys.exit(f"datasheet plots: {folder} printed no window_slack_ns")
        slacks.setdefault(int(match.group(1)), []).append(value)
    figure, axis = plt.subplots(figsize=(5.5, 3.0))
    for temperature, values in sorted(slacks.items()):
        axis.hist(values, bins=20, alpha=0.6, label=f"ss, 1.08 V, {temperature} C ({len(values)} samples)")
    axis.set_xlabel("window close less latch settle (ns)")
    axis.set_ylabel("samples")
    finish(figure, axis, f"Mismatch window slack ({name})", out / "mismatch.png", {"fontsize": 7})


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    run, name = Path(sys.argv[1]), sys.argv[2]
    out = Path(sys.argv[3]) if len(sys.argv) == 4 else ROOT / "doc"
    out.mkdir(parents=True, exist_ok=True)
    access_plot(run, name, out)
    window_plot(run, name, out)
    mismatch_plot(run, name, out)


if __name__ == "__main__":
    main()
