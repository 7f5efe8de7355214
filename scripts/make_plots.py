#!/usr/bin/env python3
# LISRF datasheet plots

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.rawfile import RawFileError, read_raw  # noqa: E402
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


def plot_dual(run, output):
    # the model bench runs the access bench's deck in its own folder
    raw = run / "spec" / "model2r" / "typical" / "access2r.raw"
    print(f"reading {raw}")
    plot = read_raw(raw)
    time = plot.scale * 1e9
    groups = [
        ("clock", [("clk", "CLK"), ("pre_b", "PRE_B")]),
        ("wordlines", [("rwla15", "RWLA15"), ("rwlb15", "RWLB15")]),
        ("bitlines", [("rbla", "RBLA"), ("rblb", "RBLB")]),
        ("outputs", [("qa", "QA"), ("qb", "QB")]),
    ]
    try:
        waves = {name: plot.vector(name) for _, signals in groups for name, _ in signals}
    except RawFileError as error:
        raise SystemExit(f"{error}; this run's access deck did not write the read bitlines")

    # check that cycle 4 reads row 15 on both ports and cycle 5 on port A alone
    vdd = waves["clk"].max()
    for fall, selected in [(350.0, {"rwla15": True, "rwlb15": True}),
                           (450.0, {"rwla15": True, "rwlb15": False})]:
        window = (time > fall) & (time < fall + 10.0)
        for name, high in selected.items():
            if (waves[name][window].max() > vdd / 2) != high:
                raise SystemExit(f"{raw}: {name} is {'low' if high else 'high'} after CLK falls "
                                 f"at {fall:g} ns, so the bench no longer reads as the plot says")

    # show cycles 3 to 5, then the first nanoseconds of cycles 4 and 5
    spans = [
        (200.0, 500.0, 0.0, "cycles 3 to 5", "time (ns)"),
        (349.5, 354.5, 350.0, "cycle 4: A and B read row 15", "time from CLK falling (ns)"),
        (449.5, 454.5, 450.0, "cycle 5: A reads row 15, B row 14", "time from CLK falling (ns)"),
    ]
    styles = [dict(color="tab:blue"), dict(color="tab:orange", linestyle="--")]
    figure, axes = plt.subplots(len(groups), len(spans), figsize=(9.0, 7.0), sharex="col")
    for row_axes, (group, signals) in zip(axes, groups):
        for axis, (start, stop, origin, _, _) in zip(row_axes, spans):
            keep = (time >= start) & (time <= stop)
            for (name, label), style in zip(signals, styles):
                axis.plot(time[keep] - origin, waves[name][keep], label=label, **style)
            axis.set_ylim(-0.1, 1.95)
            axis.grid(alpha=0.3)
        row_axes[0].set_ylabel(f"{group} (V)")
        row_axes[-1].legend(loc="center right", fontsize=7)
    for axis, (_, _, _, title, _) in zip(axes[0], spans):
        axis.set_title(f"{title}, typical", fontsize=9)
    for axis, (_, _, _, _, label) in zip(axes[-1], spans):
        axis.set_xlabel(label)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["read", "corners", "dual"])
    parser.add_argument("run", type=Path, help="a signoff run folder, such as build/signoff/lisrf")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    if arguments.plot == "read":
        plot_read(arguments.run, arguments.output)
    elif arguments.plot == "dual":
        plot_dual(arguments.run, arguments.output)
    else:
        plot_corners(arguments.run, arguments.output)


if __name__ == "__main__":
    main()
