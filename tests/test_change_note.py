"""Change note figures: departures from Gardner's loop, one at a time."""

import math
from dataclasses import replace

import pytest

from model import change_note
from model.gardner import GardnerLoop
from model.loop import LoopParams, bandwidth_and_peaking, stability_margin

TYPICAL = change_note.BENCH_FIGURES["typical"]

# tau2 = 1 us and K = 1e8 / sqrt(101) 1/s put the continuous crossover at exactly 1e7 rad/s
CROSSING = GardnerLoop(icp=1e8 / math.sqrt(101.0) / 1e13, kvco=1e9, n=1, fref=40e6, r=10e3, c=100e-12)

# C1 = 90 pF and C2 = 10 pF behind 10 kOhm hand over their charge with tau = 90 ns
SHUNT = change_note.ShuntLoop(icp=40e-6, kvco=400e6, n=25, fref=40e6, r1=10e3, c1=90e-12, c2=10e-12)
SHUNT_SHARE = 1.0 - math.exp(-25.0 / 90.0)


def test_crossover_of_a_known_loop():
    assert change_note.crossover(CROSSING) == pytest.approx(1e7 / (2 * math.pi), rel=1e-9)


def test_crossover_scales_with_gain():
    # at 4x the gain, K^2 (1 + w^2 tau2^2) = w^4 tau2^2 again, solved by hand
    k = 4e8 / math.sqrt(101.0)
    w = math.sqrt((k * k * 1e-12 + math.sqrt(k ** 4 * 1e-24 + 4 * k * k * 1e-12)) / 2) / 1e-6
    assert change_note.crossover(CROSSING, 4.0) == pytest.approx(w / (2 * math.pi), rel=1e-9)
    assert change_note.crossover(CROSSING, 4.0) > 3.5 * change_note.crossover(CROSSING)


def test_gardner_loop_leaves_at_half_the_reference_rate():
    margin = stability_margin(CROSSING)
    assert margin == pytest.approx(CROSSING.stability_limit() / CROSSING.gain, rel=1e-8)
    assert change_note.limit_frequency(CROSSING, margin) == pytest.approx(20e6, rel=1e-4)


def test_kick_share_of_the_shunt_by_hand():
    assert change_note.kick_share(SHUNT) == pytest.approx(SHUNT_SHARE, rel=1e-12)
    assert change_note.filter_poles(SHUNT) == pytest.approx([math.exp(-25.0 / 90.0)], rel=1e-12)


def test_network_form_agrees_with_the_shunt_when_r3_vanishes():
    tiny = LoopParams(icp=SHUNT.icp, kvco=SHUNT.kvco, n=SHUNT.n, fref=SHUNT.fref,
                      r1=SHUNT.r1, c1=SHUNT.c1, c2=SHUNT.c2, r3=1.0, c3=1e-16)
    assert change_note.kick_share(tiny) == pytest.approx(SHUNT_SHARE, rel=1e-3)
    assert max(change_note.filter_poles(tiny)) == pytest.approx(math.exp(-25.0 / 90.0), rel=1e-3)
    assert bandwidth_and_peaking(tiny)[0] == pytest.approx(bandwidth_and_peaking(SHUNT)[0], rel=1e-3)


def test_shunt_tends_to_gardner_as_c2_vanishes():
    gardner = GardnerLoop(SHUNT.icp, SHUNT.kvco, SHUNT.n, SHUNT.fref, SHUNT.r1, SHUNT.c1)
    small = replace(SHUNT, c2=1e-17)
    assert change_note.kick_share(gardner) == 1.0
    assert stability_margin(small) == pytest.approx(gardner.stability_limit() / gardner.gain, rel=1e-3)
    assert bandwidth_and_peaking(small)[0] == pytest.approx(bandwidth_and_peaking(gardner)[0], rel=1e-4)


@pytest.mark.parametrize("charge", [2e-15, -0.5e-15])
def test_static_error_is_charge_over_pump_current(charge):
    ours = change_note.corner_loops(TYPICAL)["with C2 and R3-C3"]
    error = change_note.static_error_from_charge(ours, charge)
    assert error == pytest.approx(-charge / ours.icp, rel=1e-4)


def test_peaking_agrees_with_the_bandwidth_search():
    ours = change_note.corner_loops(TYPICAL)["with C2 and R3-C3"]
    assert change_note.peaking_db(ours) == pytest.approx(bandwidth_and_peaking(ours)[1], abs=2e-3)


def test_gain_to_peaking_lands_on_the_limit():
    ours = change_note.corner_loops(TYPICAL)["with C2 and R3-C3"]
    factor = change_note.gain_to_peaking(ours)
    assert 1.0 < factor < stability_margin(ours)
    assert change_note.peaking_db(change_note.scaled(ours, factor)) == pytest.approx(1.5, abs=1e-3)
    with pytest.raises(ValueError, match="design's own gain"):
        change_note.gain_to_peaking(ours, limit_db=0.5)


def test_untrimmed_loop_takes_the_code_30_current():
    held = change_note.corner_loops(TYPICAL, 30)["with C2 and R3-C3"]
    trimmed = change_note.corner_loops(TYPICAL)["with C2 and R3-C3"]
    assert held.icp == pytest.approx(38.4035e-6, rel=1e-6)
    assert trimmed.icp == pytest.approx(35.867e-6, rel=1e-6)
    assert change_note.corner_loops(TYPICAL, 15)["Gardner, R1-C1"].icp == pytest.approx(held.icp / 2)


LOG = """\
* model bench, typical
band = 4
icp_up_ua = 35.853
icp_down_ua = 35.881
icp_up_code30_ua = 38.389
icp_down_code30_ua = 38.418
trim_code = 28
kvco_lock_mhz_v = 457.3
r1_kohm = 12.4633
c1_pf = 63.7673
c2_pf = 1.0626
r3_kohm = 5.9992
c3_pf = 0.9999
"""


def test_bench_log_is_read(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG + "icp_up_ua = 35.853\n")
    assert change_note.read_bench_figures(path) == TYPICAL


@pytest.mark.parametrize("text, message", [
    (LOG.replace("c2_pf = 1.0626\n", ""), "no c2_pf"),
    (LOG.replace("457.3", "457.3x"), "not a number"),
    (LOG + "r1_kohm = 12.5\n", "twice"),
    ("", "no icp_up_ua"),
])
def test_bad_bench_log_fails(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        change_note.read_bench_figures(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        change_note.read_bench_figures(tmp_path / "none.log")
    assert change_note.main(["--log", f"typical={tmp_path / 'none.log'}"]) == 2


def test_gain_for_bandwidth_lands_on_it():
    ours = change_note.corner_loops(TYPICAL)["with C2 and R3-C3"]
    design_bandwidth = bandwidth_and_peaking(ours)[0]
    assert change_note.gain_for_bandwidth(ours, design_bandwidth) == pytest.approx(1.0, rel=1e-6)
    high = change_note.gain_for_bandwidth(ours, 2.5e6)
    low = change_note.gain_for_bandwidth(ours, 1.5e6)
    assert low < 1.0 < high
    assert bandwidth_and_peaking(change_note.scaled(ours, high))[0] == pytest.approx(2.5e6, rel=1e-6)
    assert bandwidth_and_peaking(change_note.scaled(ours, low))[0] == pytest.approx(1.5e6, rel=1e-6)
