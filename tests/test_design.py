"""Loop design script: sizing, band choice and its inputs."""

from pathlib import Path

import pytest

from model import design
from model.loop import bandwidth_and_peaking, stability_margin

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
