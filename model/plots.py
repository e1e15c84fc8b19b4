#!/usr/bin/env python3
"""Datasheet plots from the model bench's tables: python3 model/plots.py RUNS DOC."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
TC_RECORD = ROOT / "runs" / "tc_30_seeds_31be0b4.csv"


def columns(path):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def figure():
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def temperature_plot(runs, out):
    fig, axes = figure()
    for corner in CORNERS:
        sweep = columns(runs / corner / "model_sweep.csv")
        points = columns(runs / corner / "model_points.csv")
        axes.plot(sweep["temperature_c"], sweep["vref_v"], color=COLOURS[corner], label=f"model, {corner}")
        axes.plot(points["temperature_c"], points["vref_v"], "o", color=COLOURS[corner], markerfacecolor="none",
                  label=f"transistors, {corner}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("held reference (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    save(fig, out / "model_vref_temperature.png")


def refresh_plot(runs, out):
    record = columns(runs / "tt" / "model_refreshes.csv")
    held = [v * 1e3 for v in record["held_v"]]
    mean = sum(held) / len(held)
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=90, gridspec_kw={"width_ratios": [2, 1]})
    left.plot(record["period"], [v - mean for v in held], ".", markersize=2, color="tab:blue")
    left.set_xlabel("refresh period")
    left.set_ylabel("held value after the opening (mV)")
    left.grid(alpha=0.3)
    steps = [(a - b) * 1e3 for a, b in zip(record["held_v"][1:], record["before_next_v"][:-1])]
    right.hist(steps, bins=30, color="tab:blue")
    right.set_xlabel("step at a refresh (mV)")
    right.set_ylabel("periods")
    save(fig, out / "model_refreshes.png")


def mismatch_plot(runs, out):
    parts = columns(runs / "tt" / "model_parts.csv")
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=90)
    level = [v * 1e3 for v in parts["vref_v"]]
    mean = sum(level) / len(level)
    left.hist([v - mean for v in level], bins=40, color="tab:blue")
    left.set_xlabel("held reference about its mean (mV)")
    left.set_ylabel("parts")
    right.hist(parts["tc_ppm"], bins=40, density=True, color="tab:blue", label="model, 10000 parts")
    record = columns(TC_RECORD)
    right.hist(record["tc_ppm"], bins=10, density=True, histtype="step", color="black", label="tc bench, 30 seeds")
    right.axvline(60, color="tab:red", linestyle="--", linewidth=1)
    right.set_xlabel("box TC (ppm/C)")
    right.set_ylabel("density")
    right.legend(fontsize=7)
    save(fig, out / "model_mismatch.png")


def period_plot(runs, out):
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=90)
    for corner in CORNERS:
        record = columns(runs / corner / "model_periods.csv")
        left.plot(record["period_ms"], record["current_ua"], "o-", color=COLOURS[corner], label=corner)
        right.plot(record["period_ms"], [v * 1e3 for v in record["droop_85c_mv"]], "o-", color=COLOURS[corner],
                   label=corner)
    for axes in (left, right):
        axes.set_xscale("log", base=2)
        axes.set_xticks([0.5, 1, 2, 4], ["0.5", "1", "2", "4"])
        axes.set_xlabel("refresh period (ms)")
        axes.grid(alpha=0.3)
    left.set_ylabel("average current, transistors (uA)")
    right.set_ylabel("droop at 85 C, leakage (uV)")
    left.legend(fontsize=7)
    save(fig, out / "model_periods.png")


def main():
    if len(sys.argv) != 3:
        print("usage: model/plots.py RUNS DOC", file=sys.stderr)
        return 2
    runs, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    temperature_plot(runs, out)
    refresh_plot(runs, out)
    mismatch_plot(runs, out)
    period_plot(runs, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
