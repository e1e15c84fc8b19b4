import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "waveforms"
sys.path.insert(0, str(ROOT))

from model import bench, diode, hold, netlist, period, spread, wrdata  # noqa: E402
from model.core import Bandgap  # noqa: E402

# Saturation current of the prototype in "Super-β Bipolar Transistor Equivalent in CMOS
# Technology", section 3, Results and Discussions (its measured Gummel plot)
PAPER_IS = 2.3e-16

TEMPERATURES = (-20, 0, 27, 50, 85)


def synthetic_curves(law):
    vbe = np.arange(0.30, 1.0, 0.002)
    return [(t, vbe, law.current(vbe, t + diode.ZERO_CELSIUS)) for t in TEMPERATURES]


# diode fit

def test_synthetic_diode_returns_its_saturation_current():
    law = diode.DiodeLaw(PAPER_IS, 1.0, 0.0, 1.12, 3.0)
    fitted = diode.fit(synthetic_curves(law))
    assert fitted.saturation == pytest.approx(PAPER_IS, rel=1e-3)
    assert fitted.emission == pytest.approx(1.0, rel=1e-4)


def test_twice_the_saturation_current_is_seen():
    fitted = diode.fit(synthetic_curves(diode.DiodeLaw(2 * PAPER_IS, 1.0, 0.0, 1.12, 3.0)))
    assert fitted.saturation == pytest.approx(2 * PAPER_IS, rel=1e-3)


def test_emission_and_its_temperature_law_are_returned():
    law = diode.DiodeLaw(1.2e-17, 1.018, 1.5e-4, 1.056, 2.3)
    fitted = diode.fit(synthetic_curves(law))
    assert fitted.saturation == pytest.approx(1.2e-17, rel=1e-3)
    assert fitted.emission == pytest.approx(1.018, rel=1e-4)
    assert fitted.emission_tc == pytest.approx(1.5e-4, rel=1e-2)
    for t in TEMPERATURES:
        kelvin = t + diode.ZERO_CELSIUS
        assert fitted.vbe(1e-7, kelvin) == pytest.approx(law.vbe(1e-7, kelvin), abs=20e-6)


def test_a_curve_that_is_no_diode_fails():
    law = diode.DiodeLaw(PAPER_IS, 1.0, 0.0, 1.12, 3.0)
    curves = synthetic_curves(law)
    t, vbe, current = curves[2]
    curves[2] = (t, vbe, current * (1 + 0.5 * np.sin(vbe * 200)))
    with pytest.raises(ValueError):
        diode.fit(curves)


def test_one_temperature_is_not_a_temperature_law():
    law = diode.DiodeLaw(PAPER_IS, 1.0, 0.0, 1.12, 3.0)
    with pytest.raises(ValueError):
        diode.fit(synthetic_curves(law)[2:3] * 3)


# emitter ratio from delta Vbe

@pytest.mark.parametrize("celsius", [27, 85])
def test_delta_vbe_at_six_returns_six(celsius):
    law = diode.DiodeLaw(1.2e-17, 1.02, 1.5e-4, 1.056, 2.3)
    kelvin = celsius + diode.ZERO_CELSIUS
    delta = law.vbe(1e-7, kelvin) - law.vbe(1e-7 / 6, kelvin)
    ratio = diode.emitter_ratio(delta, kelvin, law.emission_at(kelvin))
    assert ratio == pytest.approx(6, rel=1e-9)
    assert abs(ratio - 3) > 1 and abs(ratio - 12) > 1


def resistances(celsius):
    return {"r1a": 26650.0, "r1b": 26650.0, "r2": 5200.0, "ra": 7500.0, "rb": 67500.0}


def test_core_at_six_units_shows_six():
    law = diode.DiodeLaw(1.2e-17, 1.02, 1.5e-4, 1.056, 2.3)
    point = Bandgap(law, 1, 6, resistances).solve(27.0)
    kelvin = 27.0 + diode.ZERO_CELSIUS
    shown = diode.emitter_ratio(point.a - point.c, kelvin, law.emission_at(kelvin)) * point.i2 / point.i1
    assert shown == pytest.approx(6, rel=1e-6)


# core equations

