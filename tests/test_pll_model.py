from types import SimpleNamespace

import numpy as np
import pytest

from benches import pll_model
from model.band_plan import BandCurves, Curve
from model.spice import SimulationError

DIVIDER = """.subckt sacpll_div vdd vss vco p3 p2 p1 p0 div div4
xnin1 vcob vco vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
xpin1 vcob vco vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
xnin2 clk0 vcob vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xpin2 clk0 vcob vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xcell0 vdd vss clk0 p0 mod1 clk1 mod0 x1_0 y1_0 q1b_0 x2_0 y2_0 mob_0 sacpll_div_cell
.ends sacpll_div"""


def square_wave(path, freqs, windows, step=5e-12):
    """A 0 to 1.8 V square wave whose frequency changes at each window edge."""
    ends = pll_model.window_ends(windows)
    time = np.arange(0.0, ends[-1], step)
    index = np.minimum(np.searchsorted(ends, time, side="right"), len(freqs) - 1)
    phase = np.cumsum(np.asarray(freqs)[index] * step)
    values = np.where((phase % 1.0) < 0.5, 1.8, 0.0)
    with open(path, "w") as handle:
        handle.write(" time v(vco)\n")
        for t, v in zip(time, values):
            handle.write(f" {t:.10e} {v:.4e}\n")


def test_window_frequencies_of_a_stepped_square_wave(tmp_path):
    corner = SimpleNamespace(vdd=1.8)
    freqs = [0.5e9, 0.8e9, 1.25e9]
    windows = (14e-9, 12e-9, 9e-9)
    square_wave(tmp_path / "ring.txt", freqs, windows)
    measured, drift = pll_model.window_frequencies(corner, tmp_path / "ring.txt", windows)
    assert measured == pytest.approx(freqs, rel=2e-3)
    assert drift < 5e-3


def test_window_frequencies_needs_enough_edges(tmp_path):
    corner = SimpleNamespace(vdd=1.8)
    square_wave(tmp_path / "ring.txt", [0.1e9, 0.8e9], (12e-9, 12e-9))
    with pytest.raises(SimulationError):
        pll_model.window_frequencies(corner, tmp_path / "ring.txt", (12e-9, 12e-9))
    with pytest.raises(ValueError):
        pll_model.window_ends((12e-9, 1e-9))


def test_window_frequencies_refuses_a_garbled_file(tmp_path):
    (tmp_path / "ring.txt").write_text(" time v(vco)\n 0 1.8\n 1e-12 garbage\n")
    with pytest.raises(ValueError):
        pll_model.window_frequencies(SimpleNamespace(vdd=1.8), tmp_path / "ring.txt", (12e-9,))


def test_quadratic_gain_of_a_parabola():
    volts = [0.6, 0.7, 0.8, 0.9, 1.2]
    freqs = [1e9 + 400e6 * (v - 0.8) + 300e6 * (v - 0.8) ** 2 for v in volts]
    assert pll_model.quadratic_gain(volts, freqs, 0.8) == pytest.approx(400e6, rel=1e-6)
    assert pll_model.quadratic_gain(volts, freqs, 0.9) == pytest.approx(460e6, rel=1e-6)


def test_quadratic_gain_takes_every_point_near_the_lock():
    # the refined points of fast, N = 23: a gain level 0.7 mV from the lock guess,
    # and a 0.1 % reading error on it
    volts = [0.7454, 0.7854, 0.7861, 0.8254, 0.8864, 0.9863]
    freqs = [0.92e9 + 800e6 * (v - 0.7848) + 300e6 * (v - 0.7848) ** 2 for v in volts]
    freqs[2] += 0.9e6
    assert pll_model.quadratic_gain(volts, freqs, 0.7848) == pytest.approx(800e6, rel=0.05)
    order = [3, 0, 5, 1, 4, 2]
    assert pll_model.quadratic_gain([volts[i] for i in order], [freqs[i] for i in order], 0.7848) == \
        pytest.approx(pll_model.quadratic_gain(volts, freqs, 0.7848), rel=1e-9)


def test_quadratic_gain_refuses_points_all_in_one_place():
    with pytest.raises(pll_model.SimulationError):
        pll_model.quadratic_gain([0.800, 0.801, 0.805], [1.0e9, 1.001e9, 1.004e9], 0.8)


def test_merged_curve_takes_the_finer_points_in_their_span():
    grid = Curve.of([0.3, 0.5, 0.7, 0.9, 1.1, 1.3], [0.7e9, 0.8e9, 0.9e9, 1.0e9, 1.1e9, 1.2e9])
    merged = pll_model.merged_curve(grid, [0.65, 0.8, 0.95], [0.876e9, 0.95e9, 1.026e9])
    assert merged.volts == (0.3, 0.5, 0.65, 0.8, 0.95, 1.1, 1.3)
    assert merged.freqs[3] == 0.95e9
    # finer points that break monotony leave the grid alone
    assert pll_model.merged_curve(grid, [0.65, 0.8], [1.3e9, 1.25e9]) is grid


