#!/usr/bin/env python3
"""The model bench: block simulations at one corner, the model's fit, and its figures."""

import csv
from dataclasses import dataclass
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import diode, hold, netlist, period, spread, wrdata  # noqa: E402
from model.core import Bandgap  # noqa: E402

DECKS = ROOT / "model" / "decks"
LIMITS = ROOT / "signoff" / "peahold.limits.toml"

# unit geometries of decks/devices.sp, (w, l) in um
UNIT_COLUMNS = {(4.0, 9.8): "core_ohms", (4.0, 117.0): "divider_ohms"}

PERIOD = 500e-6
CLOSED = 2 * 0.5e-6
PERIODS = 1000
PARTS = 10000
SEED = 1
SWEEP = np.arange(-20, 86, 1.0)
SETTLED = 20e-6

# refresh run: vref levels as benches/cycle.sp takes them, and the supply current's tolerance
# for the hold level
LEVEL_BEFORE = 1e-6
LEVEL_AFTER = (4e-6, 5e-6)
HOLD_FROM = 4e-6
CURRENT_TOLERANCE = 0.01
HOLD_SETTLED = 1e-3
EDGE_LEAD = 0.1e-6
BACK_BEFORE_END = 2e-6
PERIOD_COLUMNS = (("current", "ua"), ("droop", "mv"), ("droop_85c", "mv"), ("refresh_step", "mv"), ("step_rms", "mv"))

# lines of an ngspice log that void its results
FAILED = re.compile(r"^\s*(error\b|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|undefined parameter|unknown subckt|too (few|many) parameters",
                    re.I | re.M)


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    return {name[8:].lower(): os.environ[name] for name in names}


def simulate(name, folder, header, cells, params=""):
    """Write a deck from its template with the corner's models and cells, and run it."""
    template = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{template[0]}\n.include {header}\n.include {cells}\n{params}{template[1]}")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    found = FAILED.search(text)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice {name}.sp failed: {reason}; see {log}")


def table(folder, name, columns, **options):
    return wrdata.read(folder / name, columns, **options)


def value(folder, name, column):
    return float(table(folder, name, [column])[column][0])


def unit_resistances(folder):
    units = table(folder, "units.txt", list(UNIT_COLUMNS.values()), rising="temp-sweep", min_rows=5)
    temperatures = units["temp-sweep"]
    if temperatures[0] > -20 or temperatures[-1] < 85:
        raise BenchError("unit resistances do not span -20 to 85 C")

    def at(celsius):
        return {geometry: float(np.interp(celsius, temperatures, units[column]))
                for geometry, column in UNIT_COLUMNS.items()}
    return at


def string_resistances(core, unit_at):
    missing = [g for g in core.geometries() if g not in UNIT_COLUMNS]
    if missing:
        raise BenchError(f"no unit resistance for rppd of w, l = {missing} um; add the unit to decks/devices.sp")

    def at(celsius):
        units = unit_at(celsius)
        return {name: network.resistance(units) for name, network in core.strings.items()}
    return at


def fit_diode(folder):
    curves = []
    for celsius in (-20, 0, 27, 50, 85):
        curve = table(folder, f"diode_{celsius}.txt", ["current"], rising="v-sweep", min_rows=20)
        curves.append((celsius, curve["v-sweep"], curve["current"]))
    return diode.fit(curves)


def transistor_vref(folder):
    """vref of the whole circuit, averaged over its last microsecond, and settled to within SETTLED."""
    wave = table(folder, "whole.txt", ["v(vref)", "v(xdut.vhold)", "v(xdut.vbg)"], rising="time", min_rows=10)
    time, vref = wave["time"], wave["v(vref)"]
    end = time[-1]
    if end < 13.9e-6:
        raise BenchError(f"the tracking run ends at {end * 1e6:.2f} us, before its last microsecond")

    def mean(start, stop):
        inside = (time > start) & (time < stop)
        if inside.sum() < 3:
            raise BenchError(f"fewer than three points of vref between {start * 1e6:g} and {stop * 1e6:g} us")
        times = np.concatenate([[start], time[inside], [stop]])
        return float(np.trapezoid(np.interp(times, time, vref), times) / (stop - start))

    last, before = mean(end - 1e-6, end), mean(end - 2e-6, end - 1e-6)
    if abs(last - before) > SETTLED:
        raise BenchError(f"vref moved {abs(last - before) * 1e6:.1f} uV between its last two microseconds")
    if abs(wave["v(xdut.vhold)"][-1] - wave["v(xdut.vbg)"][-1]) > 1e-3:
        raise BenchError("the hold node is not tracking vbg at the end of the tracking run")
    return last