def test_core_meets_its_equations_without_offset():
    law = diode.DiodeLaw(1.2e-17, 1.018, 0.0, 1.056, 2.3)
    point = Bandgap(law, 64, 512, resistances).solve(27.0)
    kelvin = 27.0 + diode.ZERO_CELSIUS
    current = 1.018 * diode.thermal_voltage(kelvin) * np.log(8) / 5200.0
    assert point.i1 == pytest.approx(current, rel=1e-9)
    assert point.i2 == pytest.approx(current, rel=1e-9)
    top = law.vbe(current / 64, kelvin) + current * 26650.0
    assert point.top == pytest.approx(top, abs=1e-9)
    assert point.vbg == pytest.approx(top + 7500.0 * (2 * current + top / 67500.0), abs=1e-9)


def test_positive_offset_lowers_vbg_by_the_loop_gain():
    law = diode.DiodeLaw(1.2e-17, 1.018, 0.0, 1.056, 2.3)
    core = Bandgap(law, 64, 512, resistances)
    gain = core.sensitivity(27.0, 0.0, "offset", 1e-5)
    low, high = core.solve(27.0, -1e-3).vbg, core.solve(27.0, 1e-3).vbg
    assert low > high
    assert (high - low) / 2e-3 == pytest.approx(gain, rel=1e-2)
    assert -14 < gain < -9


def test_shorter_r2_raises_the_ratio_term():
    law = diode.DiodeLaw(1.2e-17, 1.018, 0.0, 1.056, 2.3)
    core = Bandgap(law, 64, 512, resistances)
    short = Bandgap(law, 64, 512, lambda t: dict(resistances(t), r2=5200.0 * 7 / 8))
    assert short.ratio_term(27.0) == pytest.approx(core.ratio_term(27.0) * 8 / 7, rel=1e-2)


# strings from a netlist

SMALL_CORE = """* a small core
.subckt pea_core vbg vss tail dp dn
X1 a a vss vss npn13G2 Nx=1 selft=0
X2 c c vss vss npn13G2 Nx=1 selft=0
X3 c c vss vss npn13G2 Nx=1 selft=0
X4 vss vss vss vss npn13G2 Nx=1 selft=0
X5 top n1 vss rppd w=4u l=9.8u b=0
X6 n1 a vss rppd w=4u l=9.8u b=0
X7 top b vss rppd w=4u l=9.8u b=0
+
X8 b n2 vss rppd w=4u l=9.8u b=0
X9 n2 n3 vss rppd w=4u l=9.8u b=0
X10 n3 c vss rppd w=4u l=9.8u b=0
X11 vbg top vss rppd w=4u l=0.117m b=0
X12 top vss vss rppd w=4u l=117u b=0
X13 vss vss vss rppd w=4u l=9.8u b=0
X14 dp a tail tail sg13_hv_pmos w=56u l=7u
X15 tail b dn tail sg13_hv_pmos w=56u l=7u
.ends pea_core
"""

OHMS = {(4.0, 9.8): 650.0, (4.0, 117.0): 7500.0}


def test_units_and_strings_are_counted():
    core = netlist.read_core(SMALL_CORE)
    assert (core.q1_units, core.q2_units) == (1, 2)
    counts = {name: network.count() for name, network in core.strings.items()}
    assert counts == {"r1a": 2, "r1b": 1, "r2": 3, "ra": 1, "rb": 1}
    assert core.strings["r2"].resistance(OHMS) == pytest.approx(1950.0)
    assert core.strings["ra"].resistance(OHMS) == pytest.approx(7500.0)
    assert len(core.pair["a"]) == 1 and len(core.pair["b"]) == 1


def test_strapped_unit_leaves_the_string():
    strapped = SMALL_CORE.replace("X9 n2 n3 vss", "X9 n3 n3 vss").replace("X8 b n2", "X8 b n3")
    core = netlist.read_core(strapped)
    assert core.strings["r2"].count() == 2
    assert core.strings["r2"].resistance(OHMS) == pytest.approx(1300.0)


def test_parallel_units_halve():
    doubled = SMALL_CORE.replace(".ends", "X16 vbg top vss rppd w=4u l=117u b=0\n.ends")
    assert netlist.read_core(doubled).strings["ra"].resistance(OHMS) == pytest.approx(3750.0)


def test_units_joining_three_nets_fail():
    with pytest.raises(ValueError):
        netlist.read_core(SMALL_CORE.replace("X10 n3 c vss", "X10 n3 top vss"))


def test_npn_off_the_core_nets_fails():
    with pytest.raises(ValueError):
        netlist.read_core(SMALL_CORE.replace("X3 c c vss", "X3 top top vss"))


# hold node

