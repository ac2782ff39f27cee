"""Third-order charge-pump loop in the z domain, by impulse sampling of P(s)."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import linalg, optimize, signal

# The time-domain loop is served from here as well as from model.transient.
from model.transient import network_matrices, simulate_loop, simulate_step, state_space_step  # noqa: F401


@dataclass(frozen=True)
class LoopParams:
    """Loop parameters in SI units, with the oscillator gain kvco in Hz/V."""

    icp: float
    kvco: float
    n: int
    fref: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "fref", "r1", "c1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive and finite, got {value!r}")

    @property
    def period(self):
        return 1.0 / self.fref

    def with_gain(self, factor):
        return replace(self, icp=self.icp * factor)

    def open_loop_s(self):
        return open_loop_s(self)


NOMINAL = LoopParams(icp=37.5e-6, kvco=400e6, n=25, fref=40e6,
                     r1=14e3, c1=80e-12, c2=2e-12, r3=10e3, c3=1e-12)


def _trim(coefficients):
    trimmed = np.trim_zeros(np.atleast_1d(np.asarray(coefficients, dtype=float)), "f")
    if trimmed.size == 0:
        raise ValueError("polynomial is identically zero")
    return trimmed


def filter_impedance(params):
    """Transimpedance from pump current at cp to vctrl, descending powers of s."""
    r1, c1, c2, r3, c3 = params.r1, params.c1, params.c2, params.r3, params.c3
    numerator = np.array([r1 * c1, 1.0])
    charge = np.array([r1 * r3 * c1 * c2 * c3,
                       r3 * c3 * (c1 + c2) + r1 * c1 * (c2 + c3),
                       c1 + c2 + c3])
    return numerator, np.polymul(_trim(charge), [1.0, 0.0])


def impedance(params, s):
    numerator, denominator = filter_impedance(params)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def open_loop_s(params):
    """P(s) = Kd Z(s) Kvco / (s N), with Kd Kvco = icp kvco for kvco in Hz/V."""
    numerator, denominator = filter_impedance(params)
    return params.icp * params.kvco * numerator, params.n * np.polymul(denominator, [1.0, 0.0])


# Sampled open-loop gain

@dataclass(frozen=True)
class SampledGain:
    """G(z) = Ti sum over k >= 1 of h(k Ti) z^-k, h the impulse response of P(s).

    The sum starts at k = 1, which is Gardner's initial condition (divided phase
    zero at the sample that carries the impulse). integrators[j - 1] is the
    coefficient of 1/s^j in P(s), and residues and poles are its simple poles.
    """

    period: float
    integrators: tuple
    residues: tuple
    poles: tuple

    def __call__(self, z):
        z = np.asarray(z, dtype=complex)
        ti = self.period
        total = np.zeros_like(z)
        for order, coefficient in enumerate(self.integrators, start=1):
            total = total + coefficient * _integrator_sum(order, z, ti)
        for residue, pole in zip(self.residues, self.poles):
            sample_pole = np.exp(pole * ti)
            total = total + residue * sample_pole / (z - sample_pole)
        return ti * total

    def polynomials(self):
        """(numerator, denominator) of G(z) in descending powers of z."""
        ti = self.period
        order_at_one = len(self.integrators)
        sample_poles = [np.exp(pole * ti) for pole in self.poles]

        def product(roots):
            return np.atleast_1d(np.poly(roots)) if len(roots) else np.array([1.0])

        denominator = product([1.0] * order_at_one + sample_poles)
        numerator = np.zeros(1, dtype=complex)
        for order, coefficient in enumerate(self.integrators, start=1):
            term = _integrator_numerator(order, ti)
            rest = product([1.0] * (order_at_one - order) + sample_poles)
            numerator = np.polyadd(numerator, coefficient * np.polymul(term, rest))
        for index, residue in enumerate(self.residues):
            others = sample_poles[:index] + sample_poles[index + 1:]
            rest = product([1.0] * order_at_one + others)
            numerator = np.polyadd(numerator, residue * sample_poles[index] * rest)
        return _real(ti * numerator), _real(denominator)

    def closed_loop_poles(self, factor=1.0):
        numerator, denominator = self.polynomials()
        return np.roots(np.polyadd(denominator, factor * numerator))


def _integrator_sum(order, z, ti):
    if order == 1:
        return 1.0 / (z - 1.0)
    if order == 2:
        return ti * z / (z - 1.0) ** 2
    if order == 3:
        return ti * ti * z * (z + 1.0) / (2.0 * (z - 1.0) ** 3)
    raise ValueError(f"integrator of order {order} is not supported")


def _integrator_numerator(order, ti):
    return {1: np.array([1.0]),
            2: np.array([ti, 0.0]),
            3: np.array([ti * ti / 2.0, ti * ti / 2.0, 0.0])}[order]


def _real(polynomial):
    polynomial = np.asarray(polynomial)
    scale = max(np.max(np.abs(polynomial)), 1e-300)
    if np.max(np.abs(polynomial.imag)) > 1e-9 * scale:
        raise ValueError("complex poles did not pair up into a real polynomial")
    return polynomial.real.copy()


def impulse_invariant(numerator, denominator, period):
    """Gardner's G(z) from P(s) by partial fractions, in closed form."""
    numerator = _trim(numerator)
    denominator = _trim(denominator)
    if numerator.size >= denominator.size:
        raise ValueError("P(s) must be strictly proper")

    order_at_zero = 0
    while denominator[-1 - order_at_zero] == 0.0:
        order_at_zero += 1
    if order_at_zero > 3:
        raise ValueError("more than three integrators in P(s)")
    rest = denominator[:denominator.size - order_at_zero]

    # Taylor series of numerator / rest at s = 0
    numerator_up = numerator[::-1]
    rest_up = rest[::-1]
    taylor = []
    for j in range(order_at_zero):
        value = numerator_up[j] if j < numerator_up.size else 0.0
        for i in range(1, min(j, rest_up.size - 1) + 1):
            value -= rest_up[i] * taylor[j - i]
        taylor.append(value / rest_up[0])
    integrators = tuple(float(taylor[order_at_zero - j]) for j in range(1, order_at_zero + 1))

    poles = np.roots(rest) if rest.size > 1 else np.array([])
    for i in range(poles.size):
        for j in range(i + 1, poles.size):
            if abs(poles[i] - poles[j]) <= 1e-9 * max(abs(poles[i]), abs(poles[j])):
                raise ValueError("P(s) has repeated poles away from s = 0")
    slope = np.polyder(rest) if rest.size > 1 else np.array([0.0])
    residues = tuple(np.polyval(numerator, pole) / (pole ** order_at_zero * np.polyval(slope, pole))
                     for pole in poles)
    return SampledGain(float(period), integrators, residues, tuple(poles))


