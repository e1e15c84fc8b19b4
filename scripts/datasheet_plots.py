#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run of signoff/peahold.toml."""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE = {"figsize": (5.0, 3.2), "dpi": 110}


def read_wrdata(path, columns):
    """Time and values of an ngspice wrdata file with one (time, value) pair a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.size == 0:
        raise ValueError(f"{path}: empty")
    if data.shape[1] != 2 * columns:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not a number in the data")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def wakeup(run, out):
    folder = os.path.join(run, "spec", "wakeup", "tt")
    with open(os.path.join(folder, "run.log")) as handle:
        found = re.findall(r"^vref_final_v\s*=\s*(\S+)", handle.read(), re.M)
    if len(found) != 1:
        raise ValueError(f"{folder}/run.log: {len(found)} vref_final_v lines, expected 1")
    final = float(found[0])
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, **FIGURE)
    for start, colour in (("0", "tab:blue"), ("1.3", "tab:orange")):
        time, (vref, vbg) = read_wrdata(os.path.join(folder, f"wake_{start}_6.txt"), 2)
        t_us = (time - 8e-6) * 1e6
        if start == "0":
            top.plot(t_us, vbg, lw=0.8, color="tab:gray", label="vbg")
            top.plot(t_us, vref, lw=0.8, color="tab:blue", label="vref")
        bottom.plot(t_us, (vref - final) * 1e3, lw=0.8, color=colour, label=f"hold node from {start} V")
    bottom.axhspan(-1.2, 1.2, color="tab:green", alpha=0.15, label="1.2 mV band")
    top.set_ylabel("V")
    bottom.set_ylabel("vref error (mV)")
    bottom.set_ylim(-4, 4)
    bottom.set_xlabel("time from en (us)")
    bottom.set_xlim(-0.5, 6)
    top.legend(fontsize=6)
    bottom.legend(fontsize=6, loc="lower right")
    top.set_title("First wake at tt, en just before a clock edge", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def psrr(run, out):
    path = os.path.join(run, "spec", "psrr", "tt", "psrr-wave.txt")
    time, (vdda, vref) = read_wrdata(path, 2)
    window = time >= 220e-6
    t_us = time[window] * 1e6
    fig, left = plt.subplots(**FIGURE)
    left.plot(t_us, (vdda[window] - vdda[window].mean()) * 1e3, lw=0.8, color="tab:blue")
    left.set_ylabel("vdda tone (mV)", color="tab:blue")
    right = left.twinx()
    right.plot(t_us, (vref[window] - vref[window].mean()) * 1e6, lw=0.8, color="tab:red")
    right.set_ylabel("vref (uV)", color="tab:red")
    left.set_xlabel("time (us)")
    left.set_title("20 mV peak to peak at 10 kHz on vdda while holding, tt", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def mismatch(run, out):
    values = []
    for log in sorted(glob.glob(os.path.join(run, "spec", "mismatch", "*", "run.log"))):
        with open(log) as handle:
            found = re.findall(r"^vref_mv\s*=\s*(\S+)", handle.read(), re.M)
        if len(found) != 1:
            raise ValueError(f"{log}: {len(found)} vref_mv lines, expected 1")
        values.append(float(found[0]))
    if len(values) < 2:
        raise ValueError(f"{run}: {len(values)} mismatch samples")
    values = np.array(values)
    fig, axis = plt.subplots(**FIGURE)
    axis.hist(values - values.mean(), bins=12, color="tab:gray", edgecolor="black")
    axis.set_xlabel("vref minus the mean of the samples (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(values)} seeds at tt, 27 C: mean {values.mean():.1f} mV, "
                   f"sigma {values.std(ddof=1):.2f} mV", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/peahold")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    plots = [
        (wakeup, "wakeup.png"),
        (psrr, "psrr.png"),
        (mismatch, "mismatch.png"),
    ]
    status = 0
    for plot, name in plots:
        try:
            plot(args.run, os.path.join(args.out, name))
            print(f"wrote {os.path.join(args.out, name)}")
        except (OSError, ValueError) as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
