"""Pieces of the loop bench that need no simulator."""

import os

import numpy as np
import pytest

from benches import pll_bench
from model.spice import SimulationError

GRID = np.round(np.arange(0.45, 1.351, 0.1), 3)
FREQS = 1.0e9 + 420e6 * (GRID - 0.8) - 150e6 * (GRID - 0.8) ** 2


def test_fit_passes_through_the_points_and_finds_lock():
    fit = pll_bench.ring_fit(4, GRID, FREQS)
    assert fit.curve(GRID) == pytest.approx(FREQS, rel=1e-12)
    assert fit.vlock == pytest.approx(0.8, abs=1e-5)
    assert fit.kvco == pytest.approx(420e6, rel=0.02)


def test_scaled_fit_moves_the_lock_point_the_right_way():
    fit = pll_bench.ring_fit(4, GRID, FREQS)
    faster = fit.scaled(1.01e9, 0.8)
    assert faster.scale == pytest.approx(1.01)
    assert faster.curve(0.8) == pytest.approx(1.01e9)
    assert faster.vlock < fit.vlock
    assert faster.kvco == pytest.approx(1.01 * float(fit.shape.derivative()(faster.vlock)))


@pytest.mark.parametrize("freqs, message", [(FREQS[::-1], "monotonic"), (FREQS * 2, "does not reach")])
def test_fit_refuses_an_unusable_curve(freqs, message):
    with pytest.raises(SimulationError, match=message):
        pll_bench.ring_fit(4, GRID, freqs)


def test_table_is_the_divided_curve():
    fit = pll_bench.ring_fit(4, GRID, FREQS)
    volts, divided = fit.table()
    assert volts[0] == pytest.approx(0.45) and volts[-1] == pytest.approx(1.35)
    assert np.diff(volts) == pytest.approx(np.full(volts.size - 1, 0.01))
    assert divided == pytest.approx(fit.curve(volts) / 25)


def test_settling_top_swaps_the_ring_divider_and_buffer():
    text = pll_bench.settling_top()
    words = [line.split()[0] for line in text.splitlines() if line.split()]
    for name in ("xvco", "xdiv", "xbuf", "cwire_vco"):
        assert name not in words
    for name in ("xbias", "xpfd", "xcp", "xlf", "xring", "cwire_div", "cwire_vctrl"):
        assert words.count(name) == 1
    assert words.index("xring") < words.index(".ends")
    assert not any(" vco " in f" {line} " for line in text.splitlines() if not line.startswith("*"))


def test_ring_div_model_sets_delays_from_the_divider():
    fit = pll_bench.ring_fit(4, GRID, FREQS)
    start = {"delay": 700e-12, "rise": 240e-12, "fall": 160e-12, "duty": 0.32}
    text = "\n".join(pll_bench.ring_div_model(fit, start, 35e-15))
    assert "ring_cin=3.5e-14" in text
    assert "ring_div_ramp_rise=3e-10" in text and "ring_div_ramp_fall=2e-10" in text
    assert "ring_div_rise_delay=5.5e-10" in text and "ring_div_fall_delay=6e-10" in text
    assert "duty_cycle=0.32" in text
    cells = text.split("cntl_array=[")[1].split("]")[0].replace("+", " ").split()
    freqs = text.split("freq_array=[")[1].split("]")[0].replace("+", " ").split()
    assert len(cells) == len(freqs) == 91
    assert float(freqs[35]) == pytest.approx(float(fit.curve(0.8)) / 25, rel=1e-9)


def test_ring_div_model_refuses_a_delay_shorter_than_the_edge():
    fit = pll_bench.ring_fit(4, GRID, FREQS)
    with pytest.raises(SimulationError, match="shorter than its edge"):
        pll_bench.ring_div_model(fit, {"delay": 100e-12, "rise": 240e-12, "fall": 160e-12, "duty": 0.3}, 0)


def test_first_settling_edge_follows_duty_and_delay():
    fit = pll_bench.ring_fit(4, GRID, FREQS)
    start = {"delay": 700e-12, "duty": 0.3}
    assert pll_bench.first_settling_edge(fit, start) == pytest.approx(0.7 * 25e-9 + 700e-12, rel=1e-6)


