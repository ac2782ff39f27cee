"""Integer arithmetic of the calibration logic (rtl/), for the model and the logic bench."""

import math
from dataclasses import dataclass

FREF = 40e6
GAIN_CODE = 10
NOMINAL_CODE = 30
BANDS = 8
CALIBRATION_N = 16
DIVIDE_RANGE = range(20, 28)
TRIM_RANGE = range(16, 128)
COUNTER_BITS = 10
COUNTER_TOP = (1 << COUNTER_BITS) - 1


@dataclass(frozen=True)
class Timing:
    """Sequencer timing in reference cycles."""

    startup_cycles: int
    band_window: int
    recount_window: int
    gain_window: int
    settle_cycles: int
    trim_cycles: int
    lock_cycles: int
    acq_timeout: int
    drain_cycles: int = 6


# Lock needs the divided-minus-reference count inside -1..1 for lock_cycles in a
# row, so a frequency error above 2 / lock_cycles (1.6 %) never passes. The
# time-out leaves 192 cycles for the loop to settle before those.
TIMING = Timing(startup_cycles=80, band_window=16, recount_window=64, gain_window=64,
                settle_cycles=4, trim_cycles=11, lock_cycles=128, acq_timeout=320, drain_cycles=6)

# Trim target
#
# The loop was sized by model.design for the ring's band 3 at typical with the
# nominal pump step, so its loop product Icp Kvco R1 at N = 25 is
#     DESIGN_PRODUCT = NOMINAL_CODE x TRIM_STEP x DESIGN_KVCO x DESIGN_R1.
# The gain measurement runs the pump at GAIN_CODE into R1 with c1 held, which
# moves vctrl by dV = GAIN_CODE x step x R1. Over a window of W cycles the div4
# counter reads f W / (4 FREF), so the count slope s per dV at the lock point is
#     s = K x GAIN_CODE x step x R1 x W / (4 FREF),
# with K the ring's gain there. The loop product at code c is c x step x K x R1,
#     P(c) = c x s x 4 FREF / (GAIN_CODE x W),
# and setting P(c) = DESIGN_PRODUCT x N / DESIGN_N gives c = N x GAIN_TARGET / s with
#     GAIN_TARGET = DESIGN_PRODUCT x GAIN_CODE x W / (DESIGN_N x 4 FREF).
# The pump step and the resistor cancel in s and P(c) alike, so neither needs to
# be known on chip.
TRIM_STEP = 1.25e-6
DESIGN_KVCO = 614.4e6
DESIGN_R1 = 9.045e3
DESIGN_N = 25
DESIGN_PRODUCT = NOMINAL_CODE * TRIM_STEP * DESIGN_KVCO * DESIGN_R1
GAIN_TARGET = DESIGN_PRODUCT * GAIN_CODE * TIMING.gain_window / (DESIGN_N * 4 * FREF)
TARGET_FRACTION_BITS = 8
GAIN_TARGET_FIXED = round(GAIN_TARGET * (1 << TARGET_FRACTION_BITS))


@dataclass(frozen=True)
class BandResult:
    band: int
    cal_error: bool
    counts: tuple
    cycles: int


@dataclass(frozen=True)
class TrimResult:
    code: int
    cal_error: bool


def counter_reading(freq_hz, window_cycles):
    """div4 count of a ring at freq_hz over window_cycles reference cycles.

    The RTL's gate is window_cycles long to within one div4 period, so a reading
    is the exact count of the ring's div4 edges rounded to the nearest integer,
    which is the reading at mid phase (the gate opening half a div4 period
    before an edge). A real reading is one count above or below at other phases.
    """
    if not math.isfinite(freq_hz) or freq_hz < 0:
        raise ValueError(f"frequency must be finite and not negative, got {freq_hz!r}")
    if window_cycles < 1:
        raise ValueError("the window needs at least one cycle")
    exact = freq_hz / 4.0 * window_cycles / FREF
    return min(int(math.floor(exact + 0.5)), COUNTER_TOP)


def count_target(n, window_cycles):
    """Count of a ring at exactly N FREF over the window, N x W / 4."""
    if window_cycles % 4:
        raise ValueError("count windows are a multiple of 4 cycles")
    return n * window_cycles // 4


def _check_n(n):
    if n not in DIVIDE_RANGE:
        raise ValueError(f"N = {n} is outside {DIVIDE_RANGE.start} to {DIVIDE_RANGE.stop - 1}")