def test_droop_of_one_femtoamp():
    assert hold.droop(1e-15, 4e-12, 500e-6) == pytest.approx(0.125e-6)
    assert hold.droop(-1e-15, 4e-12, 500e-6) == pytest.approx(-0.125e-6)
    assert hold.droop(1e-15, 2e-12, 500e-6) == pytest.approx(0.25e-6)


def test_ktc_on_four_picofarad():
    assert hold.ktc(4e-12, 27.0) == pytest.approx(32.2e-6, rel=1e-2)


def test_refresh_steps_are_droop_without_noise():
    periods = hold.refreshes(1.16, 0.0, 2e-6, 10, seed=1)
    assert np.allclose(periods.steps, 2e-6)
    assert np.allclose(periods.before, 1.16 - 2e-6)


def test_refresh_noise_is_a_fresh_draw_each_period():
    periods = hold.refreshes(1.16, 1e-3, 0.0, 20000, seed=1)
    assert periods.held.std() == pytest.approx(1e-3, rel=0.03)
    assert np.sqrt(np.mean(periods.steps ** 2)) == pytest.approx(np.sqrt(2) * 1e-3, rel=0.03)
    again = hold.refreshes(1.16, 1e-3, 0.0, 20000, seed=1)
    assert np.array_equal(periods.held, again.held)


def test_partial_refresh_keeps_the_spread_and_shrinks_the_steps():
    periods = hold.refreshes(1.16, 1e-3, 0.0, 20000, seed=1, kept=0.5)
    assert periods.held.std() == pytest.approx(1e-3, rel=0.03)
    assert np.sqrt(np.mean(periods.steps ** 2)) == pytest.approx(1e-3, rel=0.03)


def test_partial_refresh_steps_settle_to_the_droop():
    periods = hold.refreshes(1.16, 0.0, 2e-6, 60, seed=1, kept=0.5)
    assert periods.steps[0] == pytest.approx(1e-6)
    assert periods.steps[-1] == pytest.approx(2e-6)
    assert periods.held[-1] == pytest.approx(1.16 - 2e-6)


@pytest.mark.parametrize("kept", [-0.1, 1.0])
def test_kept_fraction_outside_its_range_fails(kept):
    with pytest.raises(ValueError):
        hold.refreshes(1.16, 1e-3, 0.0, 10, seed=1, kept=kept)


def test_filter_tau_of_one_pole():
    frequencies = np.logspace(1, 9, 161)
    densities = 50e-9 / np.sqrt(1 + (frequencies / 300e3) ** 2)
    assert hold.filter_tau(frequencies, densities) == pytest.approx(1 / (2 * np.pi * 300e3), rel=1e-2)


def test_filter_density_without_a_pole_fails():
    frequencies = np.logspace(1, 9, 161)
    with pytest.raises(ValueError):
        hold.filter_tau(frequencies, np.full(frequencies.size, 50e-9))


@pytest.mark.parametrize("steps", [[0.1e-3, -0.4e-3, 0.2e-3], [0.2e-3, -0.4e-3, 0.1e-3],
                                   [-0.1e-3, 0.4e-3, -0.2e-3]])
def test_largest_step_of_either_sign_in_either_order(steps):
    assert hold.largest_step(steps) == pytest.approx(0.4e-3)


def test_no_steps_fail():
    with pytest.raises(ValueError):
        hold.largest_step([])


@pytest.mark.parametrize("order", [[-20, 27, 85], [85, 27, -20]])
def test_worst_gap_in_either_order(order):
    model = {-20: 1.1600, 27: 1.1610, 85: 1.1590}
    transistors = {-20: 1.1603, 27: 1.1609, 85: 1.1597}
    gap = hold.worst_gap({t: model[t] for t in order}, {t: transistors[t] for t in order})
    assert gap == pytest.approx(0.7e-3)
    assert hold.worst_gap(transistors, model) == pytest.approx(0.7e-3)


def test_worst_gap_needs_the_same_points():
    with pytest.raises(ValueError):
        hold.worst_gap({27: 1.16, 85: 1.16}, {27: 1.16})
    with pytest.raises(ValueError):
        hold.worst_gap({}, {})


# refresh period

def test_settings_run_from_500us_to_4ms():
    periods = period.periods()
    assert periods == pytest.approx([500e-6, 1e-3, 2e-3, 4e-3])
    assert [period.name(p) for p in periods] == ["500us", "1ms", "2ms", "4ms"]


def test_refresh_charge_spreads_over_the_period():
    assert period.average_current(2.5e-6, 480e-12, 500e-6) == pytest.approx(3.46e-6)
    shares = [period.average_current(2.5e-6, 480e-12, p) - 2.5e-6 for p in period.periods()]
    assert shares == pytest.approx([0.96e-6, 0.48e-6, 0.24e-6, 0.12e-6])


