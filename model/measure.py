"""Edge, phase, settling and power measurements on simulated waveforms."""

from dataclasses import dataclass

import numpy as np


def waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be one-dimensional and of equal length")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    return time, values


def edges(time, values, threshold, rising=True, hysteresis=0.0):
    """Times at which the waveform crosses threshold, interpolated linearly.

    An edge counts only once the signal has gone from below threshold - hysteresis/2
    to above threshold + hysteresis/2 (or the reverse for falling edges), and its time
    is the last threshold crossing on the way, so a glitch inside the band is ignored.
    """
    time, values = waveform(time, values)
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if not rising:
        values, threshold = -values, -threshold
    low, high = threshold - 0.5 * hysteresis, threshold + 0.5 * hysteresis

    # Schmitt state, carried through the band
    state = np.where(values > high, 1, np.where(values < low, -1, 0))
    marked = np.nonzero(state)[0]
    if marked.size == 0:
        return np.array([])
    held = state[marked]
    arrivals = marked[1:][(held[:-1] == -1) & (held[1:] == 1)]
    departures = marked[:-1][(held[:-1] == -1) & (held[1:] == 1)]

    result = np.empty(arrivals.size)
    for index, (first, last) in enumerate(zip(departures, arrivals)):
        span = values[first:last + 1]
        crossings = np.nonzero((span[:-1] < threshold) & (span[1:] >= threshold))[0]
        i = first + int(crossings[-1])
        fraction = (threshold - values[i]) / (values[i + 1] - values[i])
        result[index] = time[i] + fraction * (time[i + 1] - time[i])
    return result


def rising_edges(time, values, threshold, hysteresis=0.0):
    return edges(time, values, threshold, True, hysteresis)


def falling_edges(time, values, threshold, hysteresis=0.0):
    return edges(time, values, threshold, False, hysteresis)


def _edge_train(edge_times, least=2):
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or edge_times.size < least:
        raise ValueError(f"need at least {least} edges, got {edge_times.size}")
    if not np.all(np.isfinite(edge_times)) or np.any(np.diff(edge_times) <= 0):
        raise ValueError("edge times must be finite and increasing")
    return edge_times


def periods(edge_times):
    return np.diff(_edge_train(edge_times))


def frequency(edge_times):
    """Mean frequency over the whole train, in Hz."""
    edge_times = _edge_train(edge_times)
    return (edge_times.size - 1) / (edge_times[-1] - edge_times[0])


def phase_errors(reference_edges, divided_edges):
    """Divided edge minus nearest reference edge, in s, positive when the divided edge is late.

    Errors come one per reference edge, from the first. The list stops where the
    divided train ends, so reference edges more than half a reference period past
    the last divided edge are left out. Any other reference edge with no divided
    edge within half a period is an error, because it means a missing or extra edge.
    """
    reference = _edge_train(reference_edges)
    divided = _edge_train(divided_edges, least=1)
    half = 0.5 * float(np.median(np.diff(reference)))
    reference = reference[reference <= divided[-1] + half]
    if reference.size == 0:
        raise ValueError("every reference edge comes after the divided edge train")

    after = np.clip(np.searchsorted(divided, reference), 0, divided.size - 1)
    before = np.clip(after - 1, 0, divided.size - 1)
    late = divided[after] - reference
    early = divided[before] - reference
    errors = np.where(np.abs(early) < np.abs(late), early, late)
    if np.any(np.abs(errors) > half):
        worst = reference[np.argmax(np.abs(errors) > half)]
        raise ValueError(f"reference edge at {worst:.6g} s has no divided edge within half a period")
    return errors


def mean_drift(times, values, window, count):
    """Change of the mean of count values over the last window seconds of the record.

    Taking means first keeps cycle-to-cycle noise out of a slow drift.
    """
    times, values = waveform(times, values)
    if not window > 0:
        raise ValueError("window must be positive")
    if count < 1:
        raise ValueError("count must be at least 1")
    earlier = np.nonzero(times <= times[-1] - window)[0]
    if earlier.size < count or values.size < count:
        raise ValueError(f"record is too short for {count} values a window of {window:.4g} s apart")
    end = earlier[-1] + 1
    return float(np.mean(values[-count:]) - np.mean(values[end - count:end]))


def cycle_counts(fast_edges, divided_edges):
    """Fast edges in each interval between successive divided edges, the later edge counted.

    An edge of the fast train that coincides with a divided edge falls in the
    interval that the divided edge closes.
    """
    fast = _edge_train(fast_edges, least=1)
    divided = _edge_train(divided_edges)
    if fast[0] > divided[0] or fast[-1] < divided[-1]:
        raise ValueError("the fast edge train does not span the divided edges")
    return np.diff(np.searchsorted(fast, divided, side="right"))