def _count_cycles(window, timing):
    # Settle, window, drain and one cycle to take the reading
    return timing.settle_cycles + window + timing.drain_cycles + 1


def nearer_by_ratio(count_a, count_b, target):
    """True when count_a is at least as near the target as count_b, by ratio."""
    return max(count_a, target) * min(count_b, target) <= max(count_b, target) * min(count_a, target)


def band_search(count_at_vmid, n, timing=TIMING):
    """Binary search of the bands on counts at vmid, then the nearer band of the bracket.

    A band reads fast when its count is above the target 4N (16-cycle window).
    The search keeps the highest band that does not read fast. Both bands of the
    bracket have then been counted, except when every trial read fast, in which
    case band 0 gets a fourth count. cal_error is set when the kept band is more
    than 10 % off the target.
    """
    _check_n(n)
    target = count_target(n, timing.band_window)
    counts = []
    seen = {}

    def count(band):
        value = int(count_at_vmid(band))
        if not 0 <= value <= COUNTER_TOP:
            raise ValueError(f"band {band} count {value} is outside the counter's range")
        counts.append((band, value))
        seen[band] = value
        return value

    band = 0
    for bit in (4, 2, 1):
        trial = band | bit
        if count(trial) <= target:
            band = trial

    low = band
    high = min(band + 1, BANDS - 1)
    if low not in seen:
        count(low)
    if nearer_by_ratio(seen[low], seen[high], target):
        chosen = low
    else:
        chosen = high
    cal_error = 10 * abs(seen[chosen] - target) > target
    cycles = len(counts) * _count_cycles(timing.band_window, timing) + 1
    return BandResult(chosen, cal_error, tuple(counts), cycles)


def trim_terms(count_low, count_mid, count_high, n, timing=TIMING):
    """Numerator and denominator of the trim code, both scaled by 2^TARGET_FRACTION_BITS.

    The lock point is predicted on the side of vmid where the target count T
    lies, and the slope there is the count difference on that side, H - M when
    T >= M and M - L below it. The code is N x GAIN_TARGET / slope.
    """
    target = count_target(n, timing.gain_window)
    if target >= count_mid:
        slope = count_high - count_mid
    else:
        slope = count_mid - count_low
    return n * GAIN_TARGET_FIXED, slope << TARGET_FRACTION_BITS


def trim_code(count_low, count_mid, count_high, n, timing=TIMING):
    """Pump code from the gain-window counts at vmid - dV, vmid and vmid + dV.

    The code is rounded to nearest by an 8-bit successive approximation, as the
    RTL does it. A saturated count, a count difference of zero or less, or a
    code outside 16 to 127 sets cal_error and leaves the nominal code.
    """
    _check_n(n)
    for value in (count_low, count_mid, count_high):
        if not 0 <= value <= COUNTER_TOP:
            raise ValueError(f"count {value} is outside the counter's range")
    if COUNTER_TOP in (count_low, count_mid, count_high):
        return TrimResult(NOMINAL_CODE, True)
    if count_mid <= count_low or count_high <= count_mid:
        return TrimResult(NOMINAL_CODE, True)
    numerator, denominator = trim_terms(count_low, count_mid, count_high, n, timing)

    # Largest code with code x 2 den <= 2 num + den, which is round(num / den)
    code = 0
    for bit in (128, 64, 32, 16, 8, 4, 2, 1):
        trial = code | bit
        if trial * 2 * denominator <= 2 * numerator + denominator:
            code = trial
    if code not in TRIM_RANGE:
        return TrimResult(NOMINAL_CODE, True)
    return TrimResult(code, False)


def loop_product(code, slope_counts, timing=TIMING):
    """Icp Kvco R1 in Hz at a code, for a count slope per dV step of the gain window."""
    return code * slope_counts * 4 * FREF / (GAIN_CODE * timing.gain_window)


def sequence_cycles(band_counts=3, timing=TIMING):
    """Reference cycles from reset release to the first cycle of acquisition.

    band_counts is the number of band-search counts, 3 or 4 (BandResult.counts).
    """
    if band_counts not in (3, 4):
        raise ValueError("the band search makes 3 or 4 counts")
    return (timing.startup_cycles
            + band_counts * _count_cycles(timing.band_window, timing) + 1
            + _count_cycles(timing.recount_window, timing)
            + 2 * _count_cycles(timing.gain_window, timing)
            + timing.trim_cycles)
