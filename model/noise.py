"""Phase noise and random jitter of the loop, a model estimate from simulated sensitivities and device noise."""

import math
import re
from pathlib import Path

import numpy as np

from model.loop import sampled_open_loop
from model.spice import statements

# Best figure of merit reported for ring oscillators. A higher one means a mistake in
# the estimate, not a good ring.
RING_FOM_LIMIT = 165.0


def _vector(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name} needs at least {least} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


# Impulse sensitivity function

WINDOW_CYCLES = 4


def phase_steps(edge_trains, kick_times, settle_edges=1):
    """Time shift of the waveform at each kick, from the edges on either side of it.

    Around every kick, the settled edges back to the kick before and on to the kick after
    (at most WINDOW_CYCLES either way) are fitted at once by an offset for each edge
    train (rising or falling crossings of one node), one period and the kick's step.
    The first settle_edges edges of every train after a kick are left out while the
    disturbance dies away. The window is short, so a slow drift of the period or of the
    waveform's shape drops out. A later edge is a positive shift. Returns the shifts
    and the rms residual of the fits.
    """
    kicks = _vector(kick_times, "kick times")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must increase")
    if not edge_trains:
        raise ValueError("no edge trains")
    trains = [_vector(train, f"edge train {index}", least=4) for index, train in enumerate(edge_trains)]
    if any(np.any(np.diff(train) <= 0) for train in trains):
        raise ValueError("an edge train does not increase")
    period = float(np.median(np.diff(trains[0])))
    origin = trains[0][0]
    reach = WINDOW_CYCLES * period
    before = np.maximum(np.concatenate([[-np.inf], kicks[:-1]]), kicks - reach)
    after = np.minimum(np.concatenate([kicks[1:], [np.inf]]), kicks + reach)

    # whole cycles plus each train's own fraction of a cycle, the fraction taken on the
    # circle so that a train sitting near a whole cycle does not split
    positions, settled = [], []
    for edges in trains:
        position = (edges - origin) / period
        fraction = float(np.mod(np.angle(np.mean(np.exp(2j * math.pi * position))) / (2 * math.pi), 1.0))
        positions.append(np.round(position - fraction) + fraction)
        keep = np.ones(edges.size, dtype=bool)
        for kick in kicks:
            keep[np.nonzero(edges > kick)[0][:settle_edges]] = False
        settled.append(keep)

    shifts, squares, used = np.zeros(kicks.size), 0.0, 0
    for k in range(kicks.size):
        rows, targets = [], []
        for index, (edges, position, keep) in enumerate(zip(trains, positions, settled)):
            chosen = keep & (edges > before[k]) & (edges < after[k])
            for edge, cycles in zip(edges[chosen], position[chosen]):
                row = np.zeros(len(trains) + 2)
                row[index] = 1.0
                row[-2] = cycles * period
                row[-1] = 1.0 if edge > kicks[k] else 0.0
                rows.append(row)
                targets.append(edge - origin)
        matrix = np.array(rows)
        if matrix.size == 0:
            raise ValueError(f"no settled edges around kick {k}")
        present = np.any(matrix[:, :len(trains)] != 0, axis=0)
        matrix = matrix[:, np.concatenate([present, [True, True]])]
        if matrix.shape[0] <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise ValueError(f"the edges around kick {k} do not pin down its step; kicks too close or edges too few")
        solution, *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
        residual = np.array(targets) - matrix @ solution
        shifts[k] = solution[-1]
        squares += float(np.sum(residual ** 2))
        used += residual.size
    return shifts, math.sqrt(squares / used)


def kick_phases(kick_times, reference_edges):
    """Phase of each kick in cycles (0 to 1) after the last earlier reference edge."""
    kicks = _vector(kick_times, "kick times")
    edges = _vector(reference_edges, "reference edges", least=2)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("reference edges must increase")
    index = np.searchsorted(edges, kicks) - 1
    if np.any(index < 0) or np.any(index >= edges.size - 1):
        raise ValueError("a kick lies outside the reference edges")
    return (kicks - edges[index]) / (edges[index + 1] - edges[index])