def test_divider_front_keeps_the_input_buffer_only():
    corner = SimpleNamespace(cells={"sacpll_div": DIVIDER})
    text = pll_model.divider_front(corner)
    lines = text.splitlines()
    assert lines[0] == ".subckt sacpll_div_front vdd vss vco"
    assert [line.split()[0] for line in lines[1:-1]] == ["xnin1", "xpin1", "xnin2", "xpin2"]
    assert "xcell0" not in text
    broken = SimpleNamespace(cells={"sacpll_div": DIVIDER.replace("xpin2", "xpout")})
    with pytest.raises(SimulationError):
        pll_model.divider_front(broken)


def test_extremes_follow_the_header():
    deck = SimpleNamespace(preamble=lambda title, names: [title, ".include header.spice", "* cells"])
    lines = pll_model.preamble(deck, "ring", [], ("cold", -40.0, 1.89))
    assert lines[:4] == ["ring", ".include header.spice", ".temp -40", ".param vdd=1.89"]
    assert pll_model.preamble(deck, "ring", []) == ["ring", ".include header.spice", "* cells"]


def test_windows_shrink_with_band_and_vctrl():
    first = [pll_model.point_windows(band, (0.35, 1.35))[0] for band in range(8)]
    assert all(a > b for a, b in zip(first, first[1:]))
    assert first[0] == pytest.approx(pll_model.RING_SETTLE + pll_model.RING_PERIODS * pll_model.SLOWEST_PERIOD)
    low, high = pll_model.point_windows(3, (0.35, 1.35))
    assert low > high
    reference = BandCurves.of([0.5, 1.0], [[0.5e9 * 1.1 ** b, 0.6e9 * 1.1 ** b] for b in range(8)], 0.8)
    windows = pll_model.point_windows(0, (0.5, 1.0), reference)
    assert windows[0] == pytest.approx(pll_model.RING_SETTLE + pll_model.RING_PERIODS * pll_model.SPARE / 0.5e9)
    assert windows[1] == pytest.approx(pll_model.RING_SETTLE + pll_model.RING_PERIODS * pll_model.SPARE / 0.6e9)


def test_ring_deck_alters_band_and_steps():
    corner = SimpleNamespace(vdd=1.8, cells={"sacpll_div": DIVIDER})
    deck = SimpleNamespace(preamble=lambda title, names: [title, ".include header.spice"])
    lines = pll_model.ring_deck(corner, deck, "ring_hot", [(5, (0.5, 1.0), (10e-9, 11e-9))], 9.5e-6,
                                ("hot", 125.0, 1.71))
    assert "ibias vdd ibias_vco dc 9.500000e-06" in lines
    assert lines[2:4] == [".temp 125", ".param vdd=1.71"]
    assert "alter vb2 dc=1.71" in lines and "alter vb1 dc=0" in lines and "alter vb0 dc=1.71" in lines
    pwl = next(line for line in lines if line.startswith("alter @vctrl_src[pwl]"))
    values = [float(word) for word in pwl.split("[")[2].split("]")[0].split()]
    assert values == pytest.approx([0, 0.5, 13e-9, 0.5, 13.02e-9, 1.0, 25e-9, 1.0])
    assert any(line.startswith("tran 5p 2.4000e-08") for line in lines)


def test_same_condition_reads_the_corner(monkeypatch):
    corner = SimpleNamespace(vdd=1.71)
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert pll_model.same_condition(corner, ("hot", 125.0, 1.71))
    assert not pll_model.same_condition(corner, ("cold", -40.0, 1.89))
    assert not pll_model.same_condition(SimpleNamespace(vdd=1.8), ("hot", 125.0, 1.71))
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert not pll_model.same_condition(corner, ("hot", 125.0, 1.71))


def test_compliance_edges_of_a_pump_sweep():
    from model.acquisition import Pump
    volts = np.round(np.arange(0.0, 1.81, 0.05), 3)
    up = np.where(volts <= 1.25, 40e-6, 10e-6)
    down = np.where(volts >= 0.35, 40e-6, 5e-6)
    bottom, top = pll_model.compliance(Pump.of(volts, up, down), 0.8)
    assert (bottom, top) == (0.35, 1.25)
    with pytest.raises(SimulationError):
        pll_model.compliance(Pump.of([0.0, 0.5], [1e-6, 1e-6], [1e-6, 1e-6]), 0.8)
