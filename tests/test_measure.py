"""Measurements on edge trains of known period, offset and duty cycle."""

import math
from pathlib import Path

import numpy as np
import pytest

from model.measure import (chain_delay, cycle_counts, duty_cycle, falling_edges, frequency, mean_drift,
                           mean_power, periods, phase_errors, read_wrdata, rising_edges, transition_times)

CASES = Path(__file__).parent / "cases"
PERIOD = 25e-9
OFFSET = 3.1e-9
DUTY = 0.3
RISE = 0.2e-9
FALL = 0.4e-9
HIGH = 1.8


def clock(time, period=PERIOD, offset=OFFSET, duty=DUTY):
    """Trapezoid clock, low at 0 V and high at HIGH, rising from offset + k period."""
    corners, levels = [], []
    for k in range(int(time[-1] / period) + 2):
        start = offset + k * period
        corners += [start, start + RISE, start + duty * period, start + duty * period + FALL]
        levels += [0.0, HIGH, HIGH, 0.0]
    return np.interp(time, corners, levels)


TIME = np.arange(0.0, 300e-9, 5e-12) + 1.7e-12
WAVE = clock(TIME)
RISING = OFFSET + np.arange(12) * PERIOD + RISE / 2
FALLING = OFFSET + np.arange(12) * PERIOD + DUTY * PERIOD + FALL / 2


def test_rising_and_falling_edges_at_known_times():
    assert rising_edges(TIME, WAVE, HIGH / 2) == pytest.approx(RISING, abs=1e-15)
    assert falling_edges(TIME, WAVE, HIGH / 2) == pytest.approx(FALLING, abs=1e-15)


def test_threshold_moves_edges_along_their_ramps():
    assert rising_edges(TIME, WAVE, 0.2 * HIGH)[0] == pytest.approx(OFFSET + 0.2 * RISE, abs=1e-15)
    assert falling_edges(TIME, WAVE, 0.2 * HIGH)[0] == pytest.approx(OFFSET + DUTY * PERIOD + 0.8 * FALL, abs=1e-15)


def test_period_and_frequency():
    edges = rising_edges(TIME, WAVE, HIGH / 2)
    assert periods(edges) == pytest.approx(np.full(11, PERIOD), abs=1e-15)
    assert frequency(edges) == pytest.approx(40e6, rel=1e-9)
    assert frequency(rising_edges(TIME, clock(TIME, period=2 * PERIOD), HIGH / 2)) == pytest.approx(20e6, rel=1e-9)


def test_glitch_inside_the_band_is_ignored():
    wave = WAVE.copy()
    dip = (TIME > OFFSET + 2e-9) & (TIME < OFFSET + 2.2e-9)
    wave[dip] = 0.8
    assert rising_edges(TIME, wave, 0.9).size == 13
    assert rising_edges(TIME, wave, 0.9, hysteresis=0.5) == pytest.approx(RISING, abs=1e-15)
    assert falling_edges(TIME, wave, 0.9, hysteresis=0.5) == pytest.approx(FALLING, abs=1e-15)


def test_ringing_ramp_gives_its_last_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e-9
    values = np.array([0.0, 1.0, 0.8, 1.2, 1.0, 1.8, 1.8])
    assert rising_edges(time, values, 0.9, hysteresis=0.4) == pytest.approx([2.25e-9])
    assert rising_edges(time, values, 0.9).size == 2


def test_edges_refuse_bad_waveforms():
    with pytest.raises(ValueError):
        rising_edges(TIME[:-1], WAVE, 0.9)
    with pytest.raises(ValueError):
        rising_edges(TIME[::-1], WAVE, 0.9)
    with pytest.raises(ValueError):
        rising_edges([1e-9], [0.0], 0.9)
    bad = WAVE.copy()
    bad[40] = np.nan
    with pytest.raises(ValueError):
        rising_edges(TIME, bad, 0.9)
    with pytest.raises(ValueError):
        rising_edges(TIME, WAVE, 0.9, hysteresis=-0.1)
    with pytest.raises(ValueError):
        periods([1e-9])
    with pytest.raises(ValueError):
        frequency([])


def test_phase_error_sign_and_size():
    reference = np.arange(10) * PERIOD
    assert phase_errors(reference, reference + 1.5e-9) == pytest.approx(np.full(10, 1.5e-9), abs=1e-18)
    assert phase_errors(reference, reference - 0.7e-9) == pytest.approx(np.full(10, -0.7e-9), abs=1e-18)


