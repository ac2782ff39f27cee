import math

import numpy as np
import pytest

from model import noise

CELL = """.subckt ring vdd vss bias en out
xdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmirror gate bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xload gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xtail tail gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xinv out in tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xstop out en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xlogic sel en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xswitch cap sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cwire out vss 2f $ wire
xres bias vss vss sky130_fd_pr__res_high_po w=0.69 l=10
.ends ring
"""
NETS = ["vdd", "0", "ibias", "en", "vco"]


def placed():
    return noise.cell_devices(CELL, "xring", NETS)


def swing_table():
    # nets that oscillate: the output, the stage input, the tail and the switched plate
    swings = {"vdd": 0.0, "ibias": 0.002, "en": 0.0, "vco": 1.8, "xring.gate": 0.004, "xring.tail": 0.35,
              "xring.in": 1.8, "xring.sel": 0.0, "xring.cap": 0.2}
    means = {"vdd": 1.8, "ibias": 0.7, "en": 1.8, "vco": 0.9, "xring.gate": 1.1, "xring.tail": 0.2,
             "xring.in": 0.9, "xring.sel": 1.8, "xring.cap": 0.3}
    return swings, means


# netlist reading

def test_cell_devices_map_pins_and_own_nodes():
    devices = placed()
    assert devices["xring.xdiode"] == (("ibias", "ibias", "0", "0"), "sky130_fd_pr__nfet_01v8")
    assert devices["xring.xtail"][0] == ("xring.tail", "xring.gate", "0", "0")
    assert devices["xring.cwire"] == (("vco", "0"), "c")
    assert devices["xring.xres"][0] == ("ibias", "0", "0")
    assert noise.gate_net(devices["xring.xtail"]) == "xring.gate"
    assert noise.gate_net(devices["xring.xres"]) is None


def test_cell_devices_refuse_garbled_cells():
    with pytest.raises(ValueError):
        noise.cell_devices(CELL, "xring", NETS[:-1])
    with pytest.raises(ValueError):
        noise.cell_devices(CELL.replace(".ends ring", ""), "xring", NETS)
    with pytest.raises(ValueError):
        noise.cell_devices(CELL.replace("cwire out vss 2f", "vprobe out vss 0"), "xring", NETS)


# classification

def test_classification_on_a_swing_table():
    devices = placed()
    swings, means = swing_table()
    dc, switched = noise.classify_devices(devices, swings, 0.03)
    assert dc == ["xring.xdiode", "xring.xload", "xring.xlogic", "xring.xmirror", "xring.xres"]
    assert switched == ["xring.cwire", "xring.xinv", "xring.xstop", "xring.xswitch", "xring.xtail"]

    # the limit decides: the gate line swings 4 mV, DC at a 30 mV limit and switched at 3 mV
    dc_tight, _ = noise.classify_devices(devices, swings, 0.003)
    assert "xring.xmirror" not in dc_tight and "xring.xdiode" in dc_tight


def test_sensitivity_nets_are_dc_gates_of_switched_devices():
    devices = placed()
    swings, means = swing_table()
    _, switched = noise.classify_devices(devices, swings, 0.03)
    # sel sits at the rail (a logic level) and en is the stop pin; ibias drives only DC gates
    assert noise.sensitivity_nets(devices, switched, swings, means, 1.8, 0.03, exclude=("en",)) == ["xring.gate"]
    # taken off its rail, the band select line counts as well
    moved = means | {"xring.sel": 0.9}
    assert noise.sensitivity_nets(devices, switched, swings, moved, 1.8, 0.03, exclude=("en",)) == [
        "xring.gate", "xring.sel"]