@dataclass
class RefreshRun:
    hold_current: float
    refresh_charge: float
    step: float
    hold_time: float


def crossings(time, wave, level, rising):
    """Times at which wave passes level, upward or downward, interpolated."""
    above = wave >= level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    return [float(time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])) for k in index]


def refresh_run(folder):
    """Hold current, a refresh's charge above it and the refresh's step of vref, from refresh.txt."""
    wave = table(folder, "refresh.txt", ["v(vref)", "v(xdut.core_on_hv)", "v(xdut.samp_hv)", "supply"],
                 rising="time", min_rows=100)
    time, vref, supply = wave["time"], wave["v(vref)"], wave["supply"]

    # core and switch edges: first wake, then the refresh
    ons = crossings(time, wave["v(xdut.core_on_hv)"], 1.5, True)
    offs = crossings(time, wave["v(xdut.core_on_hv)"], 1.5, False)
    closes = crossings(time, wave["v(xdut.samp_hv)"], 1.5, True)
    opens = crossings(time, wave["v(xdut.samp_hv)"], 1.5, False)
    if len(ons) != 2 or len(offs) != 2 or len(closes) != 2 or len(opens) != 2:
        raise BenchError(f"the refresh run shows {len(ons)} core turn-ons, {len(offs)} turn-offs, "
                         f"{len(closes)} switch closures and {len(opens)} openings, not two of each")
    turn_on, turn_off = ons[1], offs[1]
    if not offs[0] < turn_on < closes[1] < opens[1] < turn_off:
        raise BenchError("the refresh's core and switch edges are out of order")
    if time[-1] < turn_off + LEVEL_AFTER[1]:
        raise BenchError(f"the refresh run ends at {time[-1] * 1e6:.2f} us, before the level after the refresh")

    def mean(wave, start, stop):
        inside = (time > start) & (time < stop)
        if inside.sum() < 3:
            raise BenchError(f"fewer than three points between {start * 1e6:g} and {stop * 1e6:g} us")
        times = np.concatenate([[start], time[inside], [stop]])
        return float(np.trapezoid(np.interp(times, time, wave), times) / (stop - start))

    # hold current, settled across its window
    start, stop = offs[0] + HOLD_FROM, turn_on - LEVEL_BEFORE
    if stop - start < 2e-6:
        raise BenchError(f"the hold window runs {(stop - start) * 1e6:.2f} us")
    middle = (start + stop) / 2
    early, late = mean(supply, start, middle), mean(supply, middle, stop)
    hold_current = (early + late) / 2
    if not hold_current > 0 or abs(early - late) > HOLD_SETTLED * hold_current:
        raise BenchError(f"the hold current moved from {early * 1e6:.5f} to {late * 1e6:.5f} uA across its window")

    # The level shifters' edges lead the core's by a few nanoseconds, so the charge is taken
    # from just before the core's turn-on to where the current is back at the hold level.
    away = np.abs(supply - hold_current) > CURRENT_TOLERANCE * hold_current
    after = np.flatnonzero(away & (time > turn_off))
    back = time[min(after[-1] + 1, time.size - 1)] if after.size else turn_off
    if time[-1] - back < BACK_BEFORE_END:
        raise BenchError(f"the supply current is back at the hold level only at {back * 1e6:.2f} us")
    inside = (time > turn_on - EDGE_LEAD) & (time < back)
    times = np.concatenate([[turn_on - EDGE_LEAD], time[inside], [back]])
    charge = float(np.trapezoid(np.interp(times, time, supply) - hold_current, times))

    # step of vref as the cycle bench takes it, signed
    before = mean(vref, turn_on - LEVEL_BEFORE, turn_on)
    after_level = mean(vref, turn_off + LEVEL_AFTER[0], turn_off + LEVEL_AFTER[1])
    return RefreshRun(hold_current, charge, after_level - before, closes[1] - opens[0])


def limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows["tc"]["max"], rows["function"]["min"], rows["function"]["max"], \
        rows["mismatch"]["max"] * 1e-3, rows["mismatch"]["samples"]


def device_geometry(text, cell, name):
    for device in netlist.subcircuit(text, cell):
        if device.name == name:
            return netlist.geometry(device)
    raise BenchError(f"no device {name} in {cell}")


