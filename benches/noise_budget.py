#!/usr/bin/env python3
"""Each device's share of the hold node's integrated noise, from the noise bench's raw file."""

import collections
import math
import os
import re
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import hold  # noqa: E402

KINDS = (("qnpn13g2", "npn"), ("nsg13_hv_nmos", "nmos"), ("nsg13_hv_pmos", "pmos"), ("nr1", "resistor"))
SHOWN = 15
AGREEMENT = 0.01


def read_raw(path):
    """Names and values of an ascii raw file with a single point, in order, repeats kept."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    if "Variables:" not in lines:
        raise ValueError(f"{path}: no variable list")
    index = lines.index("Variables:") + 1
    names = []
    while index < len(lines) and not lines[index].startswith("Values:"):
        fields = lines[index].split("\t")
        if len(fields) < 3:
            raise ValueError(f"{path}:{index + 1}: not a variable line: {lines[index]!r}")
        names.append(re.sub(r"^v\((.*)\)$", r"\1", fields[2]))
        index += 1
    values = []
    for line in lines[index + 1:]:
        fields = line.split()
        if fields:
            values.append(float(fields[-1]))
    if len(values) != len(names):
        raise ValueError(f"{path}: {len(names)} variables, {len(values)} values; one point expected")
    return list(zip(names, values))


def shares(values):
    """Noise power by device, from its sources alone.

    ngspice lists a total for each element beside its sources (the sources carry a suffix),
    and for the kit's compiled models that total is not the sum of the sources, so every
    total is skipped. An element inside a kit subcircuit counts to that subcircuit's instance.
    """
    prefix = "onoise_total_"
    names = [name[len(prefix):] for name, _ in values if name.startswith(prefix)]
    parents = set()
    for name in names:
        for index, character in enumerate(name):
            if character == "_":
                parents.add(name[:index])
    totals = parents.intersection(names)
    power = collections.defaultdict(float)
    kinds = {}
    for name, value in values:
        if not name.startswith(prefix) or name[len(prefix):] in totals:
            continue
        source = name[len(prefix):]
        parts = source.split(".")
        if len(parts) < 3:
            device, kind = "bench", "bench"
        else:
            device = ".".join(parts[1:-1])
            kind = next((label for key, label in KINDS if parts[-1].startswith(key)), None)
        power[device] += value * value
        if kind or device not in kinds:
            kinds[device] = kind or "resistor"
    return power, kinds


def figure(log, name):
    """The last value the deck printed as 'name = value'."""
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if not found:
        raise ValueError(f"run.log has no {name}")
    return float(found[-1])


def filter_tau(path):
    """The hold filter's time constant from its density table, frequency and density a line."""
    frequencies, densities = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                frequency, density = (float(field) for field in fields)
            except ValueError:
                raise ValueError(f"{path}:{number}: expected 'frequency density', got {line.strip()!r}") from None
            frequencies.append(frequency)
            densities.append(density)
    return hold.filter_tau(frequencies, densities)


def first_wake(folder):
    """Noise frozen at the first opening, from the bypassed state decaying behind the filter."""
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    refresh = figure(log, "hold_noise_mv")
    bypassed = figure(log, "bypass_noise_mv")
    lead = figure(log, "bypass_lead_us") * 1e-6
    tau = filter_tau(os.path.join(folder, "noise_refresh_filter.txt"))
    left = math.exp(-lead / tau)
    noise = math.sqrt((bypassed * left) ** 2 + refresh**2 * (1 - left**2))
    print(f"filter_tau_us = {tau * 1e6:.4f}")
    print(f"bypass_left = {left:.4f}")
    print(f"hold_noise_mv = {noise:.4f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    status = 0
    for case in sys.argv[1:] or ["refresh", "bypass"]:
        path = os.path.join(folder, f"noise_{case}.raw")
        try:
            values = read_raw(path)
            total = dict(values)["onoise_total"]
        except (OSError, ValueError, KeyError) as error:
            print(f"noise_budget: {error}", file=sys.stderr)
            status = 1
            continue
        power, kinds = shares(values)
        summed = math.sqrt(sum(power.values()))
        if total <= 0 or abs(summed / total - 1) > AGREEMENT:
            print(f"noise_budget: {case}: sources sum to {summed * 1e3:.4f} mV, total {total * 1e3:.4f} mV",
                  file=sys.stderr)
            status = 1
            continue

        blocks = collections.defaultdict(float)
        for device, value in power.items():
            parts = device.split(".")
            block = ".".join(parts[:2]) if len(parts) > 1 else "bench"
            if block == "xdut.xcore":
                block = f"xdut.xcore {kinds[device]}"
            blocks[block] += value
        print(f"budget {case}: {total * 1e3:.4f} mV rms on the hold node, share by block and device")
        for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
            if value / total**2 >= 1e-3:
                print(f"budget {case} block {math.sqrt(value) * 1e3:8.4f} mV {100 * value / total**2:5.1f} %  {block}")
        for device, value in sorted(power.items(), key=lambda item: -item[1])[:SHOWN]:
            print(f"budget {case} device {math.sqrt(value) * 1e3:8.4f} mV {100 * value / total**2:5.1f} %  {device}")
        print(f"budget_{case}_mv = {summed * 1e3:.4f}")
    try:
        first_wake(folder)
    except (OSError, ValueError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
