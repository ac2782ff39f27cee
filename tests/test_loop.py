"""Third-order loop: filter, sampled open-loop gain, closed loop and margin."""

import math
from dataclasses import replace

import numpy as np
import pytest
from scipy import linalg

from model.continuous import continuous_bandwidth_and_peaking, continuous_step_response
from model.loop import (NOMINAL, bandwidth_and_peaking, closed_loop, gain_range, impedance,
                        is_stable, network_matrices, sampled_open_loop, stability_margin,
                        state_space_open_loop, z_step_response)
from model.transient import simulate_loop, simulate_step, state_space_step

C_TOTAL = NOMINAL.c1 + NOMINAL.c2 + NOMINAL.c3


def test_impedance_from_branch_admittances():
    p = NOMINAL
    for s in (2j * math.pi * 1e5, 2j * math.pi * 3e6, 1e7 + 2j * math.pi * 4e7):
        shunt = s * p.c1 / (1 + s * p.r1 * p.c1) + s * p.c2 + s * p.c3 / (1 + s * p.r3 * p.c3)
        expected = 1.0 / shunt / (1 + s * p.r3 * p.c3)
        assert impedance(p, s) == pytest.approx(expected, rel=1e-12)


def test_partial_fractions_match_matrix_exponential():
    gain = sampled_open_loop(NOMINAL)
    numerator, denominator = gain.polynomials()
    numerator_ss, denominator_ss = state_space_open_loop(NOMINAL)
    assert denominator_ss / denominator_ss[0] == pytest.approx(denominator, rel=1e-9)
    width = max(numerator.size, numerator_ss.size)
    padded = [np.pad(x, (width - x.size, 0)) / denominator_ss[0] for x in (numerator, numerator_ss)]
    assert padded[1] == pytest.approx(padded[0], rel=1e-9, abs=1e-12)

    z = np.exp(2j * math.pi * np.array([1e4, 1e6, 7e6, 19e6]) / NOMINAL.fref)
    assert np.polyval(numerator_ss, z) / np.polyval(denominator_ss, z) == pytest.approx(gain(z), rel=1e-9)


def test_gain_is_sum_of_impulse_samples_from_k_one():
    a, per_ampere, _ = network_matrices(NOMINAL)
    ti = NOMINAL.period
    kick = per_ampere * NOMINAL.icp * ti / (2 * math.pi)
    step = linalg.expm(a * ti)
    z = 1.3 * np.exp(0.7j)
    state, total = kick.copy(), 0.0
    for k in range(1, 400):
        state = step @ state
        total += 2 * math.pi * state[3] * z ** -k
    assert sampled_open_loop(NOMINAL)(z) == pytest.approx(total, rel=1e-10)


