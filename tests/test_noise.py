import math
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.loop import NOMINAL, impedance
from model.plot_noise import read_jitter, read_phase_noise, run_label

F0 = 1e9


# integration to jitter

def test_flat_phase_noise_integrates_to_known_rms():
    offsets = np.geomspace(1e4, 2e7, 50)
    flat = np.full(offsets.size, 1e-10)
    expected = math.sqrt(2 * 1e-10 * (2e7 - 1e4)) / (2 * math.pi * F0)
    assert noise.rms_jitter(offsets, flat, F0) == pytest.approx(expected, rel=1e-4)
    assert noise.rms_jitter(offsets, 4 * flat, F0) == pytest.approx(2 * expected, rel=1e-4)
    assert noise.rms_jitter(offsets, flat, 2 * F0) == pytest.approx(0.5 * expected, rel=1e-4)


def test_sloped_phase_noise_integrates_in_log_log():
    # L = a / f^2, integral a (1/f1 - 1/f2)
    offsets = np.geomspace(1e4, 2e7, 40)
    curve = 1e-2 / offsets ** 2
    expected = math.sqrt(2 * 1e-2 * (1 / 1e4 - 1 / 2e7)) / (2 * math.pi * F0)
    assert noise.rms_jitter(offsets, curve, F0) == pytest.approx(expected, rel=1e-3)


def test_phase_noise_must_span_the_band():
    offsets = np.geomspace(2e4, 2e7, 20)
    with pytest.raises(ValueError):
        noise.rms_jitter(offsets, np.full(20, 1e-10), F0)


@pytest.mark.parametrize("frequencies, values", [
    ([], []),
    ([1e4, 2e7], [1e-10]),
    ([1e4, 2e7], [1e-10, np.nan]),
    ([1e4, np.nan], [1e-10, 1e-10]),
    ([2e7, 1e4], [1e-10, 1e-10]),
    ([1e4, 2e7], [1e-10, -1e-10]),
])
def test_garbled_phase_noise_raises(frequencies, values):
    with pytest.raises(ValueError):
        noise.rms_jitter(frequencies, values, F0)


# ISF

def test_sine_isf_gives_known_rms_and_dc():
    phases = np.random.default_rng(1).permutation(np.arange(48) / 48 + 0.01)
    gamma = 0.3 + np.cos(2 * math.pi * phases)
    rms, dc = noise.isf_figures(phases, gamma)
    assert dc == pytest.approx(0.3, abs=1e-3)
    assert rms == pytest.approx(math.sqrt(0.3 ** 2 + 0.5), rel=3e-3)


def test_isf_wraps_around_the_cycle():
    values = noise.periodic_resample([0.9, 0.4], [1.0, 3.0], [0.15, 0.65])
    assert values == pytest.approx([2.0, 2.0])
    values = noise.periodic_resample([0.1, 0.6], [1.0, 3.0], [0.0, 0.35])
    assert values == pytest.approx([1.4, 2.0])


def test_phase_per_charge_sign_and_scale():
    period = 1e-9
    shift = period / (2 * math.pi) * 0.01
    # a later edge is a phase lag
    assert noise.phase_per_charge([shift, -shift], [1e-15, 1e-15], period) == pytest.approx([-1e13, 1e13])
    assert noise.phase_per_charge([shift], [2e-15], period) == pytest.approx([-0.5e13])


@pytest.mark.parametrize("phases, gamma", [([], []), ([0.1, 0.2], [1.0]), ([0.1, 0.2], [1.0, np.nan])])
def test_garbled_isf_raises(phases, gamma):
    with pytest.raises(ValueError):
        noise.isf_figures(phases, gamma)


def test_phase_per_charge_refuses_zero_charge_and_mismatch():
    with pytest.raises(ValueError):
        noise.phase_per_charge([1e-12], [0.0], 1e-9)
    with pytest.raises(ValueError):
        noise.phase_per_charge([1e-12, 2e-12], [1e-15], 1e-9)


