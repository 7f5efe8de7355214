#!/usr/bin/env python3
# LISRF datasheet plots

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.rawfile import read_raw  # noqa: E402
from scripts.make_results_table import CORNERS, model_figures  # noqa: E402


def plot_read(run, output):
    raw = run / "spec" / "column_read" / "typical" / "column_read.raw"
    print(f"reading {raw}")
    plot = read_raw(raw)
    time = plot.scale * 1e9

    # whole cycle and the first nanoseconds of each read
    figure, axes = plt.subplots(2, 2, figsize=(8.0, 4.8))
    reads = [(150.0, "rwl15", "a stored 1"), (250.0, "rwl14", "a stored 0")]
    for row_axes, (fall, row, stored) in zip(axes, reads):
        for axis, (start, stop, span) in zip(row_axes, [(-5.0, 55.0, "cycle"), (0.5, 4.5, "detail")]):
            keep = (time >= fall + start) & (time <= fall + stop)
            for name, label in [(row, "RWL"), ("rbl", "RBL"), ("vs", "VS"), ("q", "Q")]:
                axis.plot(time[keep] - fall, plot.vector(name)[keep], label=label)
            axis.set_title(f"read of {stored}, typical ({span})", fontsize=9)
            axis.set_ylim(-0.1, 1.95)
            axis.grid(alpha=0.3)
        row_axes[0].set_ylabel("V")
        row_axes[1].legend(loc="center right", fontsize=7)
    for axis in axes[-1]:
        axis.set_xlabel("time from CLK falling (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


def plot_corners(run, output):
    model, transistors, energy = [], [], []
    for corner in CORNERS:
        figures = model_figures(run, corner, ["model_access_ns", "transistor_access_ns", "energy_fj"])
        model.append(figures["model_access_ns"])
        transistors.append(figures["transistor_access_ns"])
        energy.append(figures["energy_fj"])

    # access time and read energy side by side
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.2))
    places = range(len(CORNERS))
    left.bar([p - 0.2 for p in places], transistors, width=0.4, label="transistors")
    left.bar([p + 0.2 for p in places], model, width=0.4, label="model")
    left.set_ylabel("access time (ns)")
    left.legend(fontsize=7, loc="upper center")
    right.bar(places, energy, width=0.5, color="tab:green")
    right.axhline(80.0, color="tab:red", linewidth=1, label="80 fJ limit (typical and the 1.62 V corners)")
    right.set_ylabel("read energy per column (fJ)")
    right.legend(fontsize=7, loc="upper left")
    right.set_ylim(0, 125)
    for axis in (left, right):
        axis.set_xticks(list(places))
        axis.set_xticklabels(CORNERS, rotation=30, fontsize=7)
        axis.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["read", "corners"])
    parser.add_argument("run", type=Path, help="a signoff run folder, such as build/signoff/lisrf")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    if arguments.plot == "read":
        plot_read(arguments.run, arguments.output)
    else:
        plot_corners(arguments.run, arguments.output)


if __name__ == "__main__":
    main()