def sampled_open_loop(loop):
    if isinstance(loop, SampledGain):
        return loop
    return impulse_invariant(*loop.open_loop_s(), loop.period)


# Exact discretisation of the filter network

def state_space_open_loop(params):
    """G(z) as (numerator, denominator) from the network's matrix exponential.

    The pump charge for one radian of phase error, icp Ti / (2 pi), lands on C2 at
    the sample, and the divided phase is read just before the next impulse.
    """
    a, per_ampere, _ = network_matrices(params)
    ti = params.period
    transition = linalg.expm(a * ti)
    kick = per_ampere * params.icp * ti / (2.0 * math.pi)
    output = np.array([[0.0, 0.0, 0.0, 2.0 * math.pi]])
    numerator, denominator = signal.ss2tf(transition, (transition @ kick)[:, None], output, [[0.0]])
    return _trim(np.trim_zeros(numerator[0], "f")), denominator


# Closed loop on the unit circle

def closed_loop(loop, frequency):
    """Reference phase to output phase over N, G / (1 + G), at z = exp(j 2 pi f Ti)."""
    gain = sampled_open_loop(loop)
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) * gain.period)
    value = gain(z)
    return value / (1.0 + value)


def is_stable(loop, factor=1.0):
    return bool(np.max(np.abs(sampled_open_loop(loop).closed_loop_poles(factor))) < 1.0)