def test_linearity_error_in_both_orders():
    small = [1.0, -2.0, 0.5]
    large = [1.1, -2.0, 0.2]
    assert noise.linearity_error(small, large) == pytest.approx(0.3 / 2.0)
    assert noise.linearity_error(large, small) == pytest.approx(0.3 / 2.0)
    with pytest.raises(ValueError):
        noise.linearity_error([0.0], [0.0])
    with pytest.raises(ValueError):
        noise.linearity_error([1.0, 2.0], [1.0])


# phase steps from edge trains

def edge_trains(steps, kick_times, settle_error=0.0):
    period = 1e-9
    count = np.arange(150)
    base = 5e-9 + count * period * (1 - 2e-5 * count / 150)
    trains = []
    for fraction in (0.0, 0.37, 0.5, 0.999):
        edges = base + fraction * period
        for step, kick in zip(steps, kick_times):
            edges = edges + step * (edges > kick)
            first = np.nonzero(edges > kick)[0][0]
            edges[first] += settle_error
        trains.append(edges)
    return trains


def test_phase_steps_recover_known_shifts_with_drift():
    kicks = 5e-9 + np.array([20.3, 23.6, 26.9, 30.2, 60.5, 90.1]) * 1e-9
    steps = np.array([2e-12, -1e-12, 3e-12, 0.5e-12, -4e-12, 1e-12])
    shifts, residual = noise.phase_steps(edge_trains(steps, kicks), kicks)
    assert shifts == pytest.approx(steps, abs=2e-15)
    assert residual < 1e-15


def test_phase_steps_leave_out_the_settling_edge():
    kicks = 5e-9 + np.array([20.3, 23.6, 26.9, 30.2]) * 1e-9
    steps = np.array([2e-12, -1e-12, 3e-12, 0.5e-12])
    shifts, _ = noise.phase_steps(edge_trains(steps, kicks, settle_error=1e-12), kicks)
    assert shifts == pytest.approx(steps, abs=2e-15)
    shifts, _ = noise.phase_steps(edge_trains(steps, kicks, settle_error=1e-12), kicks, settle_edges=0)
    assert np.max(np.abs(shifts - steps)) > 1e-13


def test_phase_steps_refuse_garbled_input():
    kicks = np.array([20e-9, 30e-9])
    trains = edge_trains([1e-12, 1e-12], kicks)
    with pytest.raises(ValueError):
        noise.phase_steps([], kicks)
    with pytest.raises(ValueError):
        noise.phase_steps(trains, kicks[::-1])
    with pytest.raises(ValueError):
        noise.phase_steps([np.array([1e-9, np.nan, 3e-9, 4e-9])], kicks)
    with pytest.raises(ValueError):
        noise.phase_steps(trains, [20e-9, 20.1e-9])


def test_kick_phases():
    edges = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    assert noise.kick_phases([0.25e-9, 2.75e-9], edges) == pytest.approx([0.25, 0.75])
    with pytest.raises(ValueError):
        noise.kick_phases([3.5e-9], edges)


# ring phase noise

def test_cross_spectra_from_differences():
    # i1 = a + b, i2 = a - b
    s_a, s_b = np.array([2.0, 1.0]), np.array([0.5, 0.25])
    single = [s_a + s_b, s_a + s_b]
    matrix = noise.cross_spectra(single, {(0, 1): 4 * s_b})
    assert matrix[0, 1] == pytest.approx(s_a - s_b)
    assert noise.weighted_psd(matrix, [1.0, 1.0]) == pytest.approx(4 * s_a)
    assert noise.weighted_psd(matrix, [1.0, -1.0]) == pytest.approx(4 * s_b)
    with pytest.raises(ValueError):
        noise.cross_spectra(single, {})
    with pytest.raises(ValueError):
        noise.cross_spectra([s_a, np.array([1.0])], {(0, 1): s_b})
    with pytest.raises(ValueError):
        noise.weighted_psd(matrix, [1.0])