def phase_per_charge(shifts, charges, period):
    """Phase advance per injected charge (rad/C); a later edge is a phase lag.

    Times q_max of the node, this is the ISF sample Gamma.
    """
    shifts = _vector(shifts, "time shifts")
    charges = _vector(charges, "kick charges")
    if shifts.shape != charges.shape:
        raise ValueError("time shifts and kick charges differ in length")
    if np.any(charges == 0):
        raise ValueError("a kick has no charge")
    period = _positive(period, "period")
    return -2 * math.pi * shifts / period / charges


def periodic_resample(phases, values, grid):
    """Linear interpolation of samples over one cycle (phases in cycles) onto grid."""
    phases = _vector(phases, "phases", least=2)
    values = _vector(values, "values", least=2)
    if phases.shape != values.shape:
        raise ValueError("phases and values differ in length")
    grid = _vector(grid, "grid")
    return np.interp(np.mod(grid, 1.0), np.mod(phases, 1.0), values, period=1.0)


def isf_figures(phases, gamma, points=720):
    """Gamma_rms and Gamma_dc of an ISF sampled at phases (cycles), over one whole cycle."""
    grid = np.arange(points) / points
    curve = periodic_resample(phases, gamma, grid)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def linearity_error(small, large):
    """Largest difference of two ISF sample sets at the same phases, as a share of the largest |Gamma|."""
    small = _vector(small, "small-kick ISF")
    large = _vector(large, "large-kick ISF")
    if small.shape != large.shape:
        raise ValueError("ISF sample sets differ in length")
    top = np.max(np.abs(np.concatenate([small, large])))
    if top == 0:
        raise ValueError("the ISF is zero at every sample")
    return float(np.max(np.abs(small - large)) / top)


# Ring phase noise from the frozen-cycle noise currents

def cross_spectra(single, differences):
    """Noise current matrix S_kl from the PSDs of each i_k and of each i_k - i_l.

    single[k] and differences[(k, l)] are arrays over frequency. The real part of the
    cross spectrum is (S_k + S_l - S_{k-l}) / 2.
    """
    count = len(single)
    if count == 0:
        raise ValueError("no noise currents")
    spectra = [_vector(s, f"noise current {k}") for k, s in enumerate(single)]
    size = spectra[0].size
    if any(s.size != size for s in spectra):
        raise ValueError("noise currents differ in length")
    matrix = np.zeros((count, count, size))
    for k in range(count):
        matrix[k, k] = spectra[k]
    for k in range(count):
        for l in range(k + 1, count):
            if (k, l) not in differences:
                raise ValueError(f"the difference of currents {k} and {l} is missing")
            difference = _vector(differences[(k, l)], f"difference {k}-{l}")
            if difference.size != size:
                raise ValueError("noise currents differ in length")
            matrix[k, l] = matrix[l, k] = 0.5 * (spectra[k] + spectra[l] - difference)
    if any(np.any(s < 0) for s in spectra):
        raise ValueError("a noise PSD is negative")
    return matrix


def weighted_psd(matrix, weights):
    """PSD of sum_k w_k i_k from the cross-spectral matrix."""
    weights = _vector(weights, "weights")
    matrix = np.asarray(matrix, dtype=float)
    if matrix.ndim != 3 or matrix.shape[0] != weights.size or matrix.shape[1] != weights.size:
        raise ValueError("weights do not match the cross-spectral matrix")
    return np.einsum("k,klf,l->f", weights, matrix, weights)


