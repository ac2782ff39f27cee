"""Gardner's second-order charge-pump loop: series R-C filter, difference equations, D(z)."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class GardnerLoop:
    """Pump current icp into R in series with C, oscillator gain kvco in Hz/V."""

    icp: float
    kvco: float
    n: int
    fref: float
    r: float
    c: float

    @property
    def period(self):
        return 1.0 / self.fref

    @property
    def tau2(self):
        return self.r * self.c

    @property
    def gain(self):
        """K = Icp Kvco R / (2 pi N) with Kvco in rad/s/V, in 1/s."""
        return self.icp * (2.0 * math.pi * self.kvco) * self.r / (2.0 * math.pi * self.n)

    def open_loop_s(self):
        numerator = self.icp * self.kvco * np.array([self.r * self.c, 1.0])
        return numerator, np.array([self.n * self.c, 0.0, 0.0])

    def denominator(self):
        """D(z) = (z-1)^2 + K Ti (1 + Ti/tau2)(z-1) + K Ti^2/tau2, descending powers of z."""
        ti, k, tau2 = self.period, self.gain, self.tau2
        b = k * ti * (1.0 + ti / tau2)
        c = k * ti * ti / tau2
        return np.array([1.0, b - 2.0, 1.0 - b + c])

    def stability_limit(self):
        """Largest K with both roots of D(z) inside the unit circle, from D(-1) > 0."""
        ti = self.period
        return 4.0 / (ti * (2.0 + ti / self.tau2))

    def stability_margin(self):
        return self.stability_limit() / self.gain


def difference_equations(loop, phase_in):
    """Phase error phi_e[k] (rad) for a reference phase sequence phi_i[k] (rad).

    phi_o[k+1] = phi_o[k] + Kvco Ti {Vctrl[k] + Icp phi_e[k] / (2 pi) (Ti/C + R)}
    Vctrl[k+1] = Vctrl[k] + Icp Ti phi_e[k] / (2 pi C)
    """
    kvco = 2.0 * math.pi * loop.kvco
    ti = loop.period
    phase_out = 0.0
    vctrl = 0.0
    phase_in = np.asarray(phase_in, dtype=float)
    phase_error = np.empty_like(phase_in)
    for k, phase in enumerate(phase_in):
        phase_error[k] = phase - phase_out / loop.n
        pump = loop.icp * phase_error[k] / (2.0 * math.pi)
        phase_out = phase_out + kvco * ti * (vctrl + pump * (ti / loop.c + loop.r))
        vctrl = vctrl + pump * ti / loop.c
    return phase_error


def difference_matrix(loop):
    """Update matrix of (phi_o, Vctrl) for phi_i = 0, whose eigenvalues are the roots of D(z)."""
    kvco = 2.0 * math.pi * loop.kvco
    ti = loop.period
    pump = -loop.icp / (2.0 * math.pi * loop.n)
    return np.array([
        [1.0 + kvco * ti * pump * (ti / loop.c + loop.r), kvco * ti],
        [pump * ti / loop.c, 1.0],
    ])