def test_ring_rate_noise_white_and_flicker():
    frequencies = np.geomspace(1e3, 1e9, 13)
    weighted = np.array([1e4 + 1e9 / frequencies, 3e4 + 4e9 / frequencies])
    white, flicker = noise.ring_rate_noise(weighted, frequencies, 1e9)
    assert white == pytest.approx(2e4 + 2.5, rel=1e-6)
    # amplitude mean over the cycle: ((1 + 2) / 2)^2 = 2.25 times 1e9 / f
    at = frequencies == 1e6
    assert flicker[at][0] == pytest.approx(2.25e3 * (1 - 1e-3), rel=1e-6)
    with pytest.raises(ValueError):
        noise.ring_rate_noise(weighted, frequencies, 1e10)
    with pytest.raises(ValueError):
        noise.ring_rate_noise(-weighted, frequencies, 1e9)


def test_ring_phase_noise_of_white_rate():
    flicker_frequencies = np.array([1e3, 1e9])
    value = noise.ring_phase_noise([1e6], 1e4, flicker_frequencies, np.zeros(2))
    assert value == pytest.approx([1e4 / (2 * (2 * math.pi * 1e6) ** 2)])


def test_frozen_gain():
    weights = np.array([[1e12, -1e12, 0.0], [2e12, 0.0, 0.0]])
    currents = np.array([[1e-3, 1e-3, 5.0], [1e-3, 0.0, 0.0]])
    assert noise.frozen_gain(weights, currents) == pytest.approx(1e9 / (2 * math.pi))
    with pytest.raises(ValueError):
        noise.frozen_gain(weights, currents[:, :2])


def test_figure_of_merit_known_case_and_refusal():
    assert noise.figure_of_merit(-100.0, 1e9, 1e6, 1e-3) == pytest.approx(160.0)
    assert noise.figure_of_merit(-100.0, 1e9, 1e6, 2e-3) == pytest.approx(160.0 - 10 * math.log10(2))
    with pytest.raises(ValueError):
        noise.figure_of_merit(-110.0, 1e9, 1e6, 1e-3)
    with pytest.raises(ValueError):
        noise.figure_of_merit(float("nan"), 1e9, 1e6, 1e-3)
    with pytest.raises(ValueError):
        noise.figure_of_merit(-90.0, 1e9, 1e6, 0.0)


# other sources and loop shaping

def test_edge_jitter():
    sigma = noise.edge_jitter(1e-22, 10e-15, 1e10, 1.8)
    assert sigma == pytest.approx(math.sqrt(0.5 * 1e-22 * 0.9 / 1e10) / (10e-15 * 1e10))
    with pytest.raises(ValueError):
        noise.edge_jitter(float("nan"), 10e-15, 1e10, 1.8)


def test_divider_white_jitter_passes_whole_when_the_loop_passes_all():
    fref, sigma = 40e6, 1e-12
    offsets = np.geomspace(1.0, fref / 2, 200)
    shaped = noise.divider_in_loop(sigma, fref, F0, np.ones(offsets.size))
    assert noise.rms_jitter(offsets, shaped, F0, 1.0, fref / 2) == pytest.approx(sigma, rel=1e-6)


def test_pump_and_vctrl_paths_agree_below_the_reference():
    offsets = np.array([3e4, 1e5, 3e5])
    closed, error = noise.loop_responses(NOMINAL, offsets)
    current = np.full(offsets.size, 1e-22)
    pump = noise.pump_in_loop(current, NOMINAL.icp, NOMINAL.n, closed)
    vctrl = current * np.abs(impedance(NOMINAL, 2j * math.pi * offsets)) ** 2
    through_filter = noise.vctrl_in_loop(vctrl, NOMINAL.kvco, offsets, error)
    assert pump == pytest.approx(through_filter, rel=0.03)