def signoff_run_folder(top, corner):
    """A run folder laid out as signoff writes it, OUT/spec/BENCH/CORNER beside OUT/spice."""
    folder = top / "sim" / "spec" / "loop" / corner
    folder.mkdir(parents=True)
    (top / "sim" / "spice").mkdir()
    (top / "sim" / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    return folder


def test_run_folder_sets_the_corner(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    folder = signoff_run_folder(tmp_path, "slow")
    (folder / "header.spice").write_text("* slow\n.temp 125\n.param vdd=1.71\n")
    (folder / "cells.spice").write_text("")
    pll_bench.use_run_folder(folder, tmp_path / "out")
    assert os.environ["SIGNOFF_VDD"] == "1.71"
    assert os.environ["SIGNOFF_CORNER"] == "slow"
    assert os.environ["SIGNOFF_DIR"] == str((tmp_path / "out").resolve())
    assert os.environ["SPICE_USERINIT_DIR"] == str((tmp_path / "sim" / "spice").resolve())


def test_run_folder_refuses_missing_files(tmp_path):
    with pytest.raises(SimulationError, match="no header.spice"):
        pll_bench.use_run_folder(tmp_path, tmp_path / "out")


def test_loop_bench_refuses_a_pump_schematic(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    circuits = pll_bench.ROOT / "circuits"
    cells = []
    for name in pll_bench.BLOCKS:
        text = (circuits / f"{name}.spice").read_text()
        cells.append("\n".join(line for line in text.splitlines() if not line.lower().startswith("cw_")))
    folder = signoff_run_folder(tmp_path, "typical")
    (folder / "header.spice").write_text("* typical\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    with pytest.raises(SimulationError, match="sacpll_cp holds no parasitic capacitors"):
        pll_bench.main(["loop", "--run-folder", str(folder), "--out", str(tmp_path / "out")])
    assert not list((tmp_path / "out").glob("*.sp"))


# Ten transistor cycles

def ramp_clock(time, edges, width, high=1.8, ramp=50e-12):
    corners, levels = [0.0], [0.0]
    for edge in edges:
        corners += [edge - ramp / 2, edge + ramp / 2, edge + width - ramp / 2, edge + width + ramp / 2]
        levels += [0.0, high, high, 0.0]
    return np.interp(time, corners, levels)


def cycles_table(errors, vctrl_step, ring_cycles=25):
    """Reference edges 25 ns apart from 30 ns, divided edges errors later, a ring of ring_cycles."""
    time = np.arange(0.0, 300e-9, 5e-12)
    ref = 30e-9 + np.arange(11) * 25e-9
    div = ref + np.asarray(errors)
    starts = np.r_[div[0] - 25e-9, div]
    ring = np.concatenate([np.linspace(d, d + 25e-9, ring_cycles, endpoint=False) for d in starts])
    vctrl = 0.8 + vctrl_step * (time > ref[0] + 1e-9)
    return {"time": time, "v(ref_clk)": ramp_clock(time, ref, 12.5e-9),
                  "v(div)": ramp_clock(time, div, 8e-9), "v(xpll.vco)": ramp_clock(time, ring, 0.4e-9, ramp=20e-12),
                  "v(xpll.vctrl)": vctrl}


def test_leading_reference_corrected_by_pump_up():
    errors = 200e-12 * 0.8 ** np.arange(11) - 35e-12
    result = pll_bench.judge_cycles(cycles_table(errors, +2e-3), 1.8, 30e-9, -35e-12, "lead")
    assert list(result["counts"]) == [25] * 10
    assert result["polarity"] and result["shrinks"]
    assert result["first_error_ps"] == pytest.approx(165, abs=0.5)
    assert result["vctrl_step_mv"] == pytest.approx(2.0)


def test_wrong_polarity_and_growing_error_are_caught():
    errors = -200e-12 * 1.1 ** np.arange(11)
    result = pll_bench.judge_cycles(cycles_table(errors, +2e-3), 1.8, 30e-9, 0.0, "lag")
    assert not result["polarity"] and not result["shrinks"]
    assert result["last_error_ps"] == pytest.approx(-200 * 1.1 ** 10, abs=0.5)


def test_a_ring_cycle_too_many_shows_in_the_counts():
    result = pll_bench.judge_cycles(cycles_table(np.zeros(11), 0.0, ring_cycles=26), 1.8, 30e-9, 0.0, "count")
    assert list(result["counts"]) == [26] * 10


def test_too_few_cycles_refused():
    table = cycles_table(np.zeros(11), 0.0)
    short = {name: values[table["time"] < 200e-9] for name, values in table.items()}
    with pytest.raises(SimulationError, match="reference cycles"):
        pll_bench.judge_cycles(short, 1.8, 30e-9, 0.0, "short")


# Settling judgement

class Vdd:
    vdd = 1.8


def settling_table(error_at):
    time = np.arange(0.0, 2.6e-6, 50e-12)
    ref = 20e-9 + np.arange(102) * 25e-9
    div = ref + error_at(ref)
    return {"time": time, "v(ref_clk)": ramp_clock(time, ref, 12.5e-9, ramp=200e-12),
            "v(div)": ramp_clock(time, div, 8e-9, ramp=200e-12)}


def test_settled_loop_reads_its_static_error():
    result = pll_bench.phase_judgement(Vdd, settling_table(lambda t: np.full(t.size, -30e-12)))
    assert result["settled"] and result["locked"] == 1
    assert result["phase_error_ps"] == pytest.approx(30.0, abs=0.01)
    assert result["mean_error"] == pytest.approx(-30e-12, abs=1e-14)


def test_drifting_loop_is_locked_but_not_settled():
    result = pll_bench.phase_judgement(Vdd, settling_table(lambda t: -30e-12 + 10e-12 * t / 1e-6))
    assert not result["settled"] and result["locked"] == 1
    # the earlier mean ends 41 cycles (1.025 us) before the last one
    assert result["drift_ps"] == pytest.approx(10.25, rel=1e-3)


def test_far_error_is_not_locked():
    result = pll_bench.phase_judgement(Vdd, settling_table(lambda t: np.full(t.size, 2e-9)))
    assert result["settled"] and result["locked"] == 0


def test_unsettled_tail_reads_low_and_its_phase_error_is_withheld(capsys):
    # heading for 100 ps with a 1.5 us tail, still rising at the end of the record
    result = pll_bench.phase_judgement(Vdd, settling_table(lambda t: -100e-12 * (1 - np.exp(-t / 1.5e-6))))
    assert not result["settled"] and result["locked"] == 1
    assert 70 < result["phase_error_ps"] < 80
    assert not pll_bench.print_phase_error(result, "settling run")
    out, err = capsys.readouterr()
    assert "phase_error_ps" not in out
    assert "phase_error_ps withheld: the settling run" in err


def test_settled_tail_prints_its_phase_error(capsys):
    result = pll_bench.phase_judgement(Vdd, settling_table(lambda t: np.full(t.size, -42.5e-12)))
    assert pll_bench.print_phase_error(result, "whole loop")
    out, err = capsys.readouterr()
    assert out == "phase_error_ps = 42.50\n"
    assert err == ""


# Band from the logic's search

def vmid_freqs(band3, band4):
    return np.array([0.60e9, 0.70e9, 0.80e9, band3, band4, 1.15e9, 1.30e9, 1.45e9])


def test_band_follows_the_counts_where_nearest_frequency_would_not():
    # 955 MHz counts 95.5 in 16 cycles and reads 96, 1045 MHz reads 105 (104.5 rounded),
    # so band 3 is nearer the target of 100 by ratio (96 x 105 > 100 x 100), while
    # 1045 MHz is nearer 1 GHz in log frequency.
    freqs = vmid_freqs(0.955e9, 1.045e9)
    assert int(np.argmin(np.abs(np.log(freqs / 1e9)))) == 4
    pick = pll_bench.calibration_band(freqs)
    assert pick.band == 3 and not pick.cal_error
    assert pick.counts == ((4, 105), (2, 80), (3, 96))


def test_band_search_brackets_from_the_top_bit():
    # band 4 at 98 is not fast, 6 at 130 and 5 at 115 are, and 98 is the nearer of 98 and 115
    pick = pll_bench.calibration_band(vmid_freqs(0.90e9, 0.98e9))
    assert pick.band == 4
    assert pick.counts == ((4, 98), (6, 130), (5, 115))


def test_no_band_near_the_target_fails():
    with pytest.raises(SimulationError, match="cal_error"):
        pll_bench.calibration_band(np.linspace(0.40e9, 0.85e9, 8))


@pytest.mark.parametrize("freqs", [vmid_freqs(0.955e9, 1.045e9)[:7], np.r_[vmid_freqs(0.955e9, np.nan)],
                                   np.r_[vmid_freqs(-0.955e9, 1.045e9)]])
def test_band_needs_every_band_measured(freqs):
    with pytest.raises(SimulationError, match="vmid frequency"):
        pll_bench.calibration_band(freqs)


def test_band_of_a_mismatch_seed_where_the_rules_part():
    # vmid frequencies (MHz) of the ring at seed 18 of the mismatch sweep of e513a60, typical
    # (the pump as drawn then): 951.23 MHz counts 95,
    # 1054.08 counts 105, and 95 x 105 < 100 x 100 keeps band 4, while band 3 is nearer 1 GHz
    freqs = np.array([711.27, 791.67, 869.44, 951.23, 1054.08, 1170.97, 1264.22, 1353.16]) * 1e6
    assert int(np.argmin(np.abs(np.log(freqs / 1e9)))) == 3
    pick = pll_bench.calibration_band(freqs)
    assert pick.band == 4
    assert pick.counts == ((4, 105), (2, 87), (3, 95))