def run():
    env = environment()
    folder = pathlib.Path(env["dir"])
    cells_text = pathlib.Path(env["netlist"]).read_text()
    netlist.read_core(cells_text)
    for stale in [*folder.glob("*.txt"), *folder.glob("model_*.csv")]:
        stale.unlink()

    # block simulations
    simulate("devices", folder, env["header"], env["netlist"])
    simulate("loop", folder, env["header"], env["netlist"])
    held = value(folder, "loop_nominal.txt", "v(vbg)")
    simulate("hold", folder, env["header"], env["netlist"], f".param held={held:.6f}\n")
    simulate("whole", folder, env["header"], env["netlist"])
    simulate("refresh", folder, env["header"], env["netlist"])
    return evaluate(folder, float(env["temp"]), cells_text)


def evaluate(folder, celsius, cells_text):
    """Figures from the tables that the block runs left in folder."""
    core = netlist.read_core(cells_text)
    figures = {}

    # model parameters
    law = fit_diode(folder)
    strings = string_resistances(core, unit_resistances(folder))
    bandgap = Bandgap(law, core.q1_units, core.q2_units, strings)
    loop = table(folder, "loop_nominal.txt", ["v(vbg)", "v(xcore.top)", "v(xcore.a)", "v(xcore.b)", "v(xcore.c)",
                                              "offset", "v(xamp.sn)"])
    loop = {name: float(column[0]) for name, column in loop.items()}
    offset_points = {}
    loop_points = {}
    buffer_points = {}
    leakage_points = {}
    for point in (-20, 27, 85):
        row = table(folder, f"loop_{point}.txt", ["v(vbg)", "offset"])
        offset_points[point] = float(row["offset"][0])
        loop_points[point] = float(row["v(vbg)"][0])
        row = table(folder, f"hold_{point}.txt", ["offset", "leakage"])
        buffer_points[point] = float(row["offset"][0])
        leakage_points[point] = float(row["leakage"][0])
    ends = sorted(offset_points)

    def offset_at(t):
        return float(np.polyval(np.polyfit(ends, [offset_points[k] for k in ends], 2), t))

    def buffer_at(t):
        return float(np.polyval(np.polyfit(ends, [buffer_points[k] for k in ends], 2), t))

    buffer_offset = value(folder, "hold_nominal.txt", "offset")
    leakage = value(folder, "hold_nominal.txt", "leakage")
    capacitance = value(folder, "hold_capacitance.txt", "capacitance")
    hold_noise = value(folder, "loop_noise.txt", "onoise_total")
    filter_table = wrdata.read(folder / "loop_filter.txt", ["frequency", "filter_density"], rising="frequency",
                               min_rows=100)
    buffer_noise = value(folder, "hold_noise.txt", "onoise_total")
    for name, number in (("hold capacitance", capacitance), ("hold noise", hold_noise), ("buffer noise", buffer_noise)):
        if not number > 0:
            raise BenchError(f"{name} is {number}")

    # diode and ratio term at the corner
    point = bandgap.solve(celsius, loop["offset"])
    resistances = strings(celsius)
    kelvin = celsius + diode.ZERO_CELSIUS
    figures["is_unit_a"] = law.saturation
    figures["nf"] = law.emission
    figures["nf_tc_ppm"] = law.emission_tc * 1e6
    figures["ea_ev"] = law.gap
    figures["xti"] = law.xti
    figures["diode_residual_pct"] = law.residual * 100
    figures["units_q1"] = core.q1_units
    figures["units_q2"] = core.q2_units
    figures["r1_over_r2"] = resistances["r1b"] / resistances["r2"]
    figures["divider_gain"] = bandgap.divider_gain(celsius)
    figures["vbe_mv"] = point.a * 1e3
    figures["delta_vbe_mv"] = (point.a - point.c) * 1e3
    figures["ratio_mv"] = bandgap.ratio_term(celsius, loop["offset"]) * 1e3

    # emitter ratio that the transistors show, from their Vbe difference and branch currents
    i1 = (loop["v(xcore.top)"] - loop["v(xcore.a)"]) / resistances["r1a"]
    i2 = (loop["v(xcore.b)"] - loop["v(xcore.c)"]) / resistances["r2"]
    shown = diode.emitter_ratio(loop["v(xcore.a)"] - loop["v(xcore.c)"], kelvin, law.emission_at(kelvin)) * i2 / i1
    figures["emitter_ratio"] = shown
    figures["emitter_ratio_counted"] = core.q2_units / core.q1_units

    # offsets and their gain to vref
    offset_gain = bandgap.sensitivity(celsius, loop["offset"], "offset", 1e-4)
    figures["offset_uv"] = loop["offset"] * 1e6
    figures["offset_gain"] = offset_gain
    figures["buffer_offset_mv"] = buffer_offset * 1e3

    # held reference against the transistors
    vref_model = point.vbg + buffer_offset
    vref_transistor = transistor_vref(folder)
    figures["vref_model_v"] = vref_model
    figures["vref_transistor_v"] = vref_transistor
    figures["agree_mv"] = abs(vref_model - vref_transistor) * 1e3
    model_points = {t: bandgap.solve(t, offset_points[t]).vbg for t in ends}
    figures["loop_agree_mv"] = hold.worst_gap(model_points, {t: loop_points[t] for t in ends}) * 1e3

    # fine temperature sweep
    nominal = np.array([bandgap.solve(t, offset_at(t)).vbg + buffer_at(t) for t in SWEEP])
    figures["tc_ppm"] = spread.tc_box.box_tc_ppm(list(zip(SWEEP, nominal)))

    # hold node
    figures["hold_pf"] = capacitance * 1e12
    figures["leakage_fa"] = leakage * 1e15
    figures["droop_mv"] = hold.droop(leakage, capacitance, PERIOD) * 1e3
    figures["droop_85c_mv"] = hold.droop(leakage_points[85], capacitance, PERIOD) * 1e3
    figures["ktc_uv"] = hold.ktc(capacitance, celsius) * 1e6
    figures["hold_noise_estimate_mv"] = hold_noise * 1e3
    figures["buffer_noise_estimate_mv"] = buffer_noise * 1e3

    # 1000 refresh periods
    tau = hold.filter_tau(filter_table["frequency"], filter_table["filter_density"])
    kept = float(np.exp(-CLOSED / tau))
    figures["filter_tau_us"] = tau * 1e6
    figures["refresh_kept"] = kept
    periods = hold.refreshes(vref_model, hold_noise, hold.droop(leakage, capacitance, PERIOD), PERIODS, SEED, kept)
    figures["step_rms_mv"] = float(np.sqrt(np.mean(periods.steps ** 2))) * 1e3
    figures["step_max_mv"] = hold.largest_step(periods.steps) * 1e3
    figures["held_spread_mv"] = float(periods.held.max() - periods.held.min()) * 1e3

    # each setting of the refresh period
    run_refresh = refresh_run(folder)
    run_droop = hold.droop(leakage, capacitance, run_refresh.hold_time)
    settings = []
    figures["hold_current_ua"] = run_refresh.hold_current * 1e6
    figures["refresh_charge_pc"] = run_refresh.refresh_charge * 1e12
    figures["refresh_step_run_mv"] = run_refresh.step * 1e3
    for sample_period in period.periods():
        suffix = period.name(sample_period)
        droop = hold.droop(leakage, capacitance, sample_period)
        current = period.average_current(run_refresh.hold_current, run_refresh.refresh_charge, sample_period)
        step = period.refresh_step(run_refresh.step, run_droop, droop, kept)
        noise_steps = hold.refreshes(vref_model, hold_noise, droop, PERIODS, SEED, kept).steps
        figures[f"current_{suffix}_ua"] = current * 1e6
        figures[f"droop_{suffix}_mv"] = droop * 1e3
        figures[f"droop_85c_{suffix}_mv"] = hold.droop(leakage_points[85], capacitance, sample_period) * 1e3
        figures[f"refresh_step_{suffix}_mv"] = abs(step) * 1e3
        figures[f"step_rms_{suffix}_mv"] = float(np.sqrt(np.mean(noise_steps ** 2))) * 1e3
        settings.append((sample_period, *(figures[f"{figure}_{suffix}_{unit}"] for figure, unit in PERIOD_COLUMNS)))

    # mismatch
    terms = mismatch_terms(bandgap, core, cells_text, folder, loop, offset_at)
    index = int(np.argmin(np.abs(SWEEP - celsius)))
    tc_limit, low, high, sigma_limit, samples = limits()
    sigma = spread.level_sigma(terms, index)
    figures["sigma_mv"] = sigma * 1e3
    for group in ("npn", "strings", "amplifier", "buffer"):
        figures[f"sigma_{group}_mv"] = spread.level_sigma([t for t in terms if t.name.startswith(group)], index) * 1e3
    parts = spread.draw_parts(nominal, terms, PARTS, SEED)
    tcs = spread.box_tc(SWEEP, parts)
    figures["tc_mean_ppm"] = float(tcs.mean())
    figures["tc_sd_ppm"] = float(tcs.std())
    figures["tc_p99_ppm"] = float(np.percentile(tcs, 99))
    figures["yield_tc_pct"] = float((tcs <= tc_limit).mean()) * 100
    level = parts[:, index]
    figures["yield_function_pct"] = float(((level >= low) & (level <= high)).mean()) * 100
    figures["yield_mismatch_pct"] = spread.sigma_row_yield(sigma, sigma_limit, samples) * 100

    write_records(folder, nominal, loop_points, buffer_points, periods, level, tcs)
    with open(folder / "model_periods.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["period_ms"] + [f"{figure}_{unit}" for figure, unit in PERIOD_COLUMNS])
        out.writerows([f"{p * 1e3:g}"] + [f"{v:.6g}" for v in row] for p, *row in settings)
    return figures


def mismatch_terms(bandgap, core, cells_text, folder, loop, offset_at):
    """Each source of mismatch with its sigma and its effect on vref at every temperature of the sweep."""
    terms = []

    def curve(name, step):
        return np.array([bandgap.sensitivity(t, offset_at(t), name, step) for t in SWEEP])

    # npn array: each unit's area is an independent draw
    terms.append(spread.Term("npn q1", spread.NPN_AREA / np.sqrt(core.q1_units), curve("area1", 1e-3)))
    terms.append(spread.Term("npn q2", spread.NPN_AREA / np.sqrt(core.q2_units), curve("area2", 1e-3)))

    # strings: the units of one string average
    for name, network in core.strings.items():
        per_unit = np.mean([spread.RPPD_SHEET / np.sqrt(w * l * 1e-12) for _, _, (w, l) in network.units])
        terms.append(spread.Term(f"strings {name}", per_unit / np.sqrt(network.count()), curve(name, 1e-3)))

    # amplifier: pair fingers average on each side; the load's share from its simulated sensitivity
    gain = curve("offset", 1e-4)
    for side, fingers in core.pair.items():
        per_finger = [spread.pelgrom(spread.VT_PMOS, w, l) for w, l in fingers]
        sigma = np.sqrt(sum(s ** 2 for s in per_finger)) / len(fingers)
        terms.append(spread.Term(f"amplifier pair {side}", sigma, gain))
    nominal = loop["offset"]
    for case, device, resistor in (("load_diode", "xloadn", "xrsn"), ("load_output", "xloadp", "xrsp")):
        share = (value(folder, f"loop_{case}.txt", "offset") - nominal) / 1e-3
        sigma_vt = spread.pelgrom(spread.VT_NMOS, *device_geometry(cells_text, "pea_amp", device))
        w, l = device_geometry(cells_text, "pea_amp", resistor)
        # a degeneration resistor's error moves the load's source like a threshold does
        sigma_r = spread.RPPD_SHEET / np.sqrt(w * l * 1e-12) * loop["v(xamp.sn)"]
        terms.append(spread.Term(f"amplifier {device}", float(np.hypot(sigma_vt, sigma_r)), gain * share))

    # buffer: input pair and mirror, straight onto vref
    nominal = value(folder, "hold_nominal.txt", "offset")
    for device, coefficient in (("xna", spread.VT_NMOS), ("xnb", spread.VT_NMOS),
                                ("xpa", spread.VT_PMOS), ("xpb", spread.VT_PMOS)):
        share = (value(folder, f"hold_{device}.txt", "offset") - nominal) / 1e-3
        sigma = spread.pelgrom(coefficient, *device_geometry(cells_text, "pea_buf", device))
        terms.append(spread.Term(f"buffer {device}", sigma, np.full(len(SWEEP), share)))
    return terms


def write_records(folder, nominal, loop_points, buffer_points, periods, level, tcs):
    """Tables for the datasheet's plots, in the run's own folder."""
    with open(folder / "model_sweep.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["temperature_c", "vref_v"])
        out.writerows((f"{t:g}", f"{v:.7f}") for t, v in zip(SWEEP, nominal))
    with open(folder / "model_points.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["temperature_c", "vref_v"])
        out.writerows((t, f"{loop_points[t] + buffer_points[t]:.7f}") for t in sorted(loop_points))
    with open(folder / "model_refreshes.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["period", "held_v", "before_next_v"])
        out.writerows((k, f"{a:.7f}", f"{b:.7f}") for k, (a, b) in enumerate(zip(periods.held, periods.before)))
    with open(folder / "model_parts.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["vref_v", "tc_ppm"])
        out.writerows((f"{v:.6f}", f"{t:.3f}") for v, t in zip(level, tcs))


def main():
    try:
        figures = run()
    except (BenchError, ValueError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        if not np.isfinite(number):
            print(f"model: {name} is {number}", file=sys.stderr)
            return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