def test_loop_responses_limits():
    closed, error = noise.loop_responses(NOMINAL, [1e3, 1e8 / 6])
    assert closed[0] == pytest.approx(1.0, abs=1e-3)
    assert error[0] < 1e-4
    assert closed[1] < 0.1 and error[1] == pytest.approx(1.0, abs=0.2)
    with pytest.raises(ValueError):
        noise.loop_responses(NOMINAL, [0.0])


def test_in_loop_shaping_values():
    assert noise.pump_in_loop([1e-22], 40e-6, 25, [1.0]) == pytest.approx(
        [0.5 * 1e-22 * (2 * math.pi / 40e-6) ** 2 * 625])
    assert noise.vctrl_in_loop([1e-16], 400e6, [1e6], [1.0]) == pytest.approx([0.5 * 1e-16 * 400.0 ** 2])
    assert noise.ring_in_loop([1e-8, 1e-9], [0.5, 0.1]) == pytest.approx([5e-9, 1e-10])
    with pytest.raises(ValueError):
        noise.ring_in_loop([1e-8], [0.5, 0.1])
    with pytest.raises(ValueError):
        noise.pump_in_loop([np.nan], 40e-6, 25, [1.0])


# plot input

CASES = Path(__file__).parent / "cases"


def test_phase_noise_table_reads():
    table = read_phase_noise(CASES / "phase_noise_good.csv")
    assert table["offset_hz"] == pytest.approx([1e4, 1e6, 2e7])
    assert table["pump"][1] == pytest.approx(-112.0)
    assert table["total"][2] == pytest.approx(-119.99)


@pytest.mark.parametrize("name", ["phase_noise_letter.csv", "phase_noise_short.csv", "no_such_file.csv"])
def test_garbled_phase_noise_table_raises(name):
    with pytest.raises((ValueError, OSError)):
        read_phase_noise(CASES / name)


def test_jitter_and_run_for_the_title(tmp_path):
    table = tmp_path / "phase_noise.csv"
    body = (CASES / "phase_noise_good.csv").read_text()
    table.write_text("# jitter_ps = 12.345\n" + body)
    assert read_jitter(table) == pytest.approx(12.345)
    assert run_label(tmp_path) == str(tmp_path)
    (tmp_path / "command.log.cmd").write_text("cd /x && bash -e -o pipefail -c '.venv/bin/python -m benches.pll_bench model'\n")
    assert run_label(tmp_path).endswith("'.venv/bin/python -m benches.pll_bench model'")


@pytest.mark.parametrize("head", ["", "# jitter_ps = x1\n", "# jitter_ps = -3\n", "# jitter_ps = 1\n# jitter_ps = 2\n"])
def test_missing_or_garbled_jitter_line_raises(tmp_path, head):
    table = tmp_path / "phase_noise.csv"
    table.write_text(head + (CASES / "phase_noise_good.csv").read_text())
    with pytest.raises(ValueError):
        read_jitter(table)


# kick plan of the ISF run

def test_kick_schedule():
    from benches import pll_noise
    period = 1e-9
    kicks = pll_noise.kick_schedule(period)
    times = np.array([kick[0] for kick in kicks])
    assert np.all(np.diff(times) >= pll_noise.KICK_SPACING * period * 0.999)
    small = [kick for kick in kicks if kick[3] is None]
    for node in range(len(pll_noise.NODES)):
        assert sum(kick[1] == node for kick in small) == pll_noise.PHASES_A_NODE
    large = [(index, kick) for index, kick in enumerate(kicks) if kick[3] is not None]
    assert len(large) == len(pll_noise.LINEARITY_KICKS)
    for index, (time, node, charge, partner) in large:
        assert charge == pytest.approx(2 * kicks[partner][2])
        assert node == kicks[partner][1]
        assert time - kicks[partner][0] == pytest.approx(pll_noise.KICK_SPACING * period)
    assert 20 <= len(kicks) <= 50
