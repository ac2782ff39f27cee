"""The "name = number" reader shared by the benches and the design script."""

from pathlib import Path

import pytest

from model import design
from model.spice import Ngspice, SimulationError, figure_lines, figure_number

CASES = Path(__file__).parent / "cases"
LOG = """vco typical: oscillator bench
f_b4_mid_ghz = 1.110
  kvco_b4_mhz_v      =  4.150000e+02
vco.overlap_pct = 27.5
ring_start = 1.2e-08 2.2e-08
note: x = 3 is not a figure line
empty =
"""


def test_figure_lines_in_order_with_prefixes_and_spaces():
    assert figure_lines(LOG) == [("f_b4_mid_ghz", ["1.110"]),
                                 ("kvco_b4_mhz_v", ["4.150000e+02"]),
                                 ("vco.overlap_pct", ["27.5"]),
                                 ("ring_start", ["1.2e-08", "2.2e-08"])]


def test_figure_number_takes_one_number_only():
    assert figure_number("a", ["-3.5e-3"]) == -3.5e-3
    with pytest.raises(ValueError, match="not a number"):
        figure_number("a", ["36l.0"])
    with pytest.raises(ValueError, match="2 values"):
        figure_number("a", ["1", "2"])


def test_bench_figures_keep_the_last_value(tmp_path):
    sim = Ngspice(tmp_path)
    output = LOG + "f_b4_mid_ghz = 1.120\n"
    assert sim.figure(output, "f_b4_mid_ghz") == 1.12
    assert sim.figure_pair(output, "ring_start") == (1.2e-08, 2.2e-08)
    with pytest.raises(SimulationError, match="printed no"):
        sim.figure(output, "missing")
    with pytest.raises(SimulationError, match="2 values"):
        sim.figure(output, "ring_start")


def test_design_reads_the_same_lines():
    figures = design.read_figures(CASES / "vco_bands.log")
    assert figures["kvco_b3_mhz_v"] == 361.0
    assert figures["f_b4_mid_ghz"] == 1.11


def test_design_refuses_a_garbled_band_figure():
    with pytest.raises(ValueError, match="kvco_b4_mhz_v is not a number"):
        design.read_figures(CASES / "vco_bands_letter.log")
