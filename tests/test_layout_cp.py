"""Pieces of the pump layout script (layout/sacpll_cp.py)."""

import pytest

from layout.sacpll_cp import CAPACITORS, LAYERS, SCHEMATIC, Drawing, contact_row, read_schematic, stub


def boxes(drawing, layer):
    key = LAYERS[layer]
    found = []
    for polygon in drawing.cell.polygons:
        if (polygon.layer, polygon.datatype) == key:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def test_every_drawn_capacitor_is_a_kit_mim_of_the_schematic():
    devices = read_schematic(SCHEMATIC)
    assert CAPACITORS == ("xrepcap", "xidlecap", "xbufcomp")
    for name in CAPACITORS:
        assert devices[name]["model"] == "sky130_fd_pr__cap_mim_m3_1"
    assert [devices[name]["nets"] for name in CAPACITORS] == [["replica", "vss"], ["idle", "vss"], ["buf_out", "idle"]]
    assert devices["xidlecap"]["w"] == pytest.approx(32)
    assert devices["xrepcap"]["w"] == pytest.approx(40)
    assert devices["xbufcomp"]["w"] == pytest.approx(22)


def test_a_stub_onto_a_bottom_plate_has_one_via():
    drawing = Drawing("stub")
    stub(drawing, "idle", 5.0, 1.0, 8.0, via_top=None)
    assert len(boxes(drawing, "via2")) == 1
    assert boxes(drawing, "via3") == []
    stub(drawing, "buf_out", 10.0, 1.0, 8.0, via_top="via3")
    assert len(boxes(drawing, "via2")) == 2
    assert len(boxes(drawing, "via3")) == 1


@pytest.mark.parametrize("length", [10.0, 100.0, 287.3, 318.28, 318.45])
def test_rail_contacts_keep_the_tap_enclosure_at_both_ends(length):
    drawing = Drawing("rail")
    x0, x1 = 0.5, 0.5 + length
    contact_row(drawing, x0, x1, 5.0, with_diffusion="tap")
    cuts = boxes(drawing, "licon")
    assert len(cuts) > 1
    assert min(cut[0] for cut in cuts) - x0 >= 0.12 - 1e-9
    assert x1 - max(cut[2] for cut in cuts) >= 0.12 - 1e-9