def bandwidth_and_peaking(loop):
    """-3 dB bandwidth (Hz) and peaking (dB) of the sampled closed loop."""
    gain = sampled_open_loop(loop)
    if not is_stable(gain):
        raise ValueError("closed loop is unstable, so it has no bandwidth")
    nyquist = 0.5 / gain.period
    return response_figures(lambda f: np.abs(closed_loop(gain, f)), nyquist * 2e-6, nyquist)


def response_figures(magnitude, f_low, f_high, points=4001):
    """Bandwidth and peaking of a low-pass magnitude response between two frequencies."""
    frequency = np.geomspace(f_low, f_high, points)
    values = magnitude(frequency)
    if not np.all(np.isfinite(values)):
        raise ValueError("closed-loop response is not finite")

    top = int(np.argmax(values))
    peak = values[top]
    if 0 < top < points - 1:
        result = optimize.minimize_scalar(lambda x: -magnitude(np.exp(x)),
                                          bounds=(math.log(frequency[top - 1]), math.log(frequency[top + 1])),
                                          method="bounded", options={"xatol": 1e-9})
        peak = max(peak, -result.fun)

    corner = 1.0 / math.sqrt(2.0)
    below = np.nonzero(values[top:] < corner)[0]
    if below.size == 0:
        raise ValueError("closed loop stays above -3 dB up to the end of the search")
    j = top + int(below[0])
    bandwidth = optimize.brentq(lambda f: magnitude(f) - corner, frequency[j - 1], frequency[j],
                                xtol=1e-9 * frequency[j])
    return float(bandwidth), float(20.0 * math.log10(max(peak, 1e-300)))


# Stability margin in loop gain

def _gain_crossings(gain):
    """Loop-gain factors at which a closed-loop pole sits on the unit circle."""
    def imaginary(theta):
        return float(np.imag(gain(np.exp(1j * theta))))

    theta = np.geomspace(1e-7, math.pi, 20001)
    values = np.imag(gain(np.exp(1j * theta)))
    crossings = []
    for i in np.nonzero(np.sign(values[:-1]) * np.sign(values[1:]) < 0)[0]:
        root = optimize.brentq(imaginary, theta[i], theta[i + 1], xtol=1e-14)
        real = float(np.real(gain(np.exp(1j * root))))
        if real < 0:
            crossings.append(-1.0 / real)
    at_half_rate = float(np.real(gain(-1.0)))
    if at_half_rate < 0:
        crossings.append(-1.0 / at_half_rate)
    return sorted(crossings)


def gain_range(loop):
    """Lowest and highest loop-gain factors, around 1, that keep every pole inside."""
    gain = sampled_open_loop(loop)
    if not is_stable(gain):
        raise ValueError("closed loop is unstable at its own gain")
    crossings = _gain_crossings(gain)
    low = max([c for c in crossings if c < 1.0], default=0.0)
    high = min([c for c in crossings if c > 1.0], default=math.inf)
    return low, high


def stability_margin(loop):
    """Factor by which loop gain can rise before a pole leaves the unit circle.

    For a loop that is already unstable the figure is below 1, the factor to which
    gain must fall to reach the nearest stable range (0 if there is none below).
    """
    gain = sampled_open_loop(loop)
    if is_stable(gain):
        return gain_range(gain)[1]
    for crossing in reversed([c for c in _gain_crossings(gain) if c < 1.0]):
        if is_stable(gain, crossing * (1.0 - 1e-6)):
            return crossing
    return 0.0


# Step response of the linear model

def z_step_response(loop, cycles, phase_error0_s, freq_error0_hz=0.0):
    """Phase error at the detector (s) per reference cycle, from phi_e = (phi_i - ramp) / (1 + G).

    phase_error0_s is a reference phase step, positive when the divided clock lags,
    and freq_error0_hz an oscillator frequency offset that starts at k = 0.
    """
    gain = sampled_open_loop(loop)
    numerator, denominator = gain.polynomials()
    characteristic = np.polyadd(denominator, numerator)
    ti = gain.period
    k = np.arange(int(cycles), dtype=float)
    drift = 0.0
    if freq_error0_hz:
        drift = freq_error0_hz / loop.n * ti
    phase_in = 2.0 * math.pi * (phase_error0_s / ti - drift * k)
    phase_error = signal.lfilter(denominator, characteristic, phase_in)
    return phase_error * ti / (2.0 * math.pi)
