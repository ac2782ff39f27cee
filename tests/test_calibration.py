import math
from fractions import Fraction

import numpy as np
import pytest

from model import calibration
from model.acquisition import lock_detector
from model.calibration import (COUNTER_TOP, GAIN_TARGET, NOMINAL_CODE, TIMING, band_search,
                               count_target, counter_reading, nearer_by_ratio, sequence_cycles,
                               trim_code)


# Counter

def test_counter_reads_a_quarter_of_the_ring_over_the_window():
    assert counter_reading(1.0e9, 16) == 100
    assert counter_reading(1.0e9, 64) == 400
    assert counter_reading(0.8e9, 64) == 320


def test_counter_rounds_to_nearest():
    # 1.00625 GHz over 16 cycles is 100.625 edges
    assert counter_reading(1.00625e9, 16) == 101
    assert counter_reading(1.00375e9, 16) == 100


def test_counter_saturates():
    assert counter_reading(2.42e9, 64) == 968
    assert counter_reading(2.6e9, 64) == COUNTER_TOP
    assert counter_reading(10e9, 64) == COUNTER_TOP


def test_counter_refuses_garbage():
    with pytest.raises(ValueError):
        counter_reading(float("nan"), 16)
    with pytest.raises(ValueError):
        counter_reading(-1.0, 16)
    with pytest.raises(ValueError):
        counter_reading(1e9, 0)


# Band search

def _bands(*counts):
    return lambda band: counts[band]


def test_band_search_keeps_the_nearer_of_the_bracket():
    # target 100 at N = 25; band 3 reads 96, band 4 reads 110
    counts = (60, 70, 80, 96, 110, 130, 150, 170)
    result = band_search(_bands(*counts), 25)
    assert result.band == 3
    assert not result.cal_error
    assert [band for band, _ in result.counts] == [4, 2, 3]


def test_band_search_picks_upper_band_when_nearer():
    # 100 / 90 = 1.11 against 103 / 100 = 1.03
    counts = (60, 70, 80, 90, 103, 130, 150, 170)
    result = band_search(_bands(*counts), 25)
    assert result.band == 4


def test_band_search_counts_band_zero_when_every_trial_reads_fast():
    counts = (104, 120, 130, 140, 150, 160, 170, 180)
    result = band_search(_bands(*counts), 25)
    assert [band for band, _ in result.counts] == [4, 2, 1, 0]
    assert result.band == 0
    assert not result.cal_error
    assert result.cycles == 4 * (TIMING.settle_cycles + 16 + TIMING.drain_cycles + 1) + 1


def test_band_search_top_band():
    counts = (40, 45, 50, 55, 60, 65, 70, 95)
    result = band_search(_bands(*counts), 25)
    assert result.band == 7
    assert not result.cal_error
    assert len(result.counts) == 3


def test_band_search_error_when_no_band_is_within_ten_percent():
    slow = band_search(_bands(40, 45, 50, 55, 60, 65, 70, 89), 25)
    assert slow.band == 7 and slow.cal_error
    fast = band_search(_bands(111, 120, 130, 140, 150, 160, 170, 180), 25)
    assert fast.band == 0 and fast.cal_error
    edge = band_search(_bands(40, 45, 50, 55, 60, 65, 70, 90), 25)
    assert edge.band == 7 and not edge.cal_error


def test_band_search_target_scales_with_n():
    counts = (60, 70, 80, 96, 110, 130, 150, 170)
    assert band_search(_bands(*counts), 20).band == 2
    assert band_search(_bands(*counts), 27).band == 4


def test_band_search_refuses_out_of_range():
    with pytest.raises(ValueError):
        band_search(_bands(*range(8)), 19)
    with pytest.raises(ValueError):
        band_search(_bands(*([2000] * 8)), 25)


def test_nearer_by_ratio_in_both_orders():
    assert nearer_by_ratio(95, 110, 100)
    assert not nearer_by_ratio(110, 95, 100)
    assert nearer_by_ratio(120, 130, 100)
    assert not nearer_by_ratio(130, 120, 100)


# Trim

def test_gain_target_from_the_design():
    product = NOMINAL_CODE * 1.25e-6 * 614.4e6 * 9.045e3
    assert GAIN_TARGET == pytest.approx(product * 10 * 64 / (25 * 4 * 40e6))
    assert GAIN_TARGET == pytest.approx(33.343, rel=1e-4)


def test_design_slope_gives_nominal_code():
    # 614.4 MHz/V over dV = 10 x 1.25 uA x 9.045 kOhm reads 27.8 counts in 64 cycles
    assert trim_code(372, 400, 428, 25) == calibration.TrimResult(30, False)


