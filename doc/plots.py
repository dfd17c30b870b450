import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


# INPUT

def read_values(run):
    values = {}
    with (run / "spec" / "values.csv").open() as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    return values


def bench_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def curve(path):
    data = np.loadtxt(path, usecols=(0, 1))
    return data[:, 0], data[:, 1]


def need(table, row, where):
    try:
        return table[row][where]
    except KeyError:
        sys.exit(f"plots: no value of {row} at {where} in the run")


# BUTTERFLY CURVES
# The worst sample of each SNM row at its worst corner, read and write.

def butterfly(run, values, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 4))
    for axis, row, prefix in ((axes[0], "read_snm", ["read"]), (axes[1], "write_snm", ["write0", "write1"])):
        where = min(values[row], key=values[row].get)
        corner, sample = re.fullmatch(r"(\w+) sample (\d+)", where).groups()
        folder = run / "spec" / "snm" / f"{corner}_sample_{sample}"
        for name in prefix:
            q_sweep, qb = curve(folder / f"{name}_q.txt")
            qb_sweep, q = curve(folder / f"{name}_qb.txt")
            axis.plot(q_sweep, qb, color="tab:blue")
            axis.plot(q, qb_sweep, color="tab:red")
        axis.set_title(f"{row.replace('_', ' ')} {values[row][where]:.1f} mV ({corner}, sample {sample})",
                       fontsize=9)
        axis.set_xlabel("Q (V)")
        axis.set_ylabel("QB (V)")
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "butterfly.png", dpi=90)


# READ ACCESS

def read_access(run, values, out):
    model = {corner: bench_figures(run / "spec" / "model" / corner / "command.log") for corner in CORNERS}
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    positions = np.arange(len(CORNERS))
    for axis, mode, limit in ((axes[0], "fast", 5.0), (axes[1], "low", 15.0)):
        macro = [need(values, f"read_access_{mode}", corner) for corner in CORNERS]
        reference = [model[corner][f"reference_read_{mode}_ns"] for corner in CORNERS]
        timed = [model[corner][f"model_read_{mode}_ns"] for corner in CORNERS]
        axis.bar(positions - 0.27, macro, 0.27, label="macro bench")
        axis.bar(positions, reference, 0.27, label="column, end to end")
        axis.bar(positions + 0.27, timed, 0.27, label="model")
        axis.axhline(limit, color="black", linestyle="--", linewidth=1)
        axis.set_xticks(positions, CORNERS, fontsize=8)
        axis.set_ylabel("WLE to Q (ns)")
        axis.set_title(f"{mode} mode, limit {limit:g} ns", fontsize=9)
        axis.set_ylim(0, limit * 1.1)
    axes[0].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out / "read_access.png", dpi=90)


# RATIOS

def ratios(values, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    positions = np.arange(len(CORNERS))
    rows = ["restore_ratio_fast", "restore_ratio_low", "write_ratio_fast", "write_ratio_low"]
    for index, row in enumerate(rows):
        axis.bar(positions + (index - 1.5) * 0.2, [need(values, row, corner) for corner in CORNERS], 0.2,
                 label=row.replace("_", " "))
    axis.axhline(1.0, color="black", linestyle="--", linewidth=1)
    axis.set_xticks(positions, CORNERS, fontsize=8)
    axis.set_ylabel("over the decoder path")
    axis.set_ylim(0, 1.1)
    axis.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(out / "ratios.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="out folder of signoff run signoff/cutover_bank.toml")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    values = read_values(args.run)
    args.out.mkdir(parents=True, exist_ok=True)
    butterfly(args.run, values, args.out)
    read_access(args.run, values, args.out)
    ratios(values, args.out)


if __name__ == "__main__":
    main()