def ring_rate_noise(weighted, frequencies, white_frequency):
    """White and flicker parts of the phase-rate noise (rad^2/s^2/Hz) of a ring.

    weighted[m] is the PSD over frequencies of sum_k (dphi/dq)_k i_k with the ring frozen
    at cycle point m. The white level at each point is its value at white_frequency
    (about f0, where white noise folds down from). The flicker part is what lies above
    that level, averaged over the cycle in amplitude, which is an upper bound because
    the sign of each source's contribution is not known.
    Returns (white, flicker) with flicker an array over frequencies.
    """
    frequencies = _vector(frequencies, "frequencies", least=2)
    weighted = np.asarray(weighted, dtype=float)
    if weighted.ndim != 2 or weighted.shape[1] != frequencies.size or weighted.shape[0] < 2:
        raise ValueError("weighted PSDs must be cycle points by frequencies")
    if not np.all(np.isfinite(weighted)) or np.any(weighted < 0):
        raise ValueError("a weighted PSD is negative or not finite")
    white_frequency = _positive(white_frequency, "white frequency")
    if not frequencies[0] <= white_frequency <= frequencies[-1]:
        raise ValueError("the white frequency lies outside the simulated frequencies")
    level = np.array([np.exp(np.interp(math.log(white_frequency), np.log(frequencies), np.log(np.maximum(row, 1e-300))))
                      for row in weighted])
    excess = np.maximum(weighted - level[:, None], 0.0)
    return float(np.mean(level)), np.mean(np.sqrt(excess), axis=0) ** 2


