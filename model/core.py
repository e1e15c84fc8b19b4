"""The bandgap core, Kuijk form with the output divider, as equations of its units."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model.diode import ZERO_CELSIUS


@dataclass(frozen=True)
class Point:
    vbg: float
    top: float
    a: float
    b: float
    c: float
    i1: float
    i2: float


class Bandgap:
    """vbg from the diode law, the unit counts and the string resistances.

    The amplifier holds a - b at its input offset. Q1 (n1 units) carries i1 through
    R1a from top to a, Q2 (n2 units) carries i2 through R1b and R2 from top, and Ra
    carries both branch currents and Rb's on to vbg:

        a = top - i1 R1a = Vbe(i1 / n1)
        b = top - i2 R1b = Vbe(i2 / n2) + i2 R2
        vbg = top + Ra (i1 + i2 + top / Rb)
    """

    def __init__(self, diode, n1, n2, resistances):
        self.diode = diode
        self.n1, self.n2 = n1, n2
        self.resistances = resistances

    def vbe(self, current, units, kelvin):
        return self.diode.vbe(current / units, kelvin)

    def solve(self, celsius, offset=0.0, area1=1.0, area2=1.0, scale=None):
        """Operating point; area1 and area2 scale the units' saturation current, scale each string."""
        kelvin = celsius + ZERO_CELSIUS
        r = dict(self.resistances(celsius))
        for name, factor in (scale or {}).items():
            r[name] *= factor
        n1, n2 = self.n1 * area1, self.n2 * area2

        # Q1's current sets a and top, the amplifier sets b, and R1b then carries i2,
        # which Q2 and R2 must take at b
        def branches(i1):
            a = self.vbe(i1, n1, kelvin)
            top = a + i1 * r["r1a"]
            b = a - offset
            i2 = (top - b) / r["r1b"]
            return a, top, b, i2

        def q2_mismatch(i1):
            _, _, b, i2 = branches(i1)
            return b - i2 * r["r2"] - self.vbe(i2, n2, kelvin)

        # A positive offset also has a root at starved currents, below the core's own: start
        # the search at the first decade above that root, and above the i2 > 0 bound.
        low = max(0.0, -offset / r["r1a"]) * (1 + 1e-9) + 1e-15
        high = 2.0 / r["r2"]
        while q2_mismatch(low) <= 0:
            low *= 10
            if low >= high:
                raise ValueError(f"no operating point of the core at {celsius} C with {offset:g} V of offset")
        i1 = brentq(q2_mismatch, low, high, xtol=1e-20, rtol=1e-14)
        a, top, b, i2 = branches(i1)
        vbg = top + r["ra"] * (i1 + i2 + top / r["rb"])
        return Point(vbg, top, a, b, self.vbe(i2, n2, kelvin), i1, i2)

    def divider_gain(self, celsius):
        r = self.resistances(celsius)
        return 1 + r["ra"] / r["rb"]

    def ratio_term(self, celsius, offset=0.0):
        """What the strings add above the divided Vbe: vbg - (1 + Ra/Rb) Vbe(Q1)."""
        point = self.solve(celsius, offset)
        return point.vbg - self.divider_gain(celsius) * point.a

    def sensitivity(self, celsius, offset, name, step):
        """d vbg / d variable, one-sided, for the variables that mismatch moves."""
        base = self.solve(celsius, offset).vbg
        if name == "offset":
            moved = self.solve(celsius, offset + step)
        elif name == "area1":
            moved = self.solve(celsius, offset, area1=np.exp(step))
        elif name == "area2":
            moved = self.solve(celsius, offset, area2=np.exp(step))
        else:
            moved = self.solve(celsius, offset, scale={name: 1 + step})
        return (moved.vbg - base) / step