@pytest.mark.parametrize("before, after, expected", [(-3e-9, 5e-9, -3e-9), (-5e-9, 3e-9, 3e-9)])
def test_phase_error_pairs_with_the_nearest_edge(before, after, expected):
    reference = np.arange(4) * PERIOD
    divided = np.sort(np.concatenate([reference[:2] + before, reference[2:] + after, [2 * PERIOD + before]]))
    errors = phase_errors(reference, divided)
    assert errors.size == 4
    assert errors[2] == pytest.approx(expected, abs=1e-18)


def test_phase_error_stops_where_the_divided_train_ends():
    reference = np.arange(10) * PERIOD
    errors = phase_errors(reference, reference[:7] + 1e-9)
    assert errors == pytest.approx(np.full(7, 1e-9), abs=1e-18)


@pytest.mark.parametrize("missing", [0, 4])
def test_phase_error_refuses_a_missing_edge(missing):
    reference = np.arange(10) * PERIOD
    divided = np.delete(reference + 1e-9, missing)
    with pytest.raises(ValueError, match="half a period"):
        phase_errors(reference, divided)


def test_phase_error_refuses_empty_trains():
    with pytest.raises(ValueError):
        phase_errors(np.arange(10) * PERIOD, [])
    with pytest.raises(ValueError):
        phase_errors([], [1e-9])




def test_duty_cycle_of_known_clock():
    expected = (DUTY * PERIOD + FALL / 2 - RISE / 2) / PERIOD
    assert duty_cycle(TIME, WAVE, HIGH / 2) == pytest.approx(expected, rel=1e-9)
    assert duty_cycle(TIME, HIGH - WAVE, HIGH / 2) == pytest.approx(1 - expected, rel=1e-9)
    assert duty_cycle(TIME, WAVE, HIGH / 2, 100e-9, 200e-9) == pytest.approx(expected, rel=1e-9)


def test_duty_cycle_refuses_short_window_or_idle_clock():
    with pytest.raises(ValueError, match="whole cycle"):
        duty_cycle(TIME, WAVE, HIGH / 2, 100e-9, 110e-9)
    with pytest.raises(ValueError, match="whole cycle"):
        duty_cycle(TIME, np.full(TIME.size, HIGH), HIGH / 2)


def test_duty_cycle_of_a_stretched_cycle():
    wave = WAVE.copy()
    wave[(TIME > 60e-9) & (TIME < 82e-9)] = HIGH
    stretched = (PERIOD + DUTY * PERIOD + FALL / 2 - RISE / 2) / (2 * PERIOD)
    assert duty_cycle(TIME, wave, HIGH / 2, 50e-9, 110e-9) == pytest.approx(stretched, rel=1e-9)


def test_mean_power_over_whole_cycles():
    time = np.linspace(0.0, 1e-6, 20001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * math.pi * 40e6 * time)
    assert mean_power(time, current, 1.8, 0.1e-6, 0.9e-6) == pytest.approx(1.8e-3, rel=1e-6)
    assert mean_power(time, -current, 1.8, 0.1e-6, 0.9e-6) == pytest.approx(-1.8e-3, rel=1e-6)
    assert mean_power(time, current, np.full(time.size, 0.9), 0.1e-6, 0.9e-6) == pytest.approx(0.9e-3, rel=1e-6)


def test_mean_power_interpolates_window_ends():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 2e-3, 2e-3])
    assert mean_power(time, current, 1.0, 0.5e-9, 1.5e-9) == pytest.approx(1.75e-3, rel=1e-12)


def test_mean_power_refuses_window_outside():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(ValueError):
        mean_power(time, np.ones(11), 1.8, 0.5e-6, 2e-6)
    with pytest.raises(ValueError):
        mean_power(time, np.ones(10), 1.8, 0.1e-6, 0.5e-6)


# ngspice wrdata files, written by tests/cases/rc_step.cir

@pytest.mark.parametrize("name", ["wrdata_pairs.txt", "wrdata_named.txt", "wrdata_single.txt"])
def test_wrdata_layouts(name):
    data = read_wrdata(CASES / name, names=["v(in)", "v(out)"] if name == "wrdata_pairs.txt" else None)
    assert data.time.size == 25
    assert data.time[3] == pytest.approx(1.5e-9)
    assert data["v(in)"][3] == pytest.approx(1.8)
    assert data["v(out)"][3] == pytest.approx(0.590404721)
    assert rising_edges(data.time, data["v(in)"], 0.9) == pytest.approx([1.25e-9, 11.25e-9])


