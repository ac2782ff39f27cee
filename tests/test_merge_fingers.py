"""Joining an extracted netlist's fingers (layout/merge_fingers.py)."""

from pathlib import Path

import pytest

from layout.merge_fingers import main, merge

CASE = Path(__file__).parent / "cases" / "fingers_extracted.spice"


def devices(text):
    """{name: (nets, sizes)} of the transistor lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            sizes = dict(word.split("=") for word in words[words.index(model) + 1:])
            found[words[0]] = (words[1:words.index(model)], {key: float(value) for key, value in sizes.items()})
    return found


def test_two_fingers_become_one_device_with_each_nets_diffusion():
    merged = devices(merge(CASE.read_text()))
    nets, sizes = merged["X0"]
    assert nets == ["out", "in", "vss", "vss"]
    assert sizes["w"] == pytest.approx(16)
    assert sizes["nf"] == 2
    assert sizes["l"] == pytest.approx(1)
    # X1 has its drain on vss, so its areas go to the other side
    assert sizes["ad"] == pytest.approx(1.16 + 1.16)
    assert sizes["as"] == pytest.approx(2.32 + 1.16)
    assert sizes["pd"] == pytest.approx(8.29 + 8.29)
    assert sizes["ps"] == pytest.approx(16.58 + 8.29)
    assert "X1" not in merged


def test_other_length_stays_apart():
    merged = devices(merge(CASE.read_text()))
    assert merged["X2"][1]["l"] == pytest.approx(2)
    assert merged["X2"][1]["nf"] == 1


def test_continuation_and_suffix_are_read():
    nets, sizes = devices(merge(CASE.read_text()))["X3"]
    assert nets == ["vdd", "in", "out", "vdd"]
    assert sizes["ad"] == pytest.approx(1459)
    assert sizes["w"] == pytest.approx(4)


def test_dummy_keeps_its_total_area():
    _, sizes = devices(merge(CASE.read_text()))["X4"]
    assert sizes["nf"] == 2
    assert sizes["ad"] + sizes["as"] == pytest.approx(3 + 1 + 2 + 2)
    assert sizes["pd"] + sizes["ps"] == pytest.approx(10 + 4 + 6 + 6)


def test_other_lines_pass_unchanged():
    text = merge(CASE.read_text())
    assert "X6 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text.splitlines()
    assert "Cw0 in out 1.5e-15" in text.splitlines()
    assert text.splitlines()[1] == ".subckt pair vdd vss in out"
    assert text.splitlines()[-1] == ".ends pair"


def test_garbled_transistor_fails():
    with pytest.raises(ValueError):
        merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=8 l=1 ad=1 as=1 pd=4\n")
    with pytest.raises(ValueError):
        merge("X0 a b c sky130_fd_pr__nfet_01v8 w=8 l=1 ad=1 as=1 pd=4 ps=4\n")


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert "does not exist" in str(stop.value)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        main(["merge_fingers.py", str(empty), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()