def test_classification_refuses_missing_or_garbled_swings():
    devices = placed()
    swings, means = swing_table()
    with pytest.raises(ValueError):
        noise.classify_devices(devices, {k: v for k, v in swings.items() if k != "xring.tail"}, 0.03)
    with pytest.raises(ValueError):
        noise.classify_devices(devices, swings | {"xring.gate": math.nan}, 0.03)
    with pytest.raises(ValueError):
        noise.classify_devices(devices, swings | {"xring.gate": -0.01}, 0.03)
    with pytest.raises(ValueError):
        noise.classify_devices(devices, {net: 0.0 for net in swings}, 0.03)
    _, switched = noise.classify_devices(devices, swings, 0.03)
    with pytest.raises(ValueError):
        noise.sensitivity_nets(devices, switched, swings, {}, 1.8, 0.03)


# sensitivities and spectra

def test_sensitivity_from_two_offset_runs():
    assert noise.offset_sensitivity(1.00532e9, 0.99468e9, 2e-3) == pytest.approx(2.66e9)
    assert noise.offset_sensitivity(0.99696e9, 1.00304e9, 2e-3) == pytest.approx(-1.52e9)


@pytest.mark.parametrize("high, low, offset", [
    (1e9, 1e9, 0.0), (1e9, 1e9, -2e-3), (math.nan, 1e9, 2e-3), (1e9, 0.0, 2e-3), (1e9, math.inf, 2e-3)])
def test_sensitivity_refuses_garbled_runs(high, low, offset):
    with pytest.raises(ValueError):
        noise.offset_sensitivity(high, low, offset)


def test_correlated_gate_lines_with_opposite_weights_add_as_amplitudes():
    # one source moves the two lines in opposite directions: v1 = 2 n, v2 = -3 n
    source = np.array([1e-12, 4e-12])
    single = [4 * source, 9 * source]
    difference = {(0, 1): 25 * source}
    matrix = noise.cross_spectra(single, difference)
    weights = [2.66e9, -1.52e9]
    expected = (2 * 2.66e9 + 3 * 1.52e9) ** 2 * source
    assert noise.weighted_psd(matrix, weights) == pytest.approx(expected, rel=1e-9)

    # the same lines uncorrelated add in power, which is less
    apart = noise.cross_spectra(single, {(0, 1): 13 * source})
    assert noise.weighted_psd(apart, weights) == pytest.approx(
        (4 * 2.66e9 ** 2 + 9 * 1.52e9 ** 2) * source, rel=1e-9)


def test_weighted_sum_refuses_missing_pairs_and_mismatched_weights():
    with pytest.raises(ValueError):
        noise.cross_spectra([np.ones(3), np.ones(3)], {})
    matrix = noise.cross_spectra([np.ones(3), np.ones(3)], {(0, 1): np.zeros(3)})
    with pytest.raises(ValueError):
        noise.weighted_psd(matrix, [1.0])


def test_gain_ratio_scaling():
    psd = np.array([2e-10, 5e-12])
    # the frozen cycle read the gain 1.2 times the ring's curve, so the power comes down by 1.44
    assert noise.gain_scaled(psd, 300e6, 360e6) == pytest.approx(psd / 1.44)
    assert noise.gain_scaled(psd, 360e6, 300e6) == pytest.approx(psd * 1.44)
    with pytest.raises(ValueError):
        noise.gain_scaled(psd, 300e6, 0.0)
    with pytest.raises(ValueError):
        noise.gain_scaled([-1e-10], 300e6, 360e6)
    with pytest.raises(ValueError):
        noise.gain_scaled([math.nan], 300e6, 360e6)


def test_stationary_frequency_noise_in_loop():
    # S_f = 2 f^2 L, so a flat error response returns L = S_f / (2 f^2)
    offsets = np.array([1e4, 1e6])
    psd = np.array([1e6, 1e4])
    assert noise.vctrl_in_loop(psd, 1.0, offsets, np.ones(2)) == pytest.approx(psd / (2 * offsets ** 2))


# levels of the stopped ring

