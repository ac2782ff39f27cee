"""Reference ripple, spur level and dead-zone gain for the spur bench."""

import numpy as np

from model.measure import waveform


def ripple_amplitude(time, values, frequency, start, cycles, harmonics=8, drift_order=3,
                     points_per_cycle=512, least_points_per_cycle=16):
    """Peak amplitude of the component at frequency over whole cycles from start, in the values' unit.

    The record is resampled uniformly and fitted, by least squares, with a
    polynomial drift and the first harmonics of frequency. Over whole cycles the
    harmonics are the DFT bins of the window, and the joint fit keeps a slow drift
    of the loop out of the fundamental, where a plain DFT would leak it in.
    """
    time, values = waveform(time, values)
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    if int(cycles) != cycles or cycles < 2:
        raise ValueError("the window needs a whole number of at least two cycles")
    if harmonics < 1 or drift_order < 0 or points_per_cycle < 4 * harmonics:
        raise ValueError("too few harmonics or points a cycle for the fit")
    period = 1.0 / frequency
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is not inside the record "
                         f"({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < least_points_per_cycle * cycles:
        raise ValueError(f"{inside} points in {cycles} cycles, fewer than {least_points_per_cycle} a cycle")

    count = int(cycles * points_per_cycle)
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, values)
    samples = samples - samples.mean()

    # drift as Legendre polynomials on the window, then cosine and sine pairs
    scaled = 2.0 * (grid - start) / (stop - start) - 1.0
    columns = [np.polynomial.legendre.Legendre.basis(order)(scaled) for order in range(drift_order + 1)]
    phase = 2.0 * np.pi * frequency * (grid - start)
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the fit is degenerate")
    first = drift_order + 1
    return float(np.hypot(solution[first], solution[first + 1]))


def harmonic_amplitude(time, values, frequency, start, cycles, least_points_per_cycle=16):
    """Peak amplitude at frequency of a waveform with no drift, integrated over its own time points.

    Meant for the pump's current, whose pulses are a few hundred picoseconds wide
    and would alias on any uniform grid coarse enough to be cheap.
    """
    time, values = waveform(time, values)
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("the window needs a whole number of cycles")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is not inside the record")
    inner = (time > start) & (time < stop)
    if np.count_nonzero(inner) < least_points_per_cycle * cycles:
        raise ValueError(f"{np.count_nonzero(inner)} points in {cycles} cycles, fewer than "
                         f"{least_points_per_cycle} a cycle")
    grid = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(grid, time, values)
    rotated = samples * np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2.0 * abs(np.trapezoid(rotated, grid)) / (stop - start))


def spur_dbc(kvco, amplitude, reference):
    """Sideband of a ring with gain kvco (Hz/V), modulated by amplitude (V peak) at the reference rate."""
    for name, value in (("kvco", kvco), ("amplitude", amplitude), ("reference", reference)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value}")
    return float(20.0 * np.log10(kvco * amplitude / (2.0 * reference)))


