#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run of signoff/peahold.toml."""

import argparse
import glob
import os
import re
import sys

import matplotlib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import wrdata  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE = {"figsize": (5.0, 3.2), "dpi": 110}


def wakeup(run, out):
    folder = os.path.join(run, "spec", "wakeup", "tt")
    with open(os.path.join(folder, "run.log")) as handle:
        found = re.findall(r"^vref_final_v\s*=\s*(\S+)", handle.read(), re.M)
    if len(found) != 1:
        raise ValueError(f"{folder}/run.log: {len(found)} vref_final_v lines, expected 1")
    final = float(found[0])
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, **FIGURE)
    for start, colour in (("0", "tab:blue"), ("1.3", "tab:orange")):
        wave = wrdata.read(os.path.join(folder, f"wake_{start}_6.txt"), ["v(vref)", "v(xdut.vbg)"],
                           rising="time")
        time, vref, vbg = wave["time"], wave["v(vref)"], wave["v(xdut.vbg)"]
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
    path = os.path.join(run, "spec", "psrr", "tt", "psrr_wave.txt")
    wave = wrdata.read(path, ["v(vdda)", "v(vref)"], rising="time")
    time, vdda, vref = wave["time"], wave["v(vdda)"], wave["v(vref)"]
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
