"""Band choice, lock points and their margins inside the pump's control range."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import interpolate

from model import calibration

WINDOW_LOW = 0.5
WINDOW_HIGH = 1.2


def _checked_curve(volts, freqs):
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2:
        raise ValueError(f"a curve needs matching rows of at least two points, got {volts.shape} and {freqs.shape}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise ValueError("a curve holds a value that is not finite")
    if np.any(np.diff(volts) <= 0):
        raise ValueError(f"control voltages must rise: {volts}")
    if np.any(freqs <= 0):
        raise ValueError(f"frequencies must be positive: {freqs}")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError(f"the curve is not monotonic: {freqs}")
    return volts, freqs


@dataclass(frozen=True)
class Curve:
    """One band's frequency against vctrl, monotone cubic between the points."""

    volts: tuple
    freqs: tuple

    def __post_init__(self):
        _checked_curve(self.volts, self.freqs)

    @classmethod
    def of(cls, volts, freqs):
        return cls(tuple(float(v) for v in volts), tuple(float(f) for f in freqs))

    def frequency(self, vctrl):
        """Frequency at vctrl; straight lines from the end slopes outside the points."""
        volts, freqs = np.asarray(self.volts), np.asarray(self.freqs)
        vctrl = np.asarray(vctrl, dtype=float)
        inside = interpolate.PchipInterpolator(volts, freqs, extrapolate=True)(np.clip(vctrl, volts[0], volts[-1]))
        low_slope = (freqs[1] - freqs[0]) / (volts[1] - volts[0])
        high_slope = (freqs[-1] - freqs[-2]) / (volts[-1] - volts[-2])
        below = freqs[0] + low_slope * (vctrl - volts[0])
        above = freqs[-1] + high_slope * (vctrl - volts[-1])
        result = np.where(vctrl < volts[0], below, np.where(vctrl > volts[-1], above, inside))
        return float(result) if result.ndim == 0 else result

    def gain(self, vctrl, step=1e-3):
        return (self.frequency(vctrl + step) - self.frequency(vctrl - step)) / (2 * step)

    def lock_point(self, target):
        """vctrl at which the band runs at target, extrapolated past the end points."""
        if not math.isfinite(target) or target <= 0:
            raise ValueError(f"target frequency must be positive, got {target!r}")
        volts, freqs = np.asarray(self.volts), np.asarray(self.freqs)
        if target < freqs[0]:
            return float(volts[0] - (freqs[0] - target) * (volts[1] - volts[0]) / (freqs[1] - freqs[0]))
        if target > freqs[-1]:
            return float(volts[-1] + (target - freqs[-1]) * (volts[-1] - volts[-2]) / (freqs[-1] - freqs[-2]))
        spline = interpolate.PchipInterpolator(volts, freqs)
        roots = [r for r in spline.solve(target, extrapolate=False) if volts[0] - 1e-12 <= r <= volts[-1] + 1e-12]
        if not roots:
            raise ValueError(f"no lock point for {target:.6g} Hz")
        return float(roots[0])


def window_margin(vctrl, low=WINDOW_LOW, high=WINDOW_HIGH):
    """Distance of a lock point from the nearer edge of the window, negative outside."""
    if not math.isfinite(vctrl):
        raise ValueError(f"lock point is not finite: {vctrl!r}")
    return float(min(vctrl - low, high - vctrl))


@dataclass(frozen=True)
class BandCurves:
    """Every band's curve at one temperature and supply, with vmid there."""

    curves: tuple
    vmid: float
    label: str = ""

    def __post_init__(self):
        if len(self.curves) != calibration.BANDS:
            raise ValueError(f"need {calibration.BANDS} band curves, got {len(self.curves)}")
        if not (math.isfinite(self.vmid) and 0 < self.vmid):
            raise ValueError(f"vmid must be positive, got {self.vmid!r}")

    @classmethod
    def of(cls, volts, freqs, vmid, label=""):
        """From one vctrl grid and a table of frequencies, a row a band."""
        freqs = np.asarray(freqs, dtype=float)
        if freqs.ndim != 2:
            raise ValueError("frequencies need one row a band")
        return cls(tuple(Curve.of(volts, row) for row in freqs), float(vmid), label)

    def vmid_count(self, band, window=calibration.TIMING.band_window):
        return calibration.counter_reading(self.curves[band].frequency(self.vmid), window)

    def pick(self, n):
        """The logic's band search on counter readings at vmid."""
        return calibration.band_search(self.vmid_count, n)


@dataclass(frozen=True)
class LockCase:
    n: int
    band: int
    vlock: float
    margin: float
    cal_error: bool = False
    picked_at: str = ""
    used_at: str = ""


def lock_case(picked, used, n, fref=calibration.FREF):
    """Band picked from one set of curves, locked on the same band of another."""
    result = picked.pick(n)
    vlock = used.curves[result.band].lock_point(n * fref)
    return LockCase(n, result.band, vlock, window_margin(vlock), result.cal_error, picked.label, used.label)


def worst(cases):
    """The case with the least margin; the first of equals."""
    cases = list(cases)
    if not cases:
        raise ValueError("no lock cases to judge")
    return min(cases, key=lambda case: case.margin)


def corner_cases(curves, divides=calibration.DIVIDE_RANGE):
    return [lock_case(curves, curves, n) for n in divides]


def drift_cases(*extremes, divides=calibration.DIVIDE_RANGE):
    """Picked at each extreme and used at every other, for every N."""
    if len(extremes) < 2:
        raise ValueError(f"band drift needs at least two extremes, got {len(extremes)}")
    labels = [curves.label for curves in extremes]
    if len(set(labels)) != len(labels):
        raise ValueError(f"extremes need distinct labels, got {labels}")
    return [lock_case(picked, used, n)
            for picked in extremes for used in extremes if used is not picked
            for n in divides]
