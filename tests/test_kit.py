"""Kit device sizes for the loop filter."""

import os
import re
from pathlib import Path

import pytest

from model import kit

CONTINUOUS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"


def test_high_po_resistance_by_hand():
    # At the model's own 30 C: heads 345.8312 / 1.1548, body 325 x 10.247 / 0.999
    assert kit.high_po_resistance(10.0, temp=30.0) == pytest.approx(3633.08, rel=1e-5)


def test_high_po_warms_up():
    cold, hot = kit.high_po_resistance(40.0, temp=-40.0), kit.high_po_resistance(40.0, temp=125.0)
    assert cold < kit.high_po_resistance(40.0) < hot


@pytest.mark.parametrize("ohms", [10e3, 13.9e3, 14e3])
def test_high_po_length_round_trip(ohms):
    length = kit.high_po_length(ohms)
    assert length == pytest.approx(round(length, 2))
    assert kit.high_po_resistance(length) == pytest.approx(ohms, abs=4.0)


def test_high_po_length_refuses_too_little():
    with pytest.raises(ValueError):
        kit.high_po_length(100.0)


def test_mim_units():
    # 44 full units give 79.99 pF, so 80 pF takes 45 slightly smaller ones
    c1 = kit.mim_array(80e-12)
    assert (c1.units, c1.side_um) == (45, 29.66)
    assert c1.capacitance == pytest.approx(80e-12, rel=1e-3)
    assert kit.mim_array(79.9e-12).units == 44
    c3 = kit.mim_array(1e-12)
    assert c3.units == 1 and c3.side_um == pytest.approx(22.21)
    assert kit.mim_capacitance(30.0, 30.0) == pytest.approx(2e-15 * 30.15 ** 2)


def _parameter(path, name):
    match = re.search(rf"{name}\s*=\s*\{{?\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)", path.read_text())
    if match is None:
        raise AssertionError(f"{name} not found in {path}")
    return float(match.group(1))


def test_typed_values_are_the_kits():
    resistors = CONTINUOUS / "parameters_res_nom.spice"
    capacitors = CONTINUOUS / "parameters_cap_nom.spice"
    models = CONTINUOUS / "models_resistors.spice"
    assert _parameter(resistors, "sw_sky130_fd_pr__res_high_po_rs") == kit.HIGH_PO_SHEET
    assert _parameter(resistors, "sw_poly_head_res") == 1.0
    assert _parameter(models, "rhead_ps") == kit.HIGH_PO_HEAD
    assert _parameter(models, "tc1sky130_fd_pr__res_generic_pobody") == kit.HIGH_PO_TC1
    assert _parameter(models, "tc2sky130_fd_pr__res_generic_pobody") == kit.HIGH_PO_TC2
    assert _parameter(capacitors, "sw_cap_mim_ca") == kit.MIM_CAPACITANCE
    assert _parameter(capacitors, "sw_cap_mim_dw") * 1e6 == pytest.approx(kit.MIM_EDGE)
