"""Continuous-time approximation of the loop in python-control, for comparison only."""

import math

import control
import numpy as np

from model.loop import response_figures


def continuous_open_loop(loop):
    """L(s) = Kd Z(s) Kvco / (s N), the pump's average current taken as continuous."""
    numerator, denominator = loop.open_loop_s()
    return control.tf(numerator, denominator)


def continuous_closed_loop(loop):
    return control.feedback(continuous_open_loop(loop), 1)


def continuous_bandwidth_and_peaking(loop):
    closed = continuous_closed_loop(loop)
    if not np.all(np.real(closed.poles()) < 0.0):
        raise ValueError("continuous closed loop is unstable")

    def magnitude(frequency):
        return np.abs(closed(2j * math.pi * np.asarray(frequency, dtype=float)))

    return response_figures(magnitude, 1.0, 1e12, points=12001)


def continuous_step_response(loop, cycles, phase_error0_s):
    """Phase error (s) sampled at k Ti after a reference phase step, 1 / (1 + L)."""
    error = control.feedback(1, continuous_open_loop(loop))
    times = np.arange(int(cycles)) * loop.period
    response = control.step_response(error, T=times)
    return phase_error0_s * np.asarray(response.outputs).reshape(-1)