def test_wrdata_without_names_numbers_its_signals():
    data = read_wrdata(CASES / "wrdata_pairs.txt")
    assert list(data.signals) == ["v1", "v2"]
    assert data["time"] is data.time and "time" in data
    with pytest.raises(KeyError):
        data["v(in)"]


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_truncated.txt", "wrdata_letter.txt",
                                  "wrdata_shifted.txt"])
def test_wrdata_refuses_garbled_files(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_wrdata_refuses_missing_file_and_wrong_names():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such_file.txt")
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_pairs.txt", names=["v(in)"])


def test_mean_drift_follows_a_ramp_and_ignores_noise():
    times = np.arange(200) * 25e-9
    ramp = 3e-12 * times / 1e-6
    assert mean_drift(times, ramp, 1e-6, 20) == pytest.approx(3e-12, rel=1e-6)
    assert mean_drift(times, -ramp, 1e-6, 20) == pytest.approx(-3e-12, rel=1e-6)
    noise = np.where(np.arange(200) % 2, 5e-12, -5e-12)
    assert abs(mean_drift(times, noise, 1e-6, 20)) < 1e-15


def test_mean_drift_refuses_a_short_record():
    times = np.arange(30) * 25e-9
    with pytest.raises(ValueError):
        mean_drift(times, np.zeros(30), 1e-6, 20)
    with pytest.raises(ValueError):
        mean_drift(times, np.zeros(30), 0.0, 20)
    with pytest.raises(ValueError):
        mean_drift(times, np.r_[np.zeros(29), np.nan], 0.2e-6, 5)


# Ring and divider edges

def test_cycle_counts_between_divided_edges():
    fast = np.arange(100) * 1e-9 + 0.3e-9
    divided = fast[[3, 28, 53, 77]] + 0.4e-9
    assert list(cycle_counts(fast, divided)) == [25, 25, 24]


def test_cycle_counts_put_a_coincident_edge_in_the_closing_interval():
    fast = np.arange(10) * 1.0
    assert list(cycle_counts(fast, [2.0, 5.0, 7.5])) == [3, 2]


def test_cycle_counts_refuse_a_short_fast_train():
    with pytest.raises(ValueError, match="span"):
        cycle_counts(np.arange(10) * 1e-9, [2e-9, 12e-9])
    with pytest.raises(ValueError, match="at least 2"):
        cycle_counts(np.arange(10) * 1e-9, [2e-9])


def test_chain_delay_traces_past_a_source_period():
    # 1 ns source, a divide-by-2 stage 150 ps after it, then an output 1.3 ns later
    source = np.arange(40) * 1e-9 + 0.1e-9
    middle = source[::2] + 0.15e-9
    output = middle[1::5] + 1.3e-9
    delays = chain_delay([source, middle, output])
    assert delays == pytest.approx(np.full(output.size, 1.45e-9), abs=1e-18)


def test_chain_delay_differs_from_the_nearest_source_edge():
    source = np.arange(40) * 1e-9
    output = source[5::10] + 1.2e-9
    assert chain_delay([source, output]) == pytest.approx(np.full(output.size, 0.2e-9), abs=1e-18)
    middle = source[5::10] + 0.7e-9
    assert chain_delay([source, middle, output]) == pytest.approx(np.full(output.size, 1.2e-9), abs=1e-18)


def test_chain_delay_refuses_untraceable_edges():
    with pytest.raises(ValueError, match="two edge trains"):
        chain_delay([np.arange(3.0)])
    with pytest.raises(ValueError, match="traced"):
        chain_delay([np.array([5.0, 6.0]), np.array([1.0, 2.0])])


def test_transition_times_of_known_ramps():
    rise, fall = transition_times(TIME, WAVE, 0.1 * HIGH, 0.9 * HIGH)
    assert rise == pytest.approx(0.8 * RISE, rel=1e-6)
    assert fall == pytest.approx(0.8 * FALL, rel=1e-6)


def test_transition_times_refuse_bad_levels():
    with pytest.raises(ValueError, match="under"):
        transition_times(TIME, WAVE, 1.0, 0.5)
    with pytest.raises(ValueError, match="no whole transition"):
        transition_times(TIME, WAVE, 0.1, 2.5)