def test_no_period_fails():
    with pytest.raises(ValueError):
        period.average_current(2.5e-6, 480e-12, 0.0)


def test_refresh_step_takes_what_the_refresh_does_not_keep_of_the_droop():
    assert period.refresh_step(0.1e-3, 0.0, 1e-3, kept=0.2) == pytest.approx(0.9e-3)
    assert period.refresh_step(-0.1e-3, 0.0, 1e-3, kept=0.2) == pytest.approx(0.7e-3)
    assert period.refresh_step(0.1e-3, 0.0, 1e-3, kept=0.0) == pytest.approx(1.1e-3)


def test_refresh_step_at_the_run_droop_is_the_run_step():
    assert period.refresh_step(0.25e-3, 2e-6, 2e-6, kept=0.16) == pytest.approx(0.25e-3)


def test_refresh_step_meets_a_partial_refresh_of_the_drooped_value():
    level, first, droop, kept = 1.16, 1.1603, 1e-3, 0.3
    step = period.refresh_step((1 - kept) * (level - first), 0.0, droop, kept)
    held = kept * (first - droop) + (1 - kept) * level
    assert held - (first - droop) == pytest.approx(step)


@pytest.mark.parametrize("kept", [-0.1, 1.0])
def test_refresh_step_with_kept_outside_its_range_fails(kept):
    with pytest.raises(ValueError):
        period.refresh_step(0.0, 0.0, 1e-3, kept)


def refresh_table(path, hold_current=2.5e-6, late=0.0):
    time = np.arange(0, 38.001e-6, 10e-9)
    core = ((time > 8e-6) & (time <= 11.5e-6)) | ((time > 26e-6) & (time <= 30e-6))
    switches = ((time > 8e-6) & (time <= 11e-6)) | ((time > 28.5e-6) & (time <= 29.5e-6))
    supply = hold_current + 100e-6 * core + late * (time > 36.5e-6)
    vref = np.where(time > 29.5e-6, 1.1603, 1.16)
    rows = [" time v(vref) v(xdut.core_on_hv) v(xdut.samp_hv) supply"]
    rows += [f"{t:.6e} {v:.7f} {3.3 * c:.3f} {3.3 * s:.3f} {i:.6e}"
             for t, v, c, s, i in zip(time, vref, core, switches, supply)]
    (path / "refresh.txt").write_text("\n".join(rows) + "\n")
    return path


def test_refresh_run_returns_its_hold_current_charge_and_step(tmp_path):
    run = bench.refresh_run(refresh_table(tmp_path))
    assert run.hold_current == pytest.approx(2.5e-6)
    assert run.refresh_charge == pytest.approx(400e-12, rel=1e-2)
    assert run.step == pytest.approx(0.3e-3)
    assert run.hold_time == pytest.approx(17.5e-6, abs=20e-9)


def test_current_not_back_at_the_hold_level_before_the_end_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="back at the hold level"):
        bench.refresh_run(refresh_table(tmp_path, late=1e-6))


def test_refresh_run_without_its_refresh_fails(tmp_path):
    refresh_table(tmp_path)
    lines = (tmp_path / "refresh.txt").read_text().splitlines()
    (tmp_path / "refresh.txt").write_text("\n".join(lines[:2500]) + "\n")
    with pytest.raises(bench.BenchError, match="not two of each"):
        bench.refresh_run(tmp_path)


# spread

def test_ptat_spread_reaches_the_tc_of_each_part():
    temperatures = np.arange(-20, 86, 1.0)
    flat = np.full(len(temperatures), 1.2)
    slope = spread.Term("ptat", 1.0, 1.2e-6 * 20 * (temperatures - 27))
    parts = spread.draw_parts(flat, [slope], 4000, seed=1)
    tcs = spread.box_tc(temperatures, parts)
    # |N(0, 20)| has mean 20 sqrt(2/pi)
    assert tcs.mean() == pytest.approx(20 * np.sqrt(2 / np.pi), rel=0.05)


def test_box_tc_of_parts_in_both_orders():
    temperatures = np.arange(-20, 86, 1.0)
    rising = 1.2 * (1 + 30e-6 * (temperatures - 27))
    parts = np.vstack([rising, rising[::-1]])
    assert spread.box_tc(temperatures, parts) == pytest.approx([30, 30], rel=1e-2)
    assert spread.box_tc(temperatures[::-1], parts) == pytest.approx([30, 30], rel=1e-2)


