"""Long records on the model: flagged reads and throughput with replay, against clock period and supply droop.

Usage: python3 model/records.py RUNS OUT
RUNS holds the model bench's run folders (RUNS/tt, RUNS/ss, from `make records`); OUT gets
records.csv, the plot and the record's Markdown table.
"""

import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
READS = 2000

# the period sweep carries a 30 mV droop at 20 MHz, so that reads near the edge go late in part
PERIOD_DROOP_V = 0.03
SWEEPS = {
    "tt": {"periods": [1.8, 1.9, 2.0, 2.05, 2.1, 2.15, 2.2, 2.3, 2.5, 3.0, 5.0],
           "droops": [0.0, 0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6]},
    "ss": {"periods": [3.0, 3.2, 3.3, 3.4, 3.5, 3.6, 3.7, 3.8, 4.0, 4.5, 5.0],
           "droops": [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4]},
}


def parameters(folder):
    found = sorted(folder.glob("spec/model/*/rf16x16_params.svh"))
    if len(found) != 1:
        sys.exit(f"records: expected one rf16x16_params.svh under {folder}, found {len(found)}")
    text = found[0].read_text()
    values = dict(re.findall(r"localparam real (\w+) = ([-+0-9.eE]+);", text))
    for name in ["reference_vdd", "reference_temperature"]:
        if name not in values:
            sys.exit(f"records: {found[0]} has no {name}")
    return found[0].parent, float(values["reference_vdd"]), float(values["reference_temperature"])


def compile_bench(params_folder, out):
    binary = out / f"records_{params_folder.name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(params_folder), "-o", str(binary),
                             str(ROOT / "model" / "records_bench.sv"),
                             str(ROOT / "model" / "rf16x16_model.sv"),
                             str(ROOT / "rtl" / "replay_ctrl.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit("records: iverilog failed\n" + result.stdout + result.stderr)
    return binary


def run(binary, **args):
    command = ["vvp", "-n", str(binary)] + [f"+{name}={value}" for name, value in args.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = ["reads", "delivered", "wrong", "replays", "reads_per_cycle", "access_ns"]
    if result.returncode != 0 or any(name not in figures for name in needed):
        sys.exit(f"records: run failed: {' '.join(command)}\n{result.stdout}{result.stderr}")
    return figures


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner, sweep in SWEEPS.items():
        params_folder, vdd, temperature = parameters(runs / corner)
        binary = compile_bench(params_folder, out)
        for period in sweep["periods"]:
            figures = run(binary, period_ns=period, vdd=vdd, temperature=temperature,
                          droop=PERIOD_DROOP_V, reads=READS, seed=1)
            rows.append({"corner": corner, "sweep": "period", "period_ns": period,
                         "droop_v": PERIOD_DROOP_V, **figures})
        for droop in sweep["droops"]:
            figures = run(binary, period_ns=5.0, vdd=vdd, temperature=temperature,
                          droop=droop, reads=READS, seed=1)
            rows.append({"corner": corner, "sweep": "droop", "period_ns": 5.0,
                         "droop_v": droop, **figures})

    names = ["corner", "sweep", "period_ns", "droop_v", "reads", "delivered", "wrong", "replays",
             "reads_per_cycle", "access_ns"]
    with open(out / "records.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)

    table = ["| Corner | Sweep | Period (ns) | Droop (V) | Reads | Replays | Flag rate | Wrong words | Reads per cycle | Reads per us |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        rate = row["replays"] / row["reads"]
        per_us = row["reads_per_cycle"] * 1000.0 / row["period_ns"]
        table.append(f"| {row['corner']} | {row['sweep']} | {row['period_ns']:.2f} | {row['droop_v']:.2f} | "
                     f"{row['reads']:.0f} | {row['replays']:.0f} | {rate:.3f} | {row['wrong']:.0f} | "
                     f"{row['reads_per_cycle']:.3f} | {per_us:.1f} |")
    (out / "records.md").write_text("\n".join(table) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, style in [("tt", "o-"), ("ss", "s--")]:
        period = [r for r in rows if r["corner"] == corner and r["sweep"] == "period"]
        droop = [r for r in rows if r["corner"] == corner and r["sweep"] == "droop"]
        axes[0].plot([r["period_ns"] for r in period], [r["reads_per_cycle"] * 1000 / r["period_ns"] for r in period],
                     style, label=f"{corner} delivered")
        axes[1].plot([r["droop_v"] * 1000 for r in droop], [r["replays"] / r["reads"] for r in droop],
                     style, label=corner)
    axes[0].set_xlabel("clock period (ns)")
    axes[0].set_ylabel("reads per us")
    axes[0].legend()
    axes[1].set_xlabel("supply droop depth at 5 ns (mV)")
    axes[1].set_ylabel("replays per read")
    axes[1].legend()
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "records.png", dpi=90)


if __name__ == "__main__":
    main()
