"""Mismatch of the held reference, part by part over temperature, and the yield against the rows."""

from dataclasses import dataclass
import pathlib
import sys

import numpy as np
from scipy.stats import chi2

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import tc_box  # noqa: E402

# the kit's mismatch figures
NPN_AREA = 0.10          # of one npn13G2 instance's area, any Nx
RPPD_SHEET = 0.015e-6    # relative, times 1 m, over sqrt(W L): smm_rsh of 1.5 % um
VT_NMOS = 7e-9           # V m, sg13_hv_nmos threshold
VT_PMOS = 4.5e-9         # V m, sg13_hv_pmos threshold


def pelgrom(coefficient, width_um, length_um):
    return coefficient / np.sqrt(width_um * 1e-6 * length_um * 1e-6)


@dataclass
class Term:
    """One random variable: its sigma and the held reference's change per unit of it at each temperature."""
    name: str
    sigma: float
    sensitivity: np.ndarray

    def at(self, index):
        return self.sigma * self.sensitivity[index]


def level_sigma(terms, index):
    return float(np.sqrt(sum(term.at(index) ** 2 for term in terms)))


def draw_parts(nominal, terms, count, seed):
    """Held reference of count parts at each temperature of the nominal curve."""
    rng = np.random.default_rng(seed)
    parts = np.tile(np.asarray(nominal, float), (count, 1))
    for term in terms:
        parts += np.outer(rng.normal(0.0, term.sigma, count), term.sensitivity)
    return parts


def box_tc(temperatures, parts):
    return np.array([tc_box.box_tc_ppm(list(zip(temperatures, volts))) for volts in parts])


def sigma_row_yield(sigma, limit, samples):
    """Chance that a run of samples parts gives a sigma estimate within limit."""
    return float(chi2.cdf((samples - 1) * (limit / sigma) ** 2, samples - 1))
