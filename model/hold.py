"""The hold capacitor between refreshes: leakage droop, kT/C and the noise each opening freezes."""

from dataclasses import dataclass

import numpy as np

from model.diode import BOLTZMANN, ZERO_CELSIUS


def droop(leakage, capacitance, period):
    """Change of the held value over one period, in volts; positive leakage discharges the node."""
    if capacitance <= 0:
        raise ValueError(f"hold capacitance {capacitance:g} F")
    return leakage * period / capacitance


def ktc(capacitance, celsius):
    """rms kT/C noise in volts."""
    if capacitance <= 0:
        raise ValueError(f"hold capacitance {capacitance:g} F")
    return float(np.sqrt(BOLTZMANN * (celsius + ZERO_CELSIUS) / capacitance))


@dataclass
class Refreshes:
    held: np.ndarray
    before: np.ndarray
    steps: np.ndarray


def filter_tau(frequencies, densities):
    """Time constant of the hold filter, from its own noise density at the hold node.

    The density is flat below the filter's pole and falls as one pole above it, so the pole
    is where it has fallen by 3 dB from its value at 1 kHz.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    low = np.flatnonzero(frequencies >= 1e3)
    if low.size == 0 or densities[low[0]] <= 0:
        raise ValueError("no filter density at 1 kHz")
    corner = densities[low[0]] / np.sqrt(2)
    for index in range(low[0], len(frequencies) - 1):
        if densities[index] >= corner > densities[index + 1]:
            part = np.log(densities[index] / corner) / np.log(densities[index] / densities[index + 1])
            pole = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** part
            return float(1 / (2 * np.pi * pole))
    raise ValueError("the filter's density never falls by 3 dB")


def refreshes(level, noise_rms, droop_volts, periods, seed, kept=0.0):
    """Held value after each opening and just before the next.

    The switches close for too short a time to settle fully, so each opening keeps the
    fraction kept of the drooped old value and takes the rest from the core, with noise
    drawn so that the held value's own spread stays noise_rms.
    """
    if not 0 <= kept < 1:
        raise ValueError(f"kept fraction {kept}")
    draws = np.random.default_rng(seed).normal(0.0, noise_rms, periods)
    held = np.empty(periods)
    held[0] = level + draws[0]
    fresh = np.sqrt(1 - kept**2)
    for index in range(1, periods):
        held[index] = kept * (held[index - 1] - droop_volts) + (1 - kept) * level + fresh * draws[index]
    before = held - droop_volts
    steps = held[1:] - before[:-1]
    return Refreshes(held, before, steps)


def largest_step(steps):
    """The largest refresh step of either sign."""
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0:
        raise ValueError("no refresh steps")
    return float(np.abs(steps).max())


def worst_gap(model, transistors):
    """The largest difference of either sign between the model and the transistors, point by point."""
    if set(model) != set(transistors) or not model:
        raise ValueError(f"model points {sorted(model)} against transistor points {sorted(transistors)}")
    return max(abs(model[key] - transistors[key]) for key in model)