def frozen_gain(weights, currents):
    """Frequency change (Hz per unit) from the node currents' change at every frozen point.

    weights[m, k] is dphi/dq of node k and currents[m, k] its current's change at cycle
    point m; the phase rate is their sum, averaged over the cycle.
    """
    weights = np.asarray(weights, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if weights.ndim != 2 or weights.shape != currents.shape or weights.shape[0] < 2:
        raise ValueError("weights and currents must be matching cycle points by nodes")
    if not (np.all(np.isfinite(weights)) and np.all(np.isfinite(currents))):
        raise ValueError("weights or currents hold a value that is not finite")
    return float(np.mean(np.sum(weights * currents, axis=1)) / (2 * math.pi))


def ring_phase_noise(offsets, white, flicker_frequencies, flicker):
    """L(f) in linear units (1/Hz) of the free-running ring from its phase-rate noise."""
    offsets = _vector(offsets, "offsets")
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    flicker_frequencies = _vector(flicker_frequencies, "flicker frequencies", least=2)
    flicker = _vector(flicker, "flicker PSD", least=2)
    if flicker.shape != flicker_frequencies.shape:
        raise ValueError("flicker PSD and its frequencies differ in length")
    if not math.isfinite(white) or white < 0 or np.any(flicker < 0):
        raise ValueError("a phase-rate PSD is negative")
    rate = white + log_interp(offsets, flicker_frequencies, flicker)
    return rate / (2 * (2 * math.pi * offsets) ** 2)


def log_interp(x, xp, fp):
    """Interpolation in log-log, with zeros kept as zeros and ends held flat."""
    x = np.asarray(x, dtype=float)
    logs = np.log(np.maximum(fp, 1e-300))
    values = np.exp(np.interp(np.log(x), np.log(xp), logs))
    return np.where(values < 1e-290, 0.0, values)


def figure_of_merit(l_dbc, f0, offset, power):
    """FoM = -L + 20 log10(f0 / offset) - 10 log10(P / 1 mW), in dB.

    A figure above the ring limit means the estimate is wrong, so it raises.
    """
    if not math.isfinite(l_dbc):
        raise ValueError("phase noise is not finite")
    f0 = _positive(f0, "f0")
    offset = _positive(offset, "offset")
    power = _positive(power, "power")
    fom = -l_dbc + 20 * math.log10(f0 / offset) - 10 * math.log10(power / 1e-3)
    if fom > RING_FOM_LIMIT:
        raise ValueError(f"ring FoM {fom:.1f} dB beats the {RING_FOM_LIMIT:.0f} dB known for rings; "
                         "the noise estimate is wrong")
    return fom


# Ring devices that carry DC only

# A net within this share of the supply from a rail is a logic level, not a bias.
RAIL_SHARE = 0.05


def cell_devices(cell_text, instance, nets):
    """Devices of a subcircuit placed as instance, each as path -> (nets, model).

    nets are what the instance's pins are wired to; the cell's own nodes become
    instance.node and ground stays 0.
    """
    lines = statements(cell_text)
    if not lines or lines[0].split()[0].lower() != ".subckt" or lines[-1].split()[0].lower() != ".ends":
        raise ValueError(f"{instance}: not one .subckt block")
    pins = lines[0].split()[2:]
    if len(pins) != len(nets):
        raise ValueError(f"{instance}: {len(nets)} nets for {len(pins)} pins")
    wired = dict(zip(pins, nets))
    place = lambda node: "0" if node == "0" else wired.get(node, f"{instance}.{node}")
    devices = {}
    for line in lines[1:-1]:
        words = line.split()
        kind = words[0][0].lower()
        positional = [word for word in words if "=" not in word]
        if kind == "x":
            if len(positional) < 3:
                raise ValueError(f"{instance}: unreadable instance {line}")
            nodes, model = positional[1:-1], positional[-1]
        elif kind in "rcl":
            if len(positional) < 3:
                raise ValueError(f"{instance}: unreadable device {line}")
            nodes, model = positional[1:3], kind
        elif kind == "m":
            if len(positional) < 6:
                raise ValueError(f"{instance}: unreadable transistor {line}")
            nodes, model = positional[1:5], positional[5]
        else:
            raise ValueError(f"{instance}: a {words[0]} device is not expected in a ring cell")
        devices[f"{instance}.{words[0].lower()}"] = (tuple(place(node) for node in nodes), model.lower())
    return devices


def gate_net(device):
    nets, model = device
    return nets[1] if "fet" in model and len(nets) == 4 else None


def classify_devices(devices, swings, limit):
    """Split devices into those whose every terminal swings at most limit (DC) and the rest (switched).

    swings maps every net but ground to its peak-to-peak swing over the oscillating cycle.
    """
    limit = _positive(limit, "swing limit")
    dc, switched = [], []
    for path, (nets, _) in sorted(devices.items()):
        values = []
        for net in nets:
            if net == "0":
                values.append(0.0)
            elif net not in swings:
                raise ValueError(f"no swing for {net} of {path}")
            else:
                values.append(float(swings[net]))
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise ValueError(f"{path} has a swing that is negative or not finite")
        (dc if max(values) <= limit else switched).append(path)
    if not dc or not switched:
        raise ValueError(f"{len(dc)} DC and {len(switched)} switched devices; a ring has both")
    return dc, switched


def sensitivity_nets(devices, switched, swings, means, vdd, limit, exclude=()):
    """DC nets that drive a gate of a switched device, logic levels and the excluded nets left out."""
    limit = _positive(limit, "swing limit")
    vdd = _positive(vdd, "vdd")
    found = set()
    for path in switched:
        net = gate_net(devices[path])
        if net is None or net == "0" or net in exclude:
            continue
        if net not in swings or net not in means:
            raise ValueError(f"no swing or mean for {net}")
        if swings[net] > limit:
            continue
        if min(means[net], vdd - means[net]) < RAIL_SHARE * vdd:
            continue
        found.add(net)
    return sorted(found)


def offset_sensitivity(high, low, offset):
    """Frequency change per volt from two runs at +offset and -offset on one net."""
    offset = _positive(offset, "offset")
    high = _positive(high, "frequency at +offset")
    low = _positive(low, "frequency at -offset")
    return (high - low) / (2 * offset)


def gain_scaled(psd, kvco, kvco_isf):
    """A ring PSD taken to the ring's measured gain: times (kvco / kvco_isf)^2."""
    psd = _vector(psd, "PSD")
    if np.any(psd < 0):
        raise ValueError("a PSD is negative")
    return psd * (_positive(kvco, "kvco") / _positive(kvco_isf, "frozen-cycle kvco")) ** 2


def shift_of_nets(stopped, running, nets):
    """Largest |stopped - running| over nets, and the net where it lies."""
    if not nets:
        raise ValueError("no nets to compare")
    worst, where = -1.0, None
    for net in nets:
        if net not in stopped or net not in running:
            raise ValueError(f"{net} lacks a stopped or a running level")
        shift = abs(float(stopped[net]) - float(running[net]))
        if not math.isfinite(shift):
            raise ValueError(f"{net} has a level that is not finite")
        if shift > worst:
            worst, where = shift, net
    return worst, where


# Other sources

def edge_jitter(current_psd, capacitance, slew, swing):
    """Rms timing error of one edge from a white noise current during its slew.

    The noise charge builds up from the start of the edge to the mid-swing crossing,
    (swing / 2) / slew, and is read as time through the charging current C slew.
    """
    current_psd = float(current_psd)
    if not math.isfinite(current_psd) or current_psd < 0:
        raise ValueError("noise current PSD must be finite and not negative")
    capacitance = _positive(capacitance, "capacitance")
    slew = _positive(slew, "slew rate")
    swing = _positive(swing, "swing")
    duration = 0.5 * swing / slew
    return math.sqrt(0.5 * current_psd * duration) / (capacitance * slew)


# Loop shaping

def loop_responses(loop, frequencies):
    """|G/(1+G)|^2 and |1/(1+G)|^2 of the sampled loop at frequencies."""
    frequencies = _vector(frequencies, "frequencies")
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    gain = sampled_open_loop(loop)
    z = np.exp(2j * math.pi * frequencies * gain.period)
    value = gain(z)
    return np.abs(value / (1 + value)) ** 2, np.abs(1 / (1 + value)) ** 2


def ring_in_loop(l_free, error_response):
    """Ring noise high-passed by the loop."""
    return _same(l_free, error_response) * np.asarray(error_response)


def pump_in_loop(current_psd, icp, n, closed_response):
    """Pump noise current (A^2/Hz at cp), referred to the PFD and low-passed by N times the loop."""
    icp = _positive(icp, "icp")
    current_psd = _same(current_psd, closed_response)
    phase = current_psd * (2 * math.pi / icp) ** 2 * n ** 2 * np.asarray(closed_response)
    return 0.5 * phase


def vctrl_in_loop(voltage_psd, kvco, frequencies, error_response):
    """Noise voltage on vctrl (V^2/Hz), through Kvco (Hz/V) and the loop's high-pass."""
    kvco = _positive(kvco, "kvco")
    frequencies = _vector(frequencies, "frequencies")
    voltage_psd = _same(voltage_psd, error_response)
    if voltage_psd.size != frequencies.size:
        raise ValueError("PSD and frequencies differ in length")
    return 0.5 * voltage_psd * (kvco / frequencies) ** 2 * np.asarray(error_response)


def divider_in_loop(edge_sigma, fref, f0, closed_response):
    """White edge jitter of the divided clock, sampled once a reference period."""
    fref = _positive(fref, "fref")
    f0 = _positive(f0, "f0")
    response = _vector(closed_response, "closed-loop response")
    if not math.isfinite(edge_sigma) or edge_sigma < 0:
        raise ValueError("edge jitter must be finite and not negative")
    return (2 * math.pi * f0) ** 2 * edge_sigma ** 2 / fref * response


def _same(psd, response):
    psd = _vector(psd, "PSD")
    response = _vector(response, "response")
    if psd.shape != response.shape:
        raise ValueError("PSD and response differ in length")
    if np.any(psd < 0) or np.any(response < 0):
        raise ValueError("a PSD is negative")
    return psd


# Integration

def rms_jitter(frequencies, l_linear, f0, f_low=1e4, f_high=2e7):
    """sigma = sqrt(2 integral L df) / (2 pi f0) over f_low to f_high, log-log trapezoids."""
    frequencies = _vector(frequencies, "frequencies", least=2)
    l_linear = _vector(l_linear, "phase noise", least=2)
    if frequencies.shape != l_linear.shape:
        raise ValueError("phase noise and frequencies differ in length")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must increase")
    if np.any(l_linear < 0):
        raise ValueError("phase noise is negative")
    f0 = _positive(f0, "f0")
    if frequencies[0] > f_low * (1 + 1e-9) or frequencies[-1] < f_high * (1 - 1e-9):
        raise ValueError("phase noise does not span the integration band")
    grid = np.geomspace(f_low, f_high, 4001)
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(l_linear, 1e-300))))
    values[values < 1e-290] = 0.0
    power = np.trapezoid(values, grid)
    return math.sqrt(2 * power) / (2 * math.pi * f0)


