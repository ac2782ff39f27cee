import re
from pathlib import Path

import pytest

from benches.netlist_check import parasitic_capacitors, read_netlist, require_parasitics, spice_value
from model.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def schematic_without_wire_loads():
    text = (ROOT / "circuits" / "sacpll_cp.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not re.match(r"\s*cw_", line, re.IGNORECASE))


@pytest.mark.parametrize("word, farads", [("1.5f", 1.5e-15), ("2.35fF", 2.35e-15), ("1.8e-15", 1.8e-15),
                                          ("3p", 3e-12), ("4M", 4e-3), ("2meg", 2e6), (".5n", 0.5e-9)])
def test_spice_value_reads_the_scale_letter(word, farads):
    assert spice_value(word) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("word", ["4,1f", "{cw}", "f", "1..2f"])
def test_spice_value_refuses_a_garbled_number(word):
    with pytest.raises(SimulationError, match="not a SPICE number"):
        spice_value(word)


def test_extracted_pump_passes_with_its_capacitors():
    found = require_parasitics((CASES / "cp_extracted.spice").read_text(), "sacpll_cp")
    assert [name for name, *_ in found] == ["C0", "C1", "C2", "C3", "C4"]
    assert found[4][1:3] == ("up", "cp")
    assert sum(farads for *_, farads in found) == pytest.approx(9.12e-15, rel=1e-9)


def test_schematic_without_wire_loads_is_refused():
    text = schematic_without_wire_loads()
    assert "sky130_fd_pr__cap_mim_m3_1" in text
    assert parasitic_capacitors(text, "sacpll_cp") == []
    with pytest.raises(SimulationError, match="sacpll_cp holds no parasitic capacitors"):
        require_parasitics(text, "sacpll_cp")


def test_capacitors_of_another_cell_do_not_count():
    text = schematic_without_wire_loads() + "\n.subckt sacpll_top a b\nc0 a b 20f\n.ends sacpll_top\n"
    with pytest.raises(SimulationError, match="no parasitic capacitors"):
        require_parasitics(text, "sacpll_cp")
    assert len(parasitic_capacitors(text, "sacpll_top")) == 1


def test_missing_subcircuit_is_refused():
    text = (ROOT / "circuits" / "sacpll_lf.spice").read_text()
    with pytest.raises(SimulationError, match="no subcircuit sacpll_cp"):
        require_parasitics(text, "sacpll_cp")


@pytest.mark.parametrize("line, message", [("C5 cp vss", "without nodes and value"),
                                           ("C5 cp vss 4,1f", "not a SPICE number"),
                                           ("C5 cp vss 0", "capacitor of 0")])
def test_garbled_capacitor_is_refused(line, message):
    text = (CASES / "cp_extracted.spice").read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(SimulationError, match=message):
        parasitic_capacitors(text, "sacpll_cp")


def test_included_cell_is_read(tmp_path):
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{CASES / "cp_extracted.spice"}"\n'
                                          + (ROOT / "circuits" / "sacpll_lf.spice").read_text())
    text = read_netlist(tmp_path / "cells.spice")
    assert len(require_parasitics(text, "sacpll_cp")) == 5
    assert "xc1_35" in text


def test_relative_include_follows_the_including_file(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "pump.spice").write_text((CASES / "cp_extracted.spice").read_text())
    (tmp_path / "cells.spice").write_text(".inc sub/pump.spice\n")
    assert len(parasitic_capacitors(read_netlist(tmp_path / "cells.spice"), "sacpll_cp")) == 5


def test_missing_include_is_refused(tmp_path):
    (tmp_path / "cells.spice").write_text('.include "extracted/nokit_pump.spice"\n')
    with pytest.raises(SimulationError, match="nokit_pump.spice is missing"):
        read_netlist(tmp_path / "cells.spice")


def test_self_include_is_refused(tmp_path):
    (tmp_path / "cells.spice").write_text(".include cells.spice\n")
    with pytest.raises(SimulationError, match="includes itself"):
        read_netlist(tmp_path / "cells.spice")
