import math

import numpy as np
import pytest

from model.band_plan import BandCurves, Curve, corner_cases, drift_cases, lock_case, window_margin, worst

GRID = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.4)


def straight(f0, gain=400e6, v0=0.8):
    return Curve.of(GRID, [f0 + gain * (v - v0) for v in GRID])


def bands(scale=1.0, vmid=0.8, label=""):
    """Eight bands 12 % apart, band 4 at 1 GHz at vmid when scale is 1."""
    freqs = [[scale * 1e9 * 1.12 ** (b - 4) * (1 + 0.45 * (v - vmid)) for v in GRID] for b in range(8)]
    return BandCurves.of(GRID, freqs, vmid, label)


# Lock points and margins

def test_lock_point_of_a_straight_line():
    curve = straight(1e9)
    assert curve.lock_point(1e9) == pytest.approx(0.8, abs=1e-9)
    assert curve.lock_point(1.04e9) == pytest.approx(0.9, abs=1e-9)
    assert curve.lock_point(0.96e9) == pytest.approx(0.7, abs=1e-9)
    assert curve.gain(0.8) == pytest.approx(400e6, rel=1e-6)


def test_lock_point_past_the_points_is_extrapolated():
    curve = straight(1e9)
    assert curve.lock_point(1.44e9) == pytest.approx(1.9, abs=1e-9)
    assert curve.lock_point(0.76e9) == pytest.approx(0.2, abs=1e-9)


def test_window_margin_takes_the_nearer_edge():
    assert window_margin(0.8) == pytest.approx(0.3)
    assert window_margin(1.1) == pytest.approx(0.1)
    assert window_margin(0.6) == pytest.approx(0.1)
    assert window_margin(0.45) == pytest.approx(-0.05)
    assert window_margin(1.3) == pytest.approx(-0.1)


def test_a_band_that_cannot_reach_has_a_negative_margin():
    case = lock_case(BandCurves.of(GRID, [straight(0.5e9 * 1.1 ** b).freqs for b in range(8)], 0.8),
                     BandCurves.of(GRID, [straight(0.5e9 * 1.1 ** b).freqs for b in range(8)], 0.8), 25)
    # band 7 runs 0.974 GHz at 0.8 V, so 1 GHz needs 0.865 V; not past the window
    assert case.band == 7
    assert case.vlock == pytest.approx(0.8 + (1e9 - 0.5e9 * 1.1 ** 7) / 400e6)
    assert case.margin > 0
    slow = BandCurves.of(GRID, [straight(0.4e9 * 1.05 ** b).freqs for b in range(8)], 0.8)
    unreachable = lock_case(slow, slow, 27)
    assert unreachable.band == 7
    assert unreachable.cal_error
    assert unreachable.margin < -0.5


def test_curve_refuses_bad_input():
    with pytest.raises(ValueError):
        Curve.of([0.5, 0.9, 0.7], [1e9, 1.1e9, 1.2e9])
    with pytest.raises(ValueError):
        Curve.of([0.5, 0.7, 0.9], [1e9, 0.9e9, 1.2e9])
    with pytest.raises(ValueError):
        Curve.of([0.5, 0.7], [1e9, 1.1e9, 1.2e9])
    with pytest.raises(ValueError):
        Curve.of([0.5, 0.7, 0.9], [1e9, math.nan, 1.2e9])
    with pytest.raises(ValueError):
        straight(1e9).lock_point(-1.0)
    with pytest.raises(ValueError):
        window_margin(math.inf)
    with pytest.raises(ValueError):
        BandCurves.of(GRID, [straight(1e9).freqs] * 7, 0.8)


# Band choice

def test_pick_follows_the_band_search():
    curves = bands()
    result = curves.pick(25)
    assert result.band == 4
    assert not result.cal_error
    case = lock_case(curves, curves, 25)
    assert case.vlock == pytest.approx(0.8, abs=1e-6)
    assert case.margin == pytest.approx(0.3, abs=1e-6)


def test_corner_cases_cover_every_divide():
    cases = corner_cases(bands())
    assert [case.n for case in cases] == list(range(20, 28))
    # N = 20 wants 0.8 GHz; band 2 runs 0.797 GHz at vmid
    assert cases[0].band == 2
    assert cases[0].vlock == pytest.approx(0.8 + (0.8 / (1.12 ** -2) - 1) / 0.45, abs=1e-4)


def test_drift_picks_at_one_extreme_and_locks_at_the_other():
    cold = bands(1.0, label="cold")
    hot = bands(0.9, label="hot")
    cases = drift_cases(cold, hot, divides=[25])
    picked_cold, picked_hot = cases
    assert (picked_cold.picked_at, picked_cold.used_at, picked_cold.band) == ("cold", "hot", 4)
    assert picked_cold.vlock == pytest.approx(0.8 + (1 / 0.9 - 1) / 0.45, abs=1e-4)
    assert (picked_hot.picked_at, picked_hot.used_at, picked_hot.band) == ("hot", "cold", 5)
    assert picked_hot.vlock == pytest.approx(0.8 + (1 / 1.12 - 1) / 0.45, abs=1e-4)
    assert worst(cases) is picked_hot
    assert worst(cases[::-1]) is picked_hot
    assert worst(cases).margin == pytest.approx(0.8 + (1 / 1.12 - 1) / 0.45 - 0.5, abs=1e-4)


def test_drift_pairs_every_extreme_with_every_other():
    extremes = [bands(scale, label=label)
                for scale, label in ((1.0, "cold_low"), (1.03, "cold_high"), (0.9, "hot_low"), (0.95, "hot_high"))]
    cases = drift_cases(*extremes, divides=[24, 25])
    assert len(cases) == 4 * 3 * 2
    pairs = {(case.picked_at, case.used_at) for case in cases}
    assert len(pairs) == 12 and all(picked != used for picked, used in pairs)
    # Worst: the fastest and the slowest extreme, 14 % apart; here picked slow and used fast
    expected = worst(cases)
    assert (expected.picked_at, expected.used_at) == ("hot_low", "cold_high")
    assert expected.vlock == pytest.approx(0.8 + (24 * 40e6 / (1.03e9 * 1.12) - 1) / 0.45, abs=1e-4)
    assert worst(cases[::-1]).margin == expected.margin
    assert expected.margin < worst(drift_cases(extremes[0], extremes[3], divides=[24, 25])).margin


def test_drift_needs_two_distinct_extremes():
    with pytest.raises(ValueError):
        drift_cases(bands(label="cold"), divides=[25])
    with pytest.raises(ValueError):
        drift_cases(bands(label="cold"), bands(0.9, label="cold"), divides=[25])


def test_worst_needs_cases():
    with pytest.raises(ValueError):
        worst([])


def test_vmid_count_reads_the_band_window():
    curves = bands()
    # 1 GHz over 16 cycles of 40 MHz is 100 div4 edges
    assert curves.vmid_count(4) == 100
    assert curves.vmid_count(5) == 112
    assert np.isclose(curves.curves[4].frequency(0.8), 1e9)
