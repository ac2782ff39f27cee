"""Gardner's second-order loop against his closed forms.

The closed form of D(z) and the difference equations are those of L. Collamati,
The Charge Pump Phase Locked Loop: Models and Simulations (in Italian), chapter 1,
section 1.3, and the impulse-sampled G(z) with Gardner's initial condition is that
of section 1.4.
"""

import math

import numpy as np
import pytest
from scipy import signal

from model.gardner import GardnerLoop, difference_equations, difference_matrix
from model.loop import closed_loop, is_stable, sampled_open_loop, stability_margin

# K = Icp Kvco R / (2 pi N) = 8.4e6 1/s, K Ti = 0.21 and Ti / tau2 = 1 / 44.8
LOOP = GardnerLoop(icp=37.5e-6, kvco=400e6, n=25, fref=40e6, r=14e3, c=80e-12)
HAND_WORKED_D = [1.0, -1.7853125, 0.79]


def test_closed_form_by_hand():
    assert LOOP.gain == pytest.approx(8.4e6, rel=1e-12)
    assert LOOP.denominator() == pytest.approx(HAND_WORKED_D, rel=1e-12)


def test_impulse_sampled_denominator_is_gardners():
    numerator, denominator = sampled_open_loop(LOOP).polynomials()
    characteristic = np.polyadd(denominator, numerator)
    assert characteristic / characteristic[0] == pytest.approx(HAND_WORKED_D, rel=1e-9, abs=1e-12)


def test_difference_equations_have_gardners_denominator():
    assert np.poly(difference_matrix(LOOP)) == pytest.approx(HAND_WORKED_D, rel=1e-12)


def test_denominator_at_other_gain_and_zero():
    loop = GardnerLoop(icp=100e-6, kvco=250e6, n=20, fref=40e6, r=5e3, c=20e-12)
    ti, k, tau2 = 25e-9, 100e-6 * 250e6 * 5e3 / 20, 5e3 * 20e-12
    expected = np.polyadd(np.poly([1.0, 1.0]),
                          np.polyadd(k * ti * (1 + ti / tau2) * np.array([1.0, -1.0]), [k * ti * ti / tau2]))
    numerator, denominator = sampled_open_loop(loop).polynomials()
    assert np.polyadd(denominator, numerator) == pytest.approx(expected, rel=1e-9)


def test_phase_step_difference_equations_match_z_domain():
    steps = np.full(1000, 0.1)
    stepped = difference_equations(LOOP, steps)
    filtered = signal.lfilter(np.poly([1.0, 1.0]), LOOP.denominator(), steps)
    assert stepped[0] == pytest.approx(0.1)
    assert np.max(np.abs(stepped - filtered)) < 1e-12
    assert abs(stepped[-1]) < 1e-6


def test_phase_ramp_leaves_no_phase_error():
    ramp = 2.0 * math.pi * 1e-3 * np.arange(2000)
    error = difference_equations(LOOP, ramp)
    assert abs(error[-1]) < 1e-9 and np.max(np.abs(error)) > 1e-3


def test_stability_limit_matches_unit_circle():
    assert LOOP.stability_limit() == pytest.approx(4.0 / (25e-9 * (2.0 + 25e-9 / 1.12e-6)))
    assert stability_margin(LOOP) == pytest.approx(LOOP.stability_margin(), rel=1e-8)
    assert LOOP.stability_margin() == pytest.approx(9.4187, rel=1e-4)


@pytest.mark.parametrize("factor, stable", [(0.99, True), (1.01, False)])
def test_past_the_limit_both_forms_diverge(factor, stable):
    limit = LOOP.stability_limit()
    loop = GardnerLoop(LOOP.icp * factor * limit / LOOP.gain, LOOP.kvco, LOOP.n, LOOP.fref, LOOP.r, LOOP.c)
    assert loop.gain == pytest.approx(factor * limit)

    roots = np.roots(loop.denominator())
    assert (np.max(np.abs(roots)) < 1.0) == stable
    assert is_stable(loop) == stable

    error = difference_equations(loop, np.full(3000, 1e-3))
    tail, head = np.max(np.abs(error[-100:])), np.max(np.abs(error[:100]))
    assert (tail < head) == stable
    if not stable:
        assert tail > 10.0 * head


def test_sampled_loop_is_hein_scott_shifted():
    # Gardner's G(z) drops the k = 0 sample that Hein and Scott keep, which is K Ti
    # for the series R-C filter because the resistor passes the impulse at once.
    gain = sampled_open_loop(LOOP)
    z = np.exp(0.3j)
    hein_scott = gain(z) + LOOP.gain * LOOP.period
    assert hein_scott == pytest.approx(
        LOOP.gain * LOOP.period * z * (z - (1 - LOOP.period / LOOP.tau2)) / (z - 1) ** 2, rel=1e-10)
    assert abs(closed_loop(gain, 1e3)) == pytest.approx(1.0, abs=1e-4)