def test_nominal_loop_figures():
    bandwidth, peaking = bandwidth_and_peaking(NOMINAL)
    assert bandwidth == pytest.approx(2.014e6, rel=2e-3)
    assert peaking == pytest.approx(0.856, abs=0.01)
    assert abs(closed_loop(NOMINAL, bandwidth)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert abs(closed_loop(NOMINAL, 0.5 * bandwidth)) > 1.0


def test_bandwidth_follows_loop_gain():
    low, _ = bandwidth_and_peaking(NOMINAL.with_gain(0.5))
    high, _ = bandwidth_and_peaking(NOMINAL.with_gain(2.0))
    assert 0.4 < low / 2.014e6 < 0.7 and 1.6 < high / 2.014e6 < 2.6


def test_margin_is_where_a_pole_leaves_the_circle():
    margin = stability_margin(NOMINAL)
    assert margin > 4
    gain = sampled_open_loop(NOMINAL)
    assert np.max(np.abs(gain.closed_loop_poles(margin * 0.999))) < 1.0
    assert np.max(np.abs(gain.closed_loop_poles(margin * 1.001))) > 1.0
    assert gain_range(NOMINAL) == (0.0, margin)
    assert stability_margin(NOMINAL.with_gain(margin * 1.5)) == pytest.approx(1 / 1.5, rel=1e-6)


@pytest.mark.parametrize("factor, stable", [(0.8, True), (1.2, False)])
def test_past_the_margin_both_forms_diverge(factor, stable):
    loop = NOMINAL.with_gain(factor * stability_margin(NOMINAL))
    assert is_stable(loop) == stable
    for response in (state_space_step(loop, 400, 1e-15), simulate_step(loop, 400, 1e-15)):
        head, tail = np.max(np.abs(response[:100])), np.max(np.abs(response[-100:]))
        assert (tail < 0.1 * head) if stable else (tail > 100 * head)


def test_unstable_loop_has_no_bandwidth():
    with pytest.raises(ValueError, match="unstable"):
        bandwidth_and_peaking(NOMINAL.with_gain(30))


@pytest.mark.parametrize("phase_error0, freq_error0", [(1e-12, 0.0), (-1e-12, 0.0), (0.0, 1e3), (1e-12, -1e3)])
def test_small_step_matches_z_domain(phase_error0, freq_error0):
    expected = z_step_response(NOMINAL, 300, phase_error0, freq_error0)
    scale = np.max(np.abs(expected))
    assert np.max(np.abs(state_space_step(NOMINAL, 300, phase_error0, freq_error0) - expected)) < 1e-9 * scale
    assert np.max(np.abs(simulate_step(NOMINAL, 300, phase_error0, freq_error0) - expected)) < 1e-4 * scale


def test_finite_pulses_depart_in_second_order():
    def departure(phase_error0):
        return np.max(np.abs(simulate_step(NOMINAL, 200, phase_error0) - z_step_response(NOMINAL, 200, phase_error0)))

    small, large = departure(1e-11), departure(1e-10)
    assert 50 < large / small < 200


@pytest.mark.parametrize("phase_error0", [3e-9, -3e-9, 10e-9])
def test_step_starts_at_its_error_and_corrects(phase_error0):
    error = simulate_step(NOMINAL, 400, phase_error0)
    assert error[0] == pytest.approx(phase_error0, rel=1e-9)
    assert abs(error[1]) < abs(error[0]) and np.sign(error[1]) == np.sign(phase_error0)
    assert abs(error[-1]) < 1e-3 * abs(phase_error0)


def test_pump_charge_ends_on_the_capacitors():
    run = simulate_loop(NOMINAL, 600, 10e-9, 5e6)
    assert run.vctrl[-1] == pytest.approx(-5e6 / NOMINAL.kvco, rel=1e-4)
    assert NOMINAL.icp * np.sum(run.phase_error) == pytest.approx(C_TOTAL * run.vctrl[-1], rel=1e-3)


def test_fast_oscillator_makes_divided_clock_lead():
    error = simulate_step(NOMINAL, 20, 0.0, 5e6)
    ti = NOMINAL.period
    assert error[1] == pytest.approx(-5e6 / NOMINAL.n * ti * ti, rel=0.05)


def test_error_past_a_period_holds_the_pump():
    error = simulate_step(NOMINAL, 600, 1.5 * NOMINAL.period)
    assert np.all(np.diff(error[:6]) < 0)
    assert error[-1] == pytest.approx(NOMINAL.period, rel=1e-3)


def _at_ratio(ratio):
    return replace(NOMINAL, fref=ratio * 2.0e6)


def test_continuous_form_agrees_at_low_bandwidth():
    loop = _at_ratio(200)
    sampled, continuous = bandwidth_and_peaking(loop), continuous_bandwidth_and_peaking(loop)
    assert sampled[0] == pytest.approx(continuous[0], rel=1e-3)
    assert sampled[1] == pytest.approx(continuous[1], abs=0.01)
    cycles = 2000
    difference = z_step_response(loop, cycles, 1e-9) - continuous_step_response(loop, cycles, 1e-9)
    assert np.max(np.abs(difference)) < 0.02e-9


def test_continuous_form_departs_at_high_bandwidth():
    loop = _at_ratio(5)
    sampled, continuous = bandwidth_and_peaking(loop), continuous_bandwidth_and_peaking(loop)
    assert sampled[0] > 1.2 * continuous[0]
    difference = z_step_response(loop, 60, 1e-9) - continuous_step_response(loop, 60, 1e-9)
    assert np.max(np.abs(difference)) > 0.2e-9