def test_sigma_row_yield():
    assert spread.sigma_row_yield(4e-3, 10e-3, 30) == pytest.approx(1.0)
    assert spread.sigma_row_yield(10e-3, 10e-3, 30) == pytest.approx(0.53, abs=0.02)
    assert spread.sigma_row_yield(20e-3, 10e-3, 30) < 1e-4


def test_pelgrom():
    assert spread.pelgrom(7e-9, 14.0, 14.0) == pytest.approx(0.5e-3)


# garbled waveforms

COLUMNS = ["v(vref)", "v(xdut.vhold)", "v(xdut.vbg)"]


def case_lines():
    return (CASES / "tracking.txt").read_text().splitlines(keepends=True)


def test_good_waveform_reads_and_averages(tmp_path):
    wave = wrdata.read(CASES / "tracking.txt", COLUMNS, rising="time")
    assert wave["time"][-1] == pytest.approx(14e-6)
    assert wave["v(xdut.vbg)"][-1] == pytest.approx(1.160108)
    assert wave["v(vref)"][-1] == pytest.approx(1.160217)
    (tmp_path / "whole.txt").write_text((CASES / "tracking.txt").read_text())
    assert bench.transistor_vref(tmp_path) == pytest.approx(1.160217, abs=1e-9)


def garbled(tmp_path, lines):
    (tmp_path / "whole.txt").write_text("".join(lines))
    return tmp_path


def test_truncated_waveform_fails(tmp_path):
    text = (CASES / "tracking.txt").read_text()
    folder = garbled(tmp_path, [text[:-40]])
    with pytest.raises(wrdata.WaveformError, match="cut or garbled"):
        bench.transistor_vref(folder)


def test_empty_waveform_fails(tmp_path):
    with pytest.raises(wrdata.WaveformError, match="empty"):
        bench.transistor_vref(garbled(tmp_path, []))


def test_header_only_fails(tmp_path):
    with pytest.raises(wrdata.WaveformError, match="data rows"):
        bench.transistor_vref(garbled(tmp_path, case_lines()[:1]))


def test_missing_column_fails(tmp_path):
    lines = case_lines()
    lines[0] = lines[0].replace("v(vref)", "v(vout)")
    with pytest.raises(wrdata.WaveformError, match="no column v\\(vref\\)"):
        bench.transistor_vref(garbled(tmp_path, lines))


def test_nan_fails(tmp_path):
    lines = case_lines()
    fields = lines[15].split()
    fields[1] = "nan"
    lines[15] = " ".join(fields) + "\n"
    with pytest.raises(wrdata.WaveformError, match="v\\(vref\\) is nan"):
        bench.transistor_vref(garbled(tmp_path, lines))


def test_time_running_backwards_fails(tmp_path):
    lines = case_lines()
    lines[15], lines[16] = lines[16], lines[15]
    with pytest.raises(wrdata.WaveformError, match="time runs backwards"):
        bench.transistor_vref(garbled(tmp_path, lines))


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.WaveformError, match="cannot be read"):
        bench.transistor_vref(tmp_path)


def test_columns_are_taken_by_name(tmp_path):
    path = tmp_path / "swapped.txt"
    path.write_text(" time v(b) v(a)\n 0 2.0 1.0\n 1e-6 2.5 1.5\n")
    wave = wrdata.read(path, ["v(a)", "v(b)"], rising="time")
    assert list(wave["v(a)"]) == [1.0, 1.5]
    assert list(wave["v(b)"]) == [2.0, 2.5]


def test_run_ending_early_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="ends at"):
        bench.transistor_vref(garbled(tmp_path, case_lines()[:-4]))


def test_unsettled_vref_fails(tmp_path):
    lines = case_lines()
    fields = lines[-1].split()
    fields[1] = f"{float(fields[1]) + 0.5e-3:.10e}"
    lines[-1] = " ".join(fields) + "\n"
    with pytest.raises(bench.BenchError, match="moved"):
        bench.transistor_vref(garbled(tmp_path, lines))


def test_garbled_table_gives_no_figure(tmp_path, monkeypatch, capsys):
    def broken():
        return {"agree_mv": bench.transistor_vref(garbled(tmp_path, case_lines()[:-8] + ["1.3e-05 1.16\n"]))}
    monkeypatch.setattr(bench, "run", broken)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "fields" in captured.err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert capsys.readouterr().out == ""
