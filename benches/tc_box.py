#!/usr/bin/env python3
"""Box-method temperature coefficient of the points a tc run wrote."""

import os
import sys

MIN_POINTS = 6
SPAN_C = (-20.0, 85.0)


def read_points(path):
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'temperature volts', got {line.strip()!r}")
            try:
                points.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    return points


def box_tc_ppm(points):
    """(Vmax - Vmin) / (Vmean * (Tmax - Tmin)), in ppm/C."""
    if len(points) < MIN_POINTS:
        raise ValueError(f"{len(points)} points, need at least {MIN_POINTS}")
    temperatures = [t for t, _ in points]
    volts = [v for _, v in points]
    if len(set(temperatures)) != len(temperatures):
        raise ValueError("repeated temperature")
    low, high = min(temperatures), max(temperatures)
    if low > SPAN_C[0] or high < SPAN_C[1]:
        raise ValueError(f"points span {low} to {high} C, need {SPAN_C[0]} to {SPAN_C[1]} C")
    for temperature, value in points:
        if not 0.5 < value < 2.0:
            raise ValueError(f"{value} V at {temperature} C is no bandgap output")
    mean = sum(volts) / len(volts)
    return (max(volts) - min(volts)) / (mean * (high - low)) * 1e6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "tc_points.txt")
    try:
        tc = box_tc_ppm(read_points(path))
    except (OSError, ValueError) as error:
        print(f"tc_box: {error}", file=sys.stderr)
        return 1
    print(f"tc_ppm = {tc:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
