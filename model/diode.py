"""Diode law of one diode-connected npn13G2 unit, fitted to simulated current against Vbe."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# the kit's model cards take their parameters at 27 C
REFERENCE = 27.0 + ZERO_CELSIUS

# fit window, one unit: the core runs Q2 near 20 nA and Q1 near 0.2 uA a unit
WINDOW = (5e-9, 5e-7)
MAX_RESIDUAL = 0.01


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


@dataclass(frozen=True)
class DiodeLaw:
    saturation: float
    emission: float
    emission_tc: float
    gap: float
    xti: float
    residual: float = 0.0

    def emission_at(self, kelvin):
        return self.emission * (1 + self.emission_tc * (kelvin - REFERENCE))

    def log_saturation(self, kelvin):
        n = self.emission_at(kelvin)
        return (np.log(self.saturation) + self.xti / n * np.log(kelvin / REFERENCE)
                - self.gap / (n * thermal_voltage(kelvin)) * (1 - kelvin / REFERENCE))

    def current(self, vbe, kelvin):
        n = self.emission_at(kelvin)
        return np.exp(self.log_saturation(kelvin) + vbe / (n * thermal_voltage(kelvin)))

    def vbe(self, current, kelvin):
        n = self.emission_at(kelvin)
        return n * thermal_voltage(kelvin) * (np.log(current) - self.log_saturation(kelvin))


def emitter_ratio(delta_vbe, kelvin, emission):
    """Ratio of emitter areas that gives delta_vbe between two equal currents."""
    return float(np.exp(delta_vbe / (emission * thermal_voltage(kelvin))))


def fit(curves, window=WINDOW):
    """DiodeLaw from curves of (celsius, vbe, current), three temperatures at least."""
    vbe, current, kelvin = [], [], []
    for celsius, volts, amps in curves:
        volts, amps = np.asarray(volts, float), np.asarray(amps, float)
        inside = (amps > window[0]) & (amps < window[1])
        if inside.sum() < 5:
            raise ValueError(f"{inside.sum()} points between {window[0]:g} and {window[1]:g} A at {celsius} C, need 5")
        vbe.append(volts[inside])
        current.append(amps[inside])
        kelvin.append(np.full(inside.sum(), celsius + ZERO_CELSIUS))
    if len({round(k[0], 3) for k in kelvin}) < 3:
        raise ValueError("the temperature law needs curves at three temperatures at least")
    vbe, current, kelvin = map(np.concatenate, (vbe, current, kelvin))

    # start from the slope and intercept of the curve nearest the reference
    nearest = np.abs(kelvin - REFERENCE) == np.abs(kelvin - REFERENCE).min()
    slope, intercept = np.polyfit(vbe[nearest], np.log(current[nearest]), 1)
    start_emission = 1 / (slope * thermal_voltage(kelvin[nearest][0]))

    def residual(p):
        law = DiodeLaw(np.exp(p[0]), p[1], p[2] * 1e-4, p[3], p[4])
        return np.log(law.current(vbe, kelvin)) - np.log(current)

    start = [intercept, start_emission, 0.0, 1.1, 3.0]
    solution = least_squares(residual, start, x_scale=[1.0, 0.01, 1.0, 0.1, 1.0])
    worst = float(np.abs(solution.fun).max())
    if not solution.success or worst > MAX_RESIDUAL:
        raise ValueError(f"the diode law leaves {worst:.3g} of ln(current) unexplained, more than {MAX_RESIDUAL}")
    p = solution.x
    return DiodeLaw(float(np.exp(p[0])), float(p[1]), float(p[2] * 1e-4), float(p[3]), float(p[4]), worst)