def test_shift_of_nets_finds_the_worst_in_either_order():
    running = {"a": 0.800, "b": 1.100}
    assert noise.shift_of_nets({"a": 0.8004, "b": 1.1031}, running, ["a", "b"]) == (pytest.approx(0.0031), "b")
    assert noise.shift_of_nets({"a": 0.7950, "b": 1.1001}, running, ["a", "b"]) == (pytest.approx(0.005), "a")
    with pytest.raises(ValueError):
        noise.shift_of_nets({"a": 0.8}, running, ["a", "b"])
    with pytest.raises(ValueError):
        noise.shift_of_nets({"a": math.nan, "b": 1.1}, running, ["a", "b"])
    with pytest.raises(ValueError):
        noise.shift_of_nets({}, {}, [])


# Per-device noise and the ring's own sources

def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tunknown" for i, name in enumerate(names)]
    lines.append("Values:")
    for i, row in enumerate(rows):
        lines.append(f" {i}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


NAMES = ["frequency", "onoise_spectrum",
         "onoise.m.xbias.xmpv.msky130_fd_pr__pfet_01v8_lvt",
         "onoise.m.xbias.xmpv.msky130_fd_pr__pfet_01v8_lvt.1overf",
         "onoise.m.xvco.xnib.msky130_fd_pr__nfet_01v8_lvt",
         "onoise_r.xvco.xrfl.rbody", "onoise_r.xvco.xrfl.rbody_thermal", "onoise_r.xvco.xrfl.rhead",
         "onoise_d.xvco.xrv2i.xd0.dsky130_fd_pr__diode_pw2nd_05v5",
         "onoise_d.xvco.xrv2i.xd0.dsky130_fd_pr__diode_pw2nd_05v5_1overf"]


def test_device_spectra_sum_totals_and_skip_their_parts(tmp_path):
    # densities 3, 4, 1 + 1 and 5 (V/rtHz x 1e-9): output 2.5e-17 + ... = 9 + 16 + 2 + 25 = 52
    rows = [[f, math.sqrt(52) * 1e-9, 3e-9, 2.9e-9, 4e-9, 1e-9, 0.9e-9, 1e-9, 5e-9, 4e-9] for f in (1e3, 1e5)]
    write_raw(tmp_path / "n.raw", NAMES, rows)
    frequencies, devices = noise.device_spectra(noise.read_ascii_raw(tmp_path / "n.raw"))
    assert list(frequencies) == [1e3, 1e5]
    assert devices["xbias.xmpv"][1] == pytest.approx(9e-18)
    assert devices["xvco.xnib"][1] == pytest.approx(16e-18)
    assert devices["xvco.xrfl"][1] == pytest.approx(2e-18)
    assert devices["xvco.xrv2i"][1] == pytest.approx(25e-18)
    groups = noise.source_groups(devices, "xbias", ["xvco.xnib", "xvco.xrfl"])
    assert groups["bias"][0] == pytest.approx(9e-18)
    assert groups["floor"][0] == pytest.approx(18e-18)
    assert groups["rest"][0] == pytest.approx(25e-18)


def test_device_spectra_refuse_a_sum_off_the_output(tmp_path):
    rows = [[f, 2 * math.sqrt(52) * 1e-9, 3e-9, 2.9e-9, 4e-9, 1e-9, 0.9e-9, 1e-9, 5e-9, 4e-9] for f in (1e3, 1e5)]
    write_raw(tmp_path / "n.raw", NAMES, rows)
    with pytest.raises(ValueError):
        noise.device_spectra(noise.read_ascii_raw(tmp_path / "n.raw"))


def test_source_groups_need_every_named_device():
    devices = {"xbias.xmpv": np.ones(2), "xvco.xnib": np.ones(2)}
    with pytest.raises(ValueError):
        noise.source_groups(devices, "xbias", ["xvco.xnib", "xvco.xnfloor"])
    with pytest.raises(ValueError):
        noise.source_groups({"xvco.xnib": np.ones(2)}, "xbias", ["xvco.xnib"])


def test_read_ascii_raw_refuses_a_short_file(tmp_path):
    write_raw(tmp_path / "n.raw", NAMES, [[1e3] + [1e-9] * 9])
    text = (tmp_path / "n.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(ValueError):
        noise.read_ascii_raw(tmp_path / "cut.raw")