def chain_delay(trains):
    """Delay from each edge of the first train through the chain to the last train's edges.

    trains lists the edge times of each stage, from the source to the output.
    Walking back from each output edge, every stage takes its own latest edge at or
    before the edge it caused, so a delay longer than a source period is still
    traced to the right source edge. Output edges that reach back past the start of
    a train are left out. Returns the delays in s, one per traced output edge.
    """
    if len(trains) < 2:
        raise ValueError("a chain needs at least two edge trains")
    trains = [_edge_train(train, least=1) for train in trains]
    delays = []
    for end in trains[-1]:
        edge = end
        for train in reversed(trains[:-1]):
            index = np.searchsorted(train, edge, side="right") - 1
            if index < 0:
                break
            edge = train[index]
        else:
            delays.append(end - edge)
    if not delays:
        raise ValueError("no output edge can be traced back to a source edge")
    return np.array(delays)


def transition_times(time, values, low, high):
    """Mean rise and fall times between the levels low and high, in s.

    A rise runs from the last crossing of low to the following crossing of high.
    """
    if not low < high:
        raise ValueError("low must be under high")
    rise_start = rising_edges(time, values, low)
    rise_end = rising_edges(time, values, high)
    fall_start = falling_edges(time, values, high)
    fall_end = falling_edges(time, values, low)

    def spans(starts, ends):
        if starts.size == 0 or ends.size == 0:
            raise ValueError("the waveform has no whole transition between the levels")
        ends = ends[ends > starts[0]]
        count = min(starts.size, ends.size)
        widths = ends[:count] - starts[:count]
        if count == 0 or np.any(widths <= 0):
            raise ValueError("transitions between the levels do not pair up")
        return float(np.mean(widths))

    return spans(rise_start, rise_end), spans(fall_start, fall_end)


def duty_cycle(time, values, threshold, start=None, stop=None, hysteresis=0.0):
    """Mean high time over period, for the whole cycles that start and end inside [start, stop]."""
    rising = rising_edges(time, values, threshold, hysteresis)
    falling = falling_edges(time, values, threshold, hysteresis)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise ValueError("no whole cycle lies inside the window")

    # The Schmitt state alternates, so one falling edge follows each rising edge.
    following = falling[np.searchsorted(falling, rising[:-1])]
    return float(np.mean((following - rising[:-1]) / np.diff(rising)))


def mean_power(time, current, voltage, start, stop):
    """Mean of current times voltage over [start, stop], in W.

    current is the current drawn from the supply, which is minus ngspice's i(vdd),
    and voltage may be one number or a waveform.
    """
    time, current = waveform(time, current)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    waveform(time, voltage)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is not inside the waveform")
    power = voltage * current
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(grid, time, power)
    return float(np.trapezoid(samples, grid) / (stop - start))


# ngspice wrdata files

@dataclass(frozen=True)
class Waveforms:
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        if name in self.signals:
            return self.signals[name]
        if name == "time":
            return self.time
        raise KeyError(f"no signal {name!r}; the file holds {', '.join(self.signals)}")

    def __contains__(self, name):
        return name in self.signals or name == "time"


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None, single_scale=False):
    """Read an ngspice wrdata file, with or without wr_vecnames and wr_singlescale.

    Without a header the signals are called by names, or v1, v2 and so on. Every
    column must parse and every time column must match the first, so a garbled,
    truncated or empty file raises ValueError.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle]
    rows = [(number, tokens) for number, tokens in enumerate(lines, start=1) if tokens]
    if not rows:
        raise ValueError(f"{path} is empty")

    header = None
    if not all(_is_number(token) for token in rows[0][1]):
        header = rows[0][1]
        rows = rows[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two time points")

    width = len(rows[0][1])
    data = np.empty((len(rows), width))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != width:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns where {width} were expected")
        try:
            data[index] = [float(token) for token in tokens]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")

    if header is not None:
        if len(header) != width:
            raise ValueError(f"{path}: header has {len(header)} names for {width} columns")
        single_scale = not (width % 2 == 0 and all(header[i] == header[0] for i in range(0, width, 2)))

    if single_scale:
        if width < 2:
            raise ValueError(f"{path} has no signal column")
        columns = list(range(1, width))
    else:
        if width % 2:
            raise ValueError(f"{path} has {width} columns, not time and value pairs")
        columns = list(range(1, width, 2))
        for i in range(2, width, 2):
            if not np.array_equal(data[:, i], data[:, 0]):
                raise ValueError(f"{path}: time column {i + 1} differs from the first")

    if header is not None:
        labels = [header[i] for i in columns]
    elif names is not None:
        labels = list(names)
    else:
        labels = [f"v{i + 1}" for i in range(len(columns))]
    if len(labels) != len(columns):
        raise ValueError(f"{path} has {len(columns)} signals but {len(labels)} names were given")
    if len(set(labels)) != len(labels):
        raise ValueError(f"{path} repeats a signal name")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase strictly")
    return Waveforms(time, {label: data[:, column] for label, column in zip(labels, columns)})

