"""Edge-by-edge simulation of the third-order loop with finite pump pulses."""

from dataclasses import dataclass

import numpy as np
from scipy import linalg


def network_matrices(params):
    """State (v_c1, v_cp, v_ctrl, divided phase in cycles) and its input vectors.

    Returns A, the input per ampere of pump current, and the input per hertz of
    oscillator frequency offset.
    """
    r1, c1, c2, r3, c3 = params.r1, params.c1, params.c2, params.r3, params.c3
    a = np.array([
        [-1.0 / (r1 * c1), 1.0 / (r1 * c1), 0.0, 0.0],
        [1.0 / (r1 * c2), -1.0 / (r1 * c2) - 1.0 / (r3 * c2), 1.0 / (r3 * c2), 0.0],
        [0.0, 1.0 / (r3 * c3), -1.0 / (r3 * c3), 0.0],
        [0.0, 0.0, params.kvco / params.n, 0.0],
    ])
    per_ampere = np.array([0.0, 1.0 / c2, 0.0, 0.0])
    per_hertz = np.array([0.0, 0.0, 0.0, 1.0 / params.n])
    return a, per_ampere, per_hertz


@dataclass(frozen=True)
class LoopRun:
    reference_edges: np.ndarray
    divided_edges: np.ndarray
    vctrl: np.ndarray

    @property
    def phase_error(self):
        return self.divided_edges - self.reference_edges


class _Network:
    """Filter and oscillator phase, advanced exactly for a constant pump current."""

    def __init__(self, params, freq_error0_hz):
        self.a, self.per_ampere, per_hertz = network_matrices(params)
        self.offset = per_hertz * freq_error0_hz

    def derivative(self, state, current):
        return self.a @ state + self.per_ampere * current + self.offset

    def advance(self, state, duration, current):
        if duration == 0.0:
            return state.copy()
        size = state.size
        augmented = np.zeros((size + 1, size + 1))
        augmented[:size, :size] = self.a
        augmented[:size, size] = self.per_ampere * current + self.offset
        step = linalg.expm(augmented * duration)
        return step[:size, :size] @ state + step[:size, size]


def _divided_edge(network, fref, state, start, span, current, target):
    """Time and state at which the divided phase reaches the cycle count target.

    Newton steps on the exact solution, kept inside a bracket that shrinks by
    bisection whenever a step would leave it.
    """
    def residual(state_at, time):
        return fref * time + state_at[3] - target

    if residual(state, start) >= 0.0:
        return start, state.copy()

    low, high = 0.0, span
    tolerance = 1e-12 + 8.0 * np.finfo(float).eps * abs(target)
    tau = 0.5 * span
    for _ in range(200):
        state_at = network.advance(state, tau, current)
        value = residual(state_at, start + tau)
        if abs(value) <= tolerance or high - low <= 1e-13 * span:
            return start + tau, state_at
        if value < 0.0:
            low = tau
        else:
            high = tau
        slope = fref + network.derivative(state_at, current)[3]
        step = tau - value / slope if slope > 0.0 else -1.0
        tau = step if low < step < high else 0.5 * (low + high)
    raise RuntimeError("divided edge search did not converge")


def simulate_loop(params, cycles, phase_error0_s=0.0, freq_error0_hz=0.0):
    """Tri-state detector, pump and filter, stepped from edge to edge.

    Reference edges fall at k Ti. The pump sources icp from a reference edge to the
    matching divided edge when the divided clock lags, and sinks it from the divided
    edge to the reference edge when it leads, so a large phase error gives wide
    pulses and, past a cycle, a held output. The filter starts with every capacitor
    at the same voltage and the oscillator freq_error0_hz above N fref, and divided
    edge 0 falls phase_error0_s after reference edge 0.
    """
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("need at least one reference cycle")
    network = _Network(params, freq_error0_hz)
    fref, ti, icp = params.fref, params.period, params.icp

    # Initial divided phase
    state = np.zeros(4)
    if phase_error0_s > 0.0:
        start = 0.0
        during_pulse = network.advance(state, phase_error0_s, icp)[3]
        state[3] = -(fref * phase_error0_s + during_pulse)
    else:
        start = phase_error0_s
        state[3] = -fref * phase_error0_s

    time = start
    up = down = False
    reference, divided, vctrl = [], [], []
    for _ in range(4 * cycles + 16):
        if len(reference) >= cycles and len(divided) >= cycles:
            break
        current = icp * (int(up) - int(down))
        next_reference = len(reference) * ti
        at_reference = network.advance(state, next_reference - time, current)

        if fref * next_reference + at_reference[3] >= len(divided):
            time, state = _divided_edge(network, fref, state, time, next_reference - time,
                                        current, len(divided))
            divided.append(time)
            if up:
                up = False
            else:
                down = True
        else:
            time, state = next_reference, at_reference
            reference.append(time)
            vctrl.append(state[2])
            if down:
                down = False
            else:
                up = True

        divided_rate = fref + network.derivative(state, 0.0)[3]
        if not divided_rate > 0.0:
            raise RuntimeError(f"oscillator stopped at t = {time:.4g} s")
    else:
        raise RuntimeError("edge count ran past its limit")

    return LoopRun(np.array(reference[:cycles]), np.array(divided[:cycles]), np.array(vctrl[:cycles]))


def simulate_step(params, cycles, phase_error0_s, freq_error0_hz=0.0):
    """Phase error at the detector (s) for each reference cycle, positive when the divided clock lags."""
    return simulate_loop(params, cycles, phase_error0_s, freq_error0_hz).phase_error


def state_space_step(params, cycles, phase_error0_s, freq_error0_hz=0.0):
    """The same step with the pump charge of each cycle delivered as an impulse at k Ti."""
    a, per_ampere, per_hertz = network_matrices(params)
    ti = params.period
    size = a.shape[0]
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a
    augmented[:size, size] = per_hertz * freq_error0_hz
    step = linalg.expm(augmented * ti)
    transition, drift = step[:size, :size], step[:size, size]

    state = np.zeros(size)
    state[3] = -params.fref * phase_error0_s
    errors = np.empty(int(cycles))
    for k in range(errors.size):
        errors[k] = -state[3] * ti
        state = state + per_ampere * params.icp * errors[k]
        state = transition @ state + drift
    return errors
