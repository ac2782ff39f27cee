"""Loop design script: sizing, band choice and its inputs."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from benches.logic.plant import filter_values
from model import calibration, design
from model.change_note import run_figures
from model.loop import LoopParams, bandwidth_and_peaking, simulate_step, stability_margin

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def nominal():
    return design.size_filter(400e6)


def test_nominal_design_meets_its_targets(nominal):
    params = nominal
    assert params.icp == pytest.approx(37.5e-6)
    bandwidth, peaking = bandwidth_and_peaking(params)
    assert bandwidth == pytest.approx(2.0e6, rel=1e-6)
    assert peaking == pytest.approx(0.9, abs=1e-4)
    assert params.c2 == pytest.approx(params.c1 / 40)
    assert stability_margin(params) > 4


def test_kit_rounding_keeps_the_figures(nominal):
    drawn = design.evaluate(design.kit_values(nominal), 30)
    assert drawn.bandwidth == pytest.approx(2.0e6, rel=2e-3)
    assert drawn.peaking_db == pytest.approx(0.9, abs=0.01)


def test_lower_gain_oscillator_needs_more_resistance(nominal):
    slow = design.size_filter(300e6)
    assert slow.r1 == pytest.approx(nominal.r1 * 4 / 3, rel=0.05)
    assert bandwidth_and_peaking(slow)[0] == pytest.approx(2.0e6, rel=1e-6)


def test_unreachable_peaking_is_refused():
    with pytest.raises(ValueError, match="least peaking"):
        design.size_filter(400e6, peaking_db=0.1)


def test_code_outside_the_trim_is_refused():
    with pytest.raises(ValueError, match="outside"):
        design.size_filter(400e6, code=12)


def test_script_prints_the_design(capsys):
    assert design.main(["--kvco-mhz-v", "400"]) == 0
    text = capsys.readouterr().out
    assert "pump trim code     30" in text
    assert "sky130_fd_pr__res_high_po w=1 l=" in text
    assert "bandwidth         2.000 MHz" in text


@pytest.mark.parametrize("name, band, kvco", [("vco_bands.log", 4, 415e6), ("vco_bands_swapped.log", 3, 415e6)])
def test_band_nearest_by_ratio(name, band, kvco):
    # 1.11 GHz is nearer 1.0 GHz than 0.90 GHz by ratio, though not by difference
    picked = design.pick_band(design.read_figures(CASES / name), 25 * 40e6)
    assert picked[:2] == (band, pytest.approx(kvco))
    assert picked[2] == pytest.approx(1.11e9)


def test_band_for_a_lower_target():
    assert design.pick_band(design.read_figures(CASES / "vco_bands.log"), 20 * 40e6)[0] == 2


def test_script_reads_bench_figures(capsys):
    assert design.main(["--from-values", str(CASES / "vco_bands.log")]) == 0
    assert "band 4 (vmid 1.110 GHz, Kvco = 415.0 MHz/V)" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["values_rows_only.csv", "values_garbled.csv", "vco_bands_garbled.log",
                                  "wrdata_empty.txt", "no_such_file.csv"])
def test_script_refuses_unusable_figures(name, capsys):
    assert design.main(["--from-values", str(CASES / name)]) == 2
    assert "model.design:" in capsys.readouterr().err


# Corner sizing

FIGURES = run_figures(CASES / "signoff_run" / "sacpll")
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def corners():
    return design.corner_loops(FIGURES)


@pytest.fixture(scope="module")
def sized(corners):
    return design.size_for_corners(corners, FIGURES["typical"]["r1_kohm"] * 1e3)


def first_filter(r1=12.4633e3, c1=83.187e-12, c2=2.0794e-12, r3=10.0011e3, c3=0.9999e-12):
    return LoopParams(icp=1e-6, kvco=1e6, n=25, fref=40e6, r1=r1, c1=c1, c2=c2, r3=r3, c3=c3)


def edge_drift(params):
    # the same tail from the edge-by-edge simulation, which shares no code with the z-domain form
    errors = simulate_step(params, 240, design.SETTLE_STEP, 0.0)
    return abs(np.mean(errors[220:240]) - np.mean(errors[180:200]))


def test_corner_loops_scale_the_typical_filter(corners):
    slow = corners["slow"].params(first_filter())
    assert slow.r1 == pytest.approx(14.8728e3, rel=1e-4)
    assert slow.c1 == pytest.approx(93.34e-12, rel=1e-4)
    assert slow.icp == pytest.approx(44.586e-6, rel=1e-4)
    assert corners["slow"].params(first_filter(), trimmed=False).icp == pytest.approx(40.5995e-6, rel=1e-4)
    assert corners["fast"].kvco == pytest.approx(550.6e6)
    assert corners["typical"].resistance == 1.0 and corners["typical"].capacitance == 1.0


def test_corner_loops_need_typical():
    with pytest.raises(ValueError, match="no typical"):
        design.corner_loops({"slow": FIGURES["slow"]})


def test_settling_drift_of_the_first_filter(corners):
    # 4.79 ps was read for this filter at slow with the loop bench's 314 MHz/V
    loop = corners["slow"].params(first_filter(), trimmed=False)
    assert design.settling_drift(loop) == pytest.approx(4.81e-12, abs=0.02e-12)
    assert design.settling_drift(loop) == pytest.approx(edge_drift(loop), rel=0.01)


def test_settling_drift_falls_with_time_and_grows_with_the_step(corners, monkeypatch):
    loop = corners["slow"].params(first_filter(), trimmed=False)
    at_six = design.settling_drift(loop)
    at_five = design.settling_drift(loop, stop=5e-6)
    # one microsecond of a 1.33 us tail
    assert at_five / at_six == pytest.approx(math.exp(1 / 1.33), rel=0.1)
    monkeypatch.setattr(design, "SETTLE_STEP", 6e-9)
    assert design.settling_drift(loop) == pytest.approx(2 * at_six, rel=1e-9)


def test_settling_drift_needs_a_long_enough_run(corners):
    with pytest.raises(ValueError, match="too short"):
        design.settling_drift(corners["slow"].params(first_filter(), trimmed=False), stop=1e-6)


def test_settling_c1_sits_on_the_bound(corners):
    typical = first_filter()
    c1 = design.settling_c1(typical, corners, 40.0)
    slow = corners["slow"]

    def drift(c1):
        return design.settling_drift(slow.params(replace(typical, c1=c1, c2=c1 / 40.0), trimmed=False))

    assert drift(c1) == pytest.approx(design.SETTLE_BOUND, rel=1e-4)
    assert drift(1.02 * c1) > design.SETTLE_BOUND > drift(0.98 * c1)


def test_unreachable_settling_is_refused(corners, monkeypatch):
    monkeypatch.setattr(design, "C1_RANGE", (70e-12, 400e-12))
    with pytest.raises(ValueError, match="no C1"):
        design.settling_c1(first_filter(), corners, 40.0)


def test_corner_design_picks_the_worst_corner_in_either_order():
    figures = {"a": (1.8e6, 1.4), "b": (2.1e6, 0.9)}
    for order in (figures, dict(reversed(list(figures.items())))):
        picked = design.CornerDesign(first_filter(), 1e-12, order)
        assert picked.worst_peaking_db == 1.4
        assert picked.bandwidth_range == (1.8e6, 2.1e6)


def test_sized_filter_settles_and_keeps_every_corner_in_limits(sized, corners):
    candidates, picked = sized
    assert picked in candidates
    assert picked.drift <= design.SETTLE_BOUND
    assert picked.worst_peaking_db <= design.CORNER_PEAKING_LIMIT_DB
    assert all(d.worst_peaking_db >= picked.worst_peaking_db for d in candidates if d.drift <= design.SETTLE_BOUND)
    low, high = picked.bandwidth_range
    assert design.BANDWIDTH_LIMITS[0] <= low and high <= design.BANDWIDTH_LIMITS[1]
    # R1 is held, since the trim is built on it
    assert picked.params.r1 == pytest.approx(12.463e3, rel=1e-3)


def test_candidate_order_does_not_change_the_pick(sized, corners):
    _, picked = sized
    _, again = design.size_for_corners(corners, FIGURES["typical"]["r1_kohm"] * 1e3,
                                       ratios=design.C1_OVER_C2_CHOICES[::-1], r3_choices=design.R3_CHOICES[::-1])
    assert again.params == picked.params


def test_retarget_keeps_the_trimmed_loop():
    moved = design.retarget(FIGURES, 9.0e3)
    scale = FIGURES["typical"]["r1_kohm"] * 1e3 / 9.0e3
    assert moved["typical"]["r1_kohm"] == pytest.approx(9.0)
    assert moved["slow"]["r1_kohm"] == pytest.approx(FIGURES["slow"]["r1_kohm"] / scale)
    assert moved["fast"]["icp_up_ua"] == pytest.approx(FIGURES["fast"]["icp_up_ua"] * scale)
    assert moved["fast"]["icp_up_code30_ua"] == FIGURES["fast"]["icp_up_code30_ua"]
    for corner in ("typical", "slow", "fast"):
        assert (moved[corner]["icp_down_ua"] * moved[corner]["r1_kohm"]
                == pytest.approx(FIGURES[corner]["icp_down_ua"] * FIGURES[corner]["r1_kohm"]))


def test_drawn_filter_is_the_sized_one():
    # sized from the model bench run of the present ring, with R1 at the trim's
    figures = design.retarget(run_figures(CASES / "design_run" / "sacpll"), calibration.DESIGN_R1)
    _, picked = design.size_for_corners(design.corner_loops(figures), calibration.DESIGN_R1)
    drawn = filter_values(ROOT / "circuits" / "sacpll_lf.spice")
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert drawn[name] == pytest.approx(getattr(picked.params, name), rel=2e-3), name


def test_script_prints_the_corner_design(capsys):
    logs = [f"--log={corner}={CASES / 'signoff_run' / 'sacpll' / 'spec' / 'model' / corner / 'command.log'}"
            for corner in ("typical", "slow", "fast")]
    assert design.main(["--corners"] + logs) == 0
    text = capsys.readouterr().out
    assert "picked" in text
    assert f"bound {design.SETTLE_BOUND * 1e12:g} ps" in text


@pytest.mark.parametrize("arguments", [["--corners", "--log", "slow=no_such_file.log"],
                                       ["--corners", "--log", f"slow={CASES / 'vco_bands_garbled.log'}"]])
def test_script_refuses_unusable_corner_logs(arguments, capsys):
    assert design.main(arguments) == 2
    assert "model.design:" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [["--corners", "--log", "slow"], ["--kvco-mhz-v", "400", "--log", "slow=x"]])
def test_script_refuses_misused_logs(arguments):
    with pytest.raises(SystemExit):
        design.main(arguments)
