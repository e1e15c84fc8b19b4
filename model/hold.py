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


def refreshes(level, noise_rms, droop_volts, periods, seed):
    """Held value after each opening and just before the next, each opening a fresh noise draw."""
    draws = np.random.default_rng(seed).normal(0.0, noise_rms, periods)
    held = level + draws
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