def window_charges(time, current, starts, length):
    """Integral of current over [start, start + length] for each start, in C when current is in A."""
    time, current = waveform(time, current)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0 or not length > 0:
        raise ValueError("need at least one window of positive length")
    if starts.min() < time[0] or starts.max() + length > time[-1]:
        raise ValueError("a window reaches outside the record")
    charges = []
    for start in starts:
        stop = start + length
        inner = (time > start) & (time < stop)
        if np.count_nonzero(inner) < 2:
            raise ValueError(f"window at {start:.6g} s holds fewer than two points")
        grid = np.concatenate(([start], time[inner], [stop]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def pulse_widths(time, values, threshold, starts, length):
    """Width of the first pulse above threshold in each window [start, start + length]."""
    time, values = waveform(time, values)
    rising = _crossings(time, values, threshold)
    falling = _crossings(time, -values, -threshold)
    widths = []
    for start in np.asarray(starts, dtype=float):
        begin = rising[(rising >= start) & (rising < start + length)]
        if begin.size == 0:
            raise ValueError(f"no pulse in the window at {start:.6g} s")
        end = falling[falling > begin[0]]
        if end.size == 0 or end[0] > start + length:
            raise ValueError(f"the pulse at {begin[0]:.6g} s does not end inside its window")
        widths.append(end[0] - begin[0])
    return np.array(widths)


def _crossings(time, values, threshold):
    above = values >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _offset_table(offsets, charges):
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise ValueError("offsets and charges must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets and charges must be finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise ValueError("an offset appears twice")
    return offsets, charges


def dead_zone_gain(offsets, charges, narrow=10e-12, wide=100e-12):
    """Gain near zero offset, gain over +-wide, and their ratio, from the charge a cycle at each offset.

    The narrow gain is the least-squares slope of the points within +-narrow, the
    wide gain the chord between -wide and +wide. A positive offset delays the
    divided edge, so the pump must deliver more charge: a wide gain that is not
    positive means the detector or pump is inverted or dead and nothing can be
    judged.
    """
    offsets, charges = _offset_table(offsets, charges)
    tolerance = 1e-3 * narrow
    close = np.abs(offsets) <= narrow + tolerance
    if np.count_nonzero(close) < 3 or offsets[close].min() >= 0 or offsets[close].max() <= 0:
        raise ValueError(f"need at least three offsets within +-{narrow * 1e12:g} ps, on both sides of zero")
    ends = [np.nonzero(np.abs(offsets - edge) <= tolerance)[0] for edge in (-wide, wide)]
    if any(found.size != 1 for found in ends):
        raise ValueError(f"the offsets must include -{wide * 1e12:g} and +{wide * 1e12:g} ps")
    low, high = ends[0][0], ends[1][0]
    wide_gain = (charges[high] - charges[low]) / (offsets[high] - offsets[low])
    if not wide_gain > 0:
        raise ValueError(f"charge falls as the divided edge is delayed ({wide_gain:.4g} A over +-{wide * 1e12:g} ps)")
    narrow_gain = np.polyfit(offsets[close], charges[close], 1)[0]
    return float(narrow_gain), float(wide_gain), float(narrow_gain / wide_gain)


def zero_charge_offset(offsets, charges):
    """Offset at which the charge a cycle crosses zero, interpolated between its neighbours."""
    offsets, charges = _offset_table(offsets, charges)
    signs = np.sign(charges)
    if np.any(signs == 0):
        return float(offsets[np.nonzero(signs == 0)[0][0]])
    crossings = np.nonzero(signs[:-1] != signs[1:])[0]
    if crossings.size != 1:
        raise ValueError(f"the charge changes sign {crossings.size} times over the offsets, not once")
    i = crossings[0]
    return float(offsets[i] - charges[i] * (offsets[i + 1] - offsets[i]) / (charges[i + 1] - charges[i]))


def block_ripples(time, values, frequency, start, cycles, block):
    """Ripple of each whole block of cycles from start, in order."""
    if int(block) != block or block < 2:
        raise ValueError("a block needs a whole number of at least two cycles")
    if int(cycles) != cycles or cycles < 2 * block:
        raise ValueError(f"{cycles} cycles hold fewer than two blocks of {block}")
    return np.array([ripple_amplitude(time, values, frequency, start + first / frequency, block)
                     for first in range(0, int(cycles) - int(block) + 1, int(block))])


def ripple_change(ripples, block):
    """Change of the last block's ripple from the one before, a cycle, over the last block's ripple."""
    ripples = np.asarray(ripples, dtype=float)
    if ripples.ndim != 1 or ripples.size < 2:
        raise ValueError("need the ripple of at least two blocks")
    if not np.all(np.isfinite(ripples)) or np.any(ripples <= 0):
        raise ValueError(f"a block's ripple is not positive and finite: {ripples}")
    if not block >= 1:
        raise ValueError("a block holds at least one cycle")
    return float(abs(ripples[-1] - ripples[-2]) / block / ripples[-1])


def ripple_settled(ripples, block, fraction, floor, pairs=2):
    """Whether the ripple has settled over each of the last pairs of successive blocks.

    A pair has settled when the ripple's change a cycle is under fraction of the
    later block's, or the change itself under floor.
    """
    if not (fraction > 0 and floor >= 0):
        raise ValueError("the fraction must be positive and the floor not negative")
    if int(pairs) != pairs or pairs < 1:
        raise ValueError("need at least one pair of blocks")
    ripples = np.asarray(ripples, dtype=float)
    if ripples.ndim != 1 or ripples.size < pairs + 1:
        raise ValueError(f"need the ripple of at least {pairs + 1} blocks")
    for end in range(ripples.size - pairs + 1, ripples.size + 1):
        pair = ripples[:end]
        if not (ripple_change(pair, block) <= fraction or abs(pair[-1] - pair[-2]) <= floor):
            return False
    return True


def slowest_mode_cycles(poles):
    """Time constant, in reference cycles, of the slowest of a sampled loop's closed-loop poles."""
    magnitudes = np.abs(np.asarray(poles, dtype=complex))
    if magnitudes.ndim != 1 or magnitudes.size == 0 or not np.all(np.isfinite(magnitudes)):
        raise ValueError(f"need the loop's closed-loop poles, got {poles}")
    slowest = float(magnitudes.max())
    if slowest >= 1.0:
        raise ValueError(f"a closed-loop pole sits at |z| = {slowest:.6g}, so the loop never settles")
    if slowest == 0.0:
        raise ValueError("every closed-loop pole is at z = 0")
    return float(-1.0 / np.log(slowest))


def tail_cap(time_constant, constants, block, least_blocks=2):
    """Cycles a run may take: constants time constants, in whole blocks, and at least least_blocks."""
    if not (np.isfinite(time_constant) and time_constant > 0 and constants > 0):
        raise ValueError("the time constant and their number must be positive")
    blocks = max(int(np.ceil(constants * time_constant / block)), least_blocks)
    return blocks * int(block)