def dbc(l_linear):
    return 10 * np.log10(np.maximum(np.asarray(l_linear, dtype=float), 1e-300))


# Per-device noise of a .noise run

_DEVICE_TOTALS = (re.compile(r"onoise\.m\.(?P<path>.+)\.msky130_fd_pr__\w+"),
                  re.compile(r"onoise_r\.(?P<path>.+)\.r(?:body|head|tail|end)"),
                  re.compile(r"onoise_d\.(?P<path>.+)\.dsky130_fd_pr__(?!\w*_(?:1overf|id|rs)$)\w+"))


def read_ascii_raw(path):
    """Vectors of an ngspice ascii raw file, real parts, by name."""
    lines = Path(path).read_text().splitlines()
    names, count, start = [], None, None
    for index, line in enumerate(lines):
        if line.startswith("No. Points:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            position = index + 1
            while position < len(lines) and not lines[position].startswith("Values:"):
                words = lines[position].split()
                if len(words) >= 2:
                    names.append(words[1])
                position += 1
        elif line.startswith("Values:"):
            start = index + 1
            break
    if count is None or start is None or not names:
        raise ValueError(f"{path}: not an ascii raw file with values")
    words = " ".join(lines[start:]).split()
    step = len(names) + 1
    if len(words) != count * step:
        raise ValueError(f"{path}: {len(words)} values for {count} points of {len(names)} vectors")
    table = np.array([[float(word.split(",")[0]) for word in words[i * step + 1:(i + 1) * step]]
                      for i in range(count)])
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def device_spectra(vectors):
    """Frequencies, and the output noise PSD of each device (instance path, two levels deep)."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise ValueError("the noise vectors hold no frequency or onoise_spectrum")
    devices = {}
    for name, density in vectors.items():
        for pattern in _DEVICE_TOTALS:
            found = pattern.fullmatch(name)
            if found:
                key = ".".join(found.group("path").split(".")[:2])
                devices[key] = devices.get(key, 0.0) + np.asarray(density) ** 2
                break
    if not devices:
        raise ValueError("no per-device noise vectors; the noise run needs its summary points")
    total = np.asarray(vectors["onoise_spectrum"]) ** 2
    summed = sum(devices.values())
    if np.max(np.abs(summed / total - 1)) > 0.05:
        raise ValueError(f"the devices' noise sums to {np.max(summed / total):.3f} of the output's at most")
    return np.asarray(vectors["frequency"]), devices


def source_groups(devices, instance, named):
    """PSD of the devices under one instance, of a named set, and of the rest."""
    missing = [name for name in named if name not in devices]
    if missing:
        raise ValueError(f"no noise from {', '.join(missing)}")
    bias = [key for key in devices if key.split(".")[0] == instance]
    if not bias:
        raise ValueError(f"no noise from any device of {instance}")
    rest = [key for key in devices if key not in bias and key not in named]
    return {"bias": sum(devices[key] for key in bias),
            "floor": sum(devices[key] for key in named),
            "rest": sum(devices[key] for key in rest)}