def test_code_follows_n_and_slope():
    assert trim_code(372, 400, 428, 20).code == 24
    assert trim_code(372, 400, 428, 27).code == 32
    # half the slope needs twice the code
    assert trim_code(386, 400, 414, 25).code == 60


def test_slope_is_taken_on_the_side_of_the_lock_point():
    # target 400 at or above the mid count: slope H - M = 24, code 34.8
    assert trim_code(384, 400, 424, 25).code == 35
    assert trim_code(364, 380, 404, 25).code == 35
    # H - M = 16, code 52.1
    assert trim_code(356, 380, 396, 25).code == 52
    # target below the mid count: slope M - L = 48, code 17.4, not H - M = 10
    assert trim_code(372, 420, 430, 25).code == 17
    # and the other way round: H - M = 48 above, code 17.4, not M - L = 10
    assert trim_code(370, 380, 428, 25).code == 17


def test_trim_errors():
    assert trim_code(372, 372, 428, 25).cal_error
    assert trim_code(372, 400, 400, 25).cal_error
    assert trim_code(428, 400, 372, 25).cal_error
    assert trim_code(372, 400, COUNTER_TOP, 25).cal_error
    # slope too steep, code 8
    assert trim_code(300, 400, 500, 25).cal_error
    # slope too shallow, code 150
    assert trim_code(394, 400, 406, 27).cal_error
    assert trim_code(394, 400, 406, 27).code == NOMINAL_CODE


def test_trim_rounds_to_nearest():
    scale = Fraction(calibration.GAIN_TARGET_FIXED, 1 << calibration.TARGET_FRACTION_BITS)
    for slope in range(6, 60):
        exact = 25 * scale / slope
        expected = math.floor(exact + Fraction(1, 2))
        result = trim_code(400 - slope, 400, 400 + slope, 25)
        assert result.cal_error == (expected not in range(16, 128))
        if not result.cal_error:
            assert result.code == expected


def test_trim_refuses_out_of_range():
    with pytest.raises(ValueError):
        trim_code(-1, 400, 428, 25)
    with pytest.raises(ValueError):
        trim_code(372, 400, 428, 28)


# Sequence

def test_sequence_cycles():
    per_band = TIMING.settle_cycles + TIMING.band_window + TIMING.drain_cycles + 1
    per_gain = TIMING.settle_cycles + TIMING.gain_window + TIMING.drain_cycles + 1
    assert sequence_cycles(3) == TIMING.startup_cycles + 3 * per_band + 1 + 3 * per_gain + TIMING.trim_cycles
    assert sequence_cycles(4) - sequence_cycles(3) == per_band
    assert sequence_cycles(3) * 25e-9 < 10e-6
    with pytest.raises(ValueError):
        sequence_cycles(5)


# Lock detector timing

def _divided_counts(error, phase, cycles):
    """Divided edges in each reference cycle for a ring at (1 + error) N FREF."""
    edges = np.floor(np.arange(cycles + 1) * (1.0 + error) + phase)
    return np.diff(edges).astype(int)


PHASES = np.linspace(0.005, 0.995, 100)


def test_exact_frequency_locks_after_lock_cycles():
    for phase in PHASES:
        counts = _divided_counts(0.0, phase, TIMING.acq_timeout)
        assert lock_detector(counts, TIMING.lock_cycles) == TIMING.lock_cycles + 2
    assert TIMING.lock_cycles + 2 < TIMING.acq_timeout


@pytest.mark.parametrize("error", [0.03, -0.03, 0.016, -0.016])
def test_frequency_error_above_the_resolution_never_locks(error):
    for phase in PHASES:
        counts = _divided_counts(error, phase, TIMING.acq_timeout)
        assert lock_detector(counts, TIMING.lock_cycles) == -1


def test_half_the_lock_cycles_would_pass_a_three_percent_error():
    # 64 cycles at 3 % drift by 1.92, under the two counts that break a run
    locked = [lock_detector(_divided_counts(-0.03, phase, TIMING.acq_timeout), TIMING.lock_cycles // 2)
              for phase in PHASES]
    assert any(cycle > 0 for cycle in locked)


def test_count_target():
    assert count_target(25, 16) == 100
    assert count_target(20, 64) == 320
    with pytest.raises(ValueError):
        count_target(25, 10)
    assert math.isclose(counter_reading(25 * 40e6, 64), count_target(25, 64))


def test_design_resistor_is_the_drawn_one():
    # The trim target carries R1; a filter sized again must update it.
    from benches.logic.plant import filter_values
    assert filter_values()["r1"] == pytest.approx(calibration.DESIGN_R1, rel=0.005)
