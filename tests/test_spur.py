"""Ripple, spur and dead-zone measurements on synthetic records of known answer."""

import math
from dataclasses import replace

import numpy as np
import pytest

from benches import pll_spur
from benches.spur_measure import (block_ripples, dead_zone_gain, harmonic_amplitude, pulse_widths, ripple_amplitude,
                                  ripple_change, ripple_settled, slowest_mode_cycles, spur_dbc, tail_cap,
                                  window_charges, zero_charge_offset)
from model.measure import read_wrdata

FREF = 40e6
PERIOD = 1 / FREF
RIPPLE = 3e-6


def uneven_time(stop, step=50e-12, seed=3):
    """Time points like a simulator's, dense and uneven."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.8, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + step]


def vctrl(time, ripple=RIPPLE, phase=0.7, drift=40e-6, second=2e-6):
    """A volt of DC with a ripple at the reference, its second harmonic and a slow bent drift."""
    slow = time / time[-1]
    return (1.0 + drift * (slow + 0.5 * slow ** 2)
            + ripple * np.cos(2 * np.pi * FREF * time + phase)
            + second * np.sin(4 * np.pi * FREF * time + 0.2))


TIME = uneven_time(22 * PERIOD)


# ripple amplitude

def test_ripple_of_known_amplitude_under_drift_and_harmonic():
    amplitude = ripple_amplitude(TIME, vctrl(TIME), FREF, 3 * PERIOD, 16)
    assert amplitude == pytest.approx(RIPPLE, rel=0.01)


@pytest.mark.parametrize("phase", [0.0, 1.3, -2.5])
def test_ripple_does_not_depend_on_phase_or_window_start(phase):
    for start in (2 * PERIOD, 2.37 * PERIOD):
        amplitude = ripple_amplitude(TIME, vctrl(TIME, phase=phase), FREF, start, 12)
        assert amplitude == pytest.approx(RIPPLE, rel=0.01)


def test_ripple_scales_and_ignores_the_harmonic_alone():
    assert ripple_amplitude(TIME, vctrl(TIME, ripple=2 * RIPPLE), FREF, PERIOD, 16) == pytest.approx(2 * RIPPLE, rel=0.01)
    assert ripple_amplitude(TIME, vctrl(TIME, ripple=0.0), FREF, PERIOD, 16) < 0.02 * RIPPLE


def test_drift_left_in_would_swamp_the_ripple():
    # The same record with the drift fit turned off reads far from the ripple,
    # so the test above does rest on the fit.
    plain = ripple_amplitude(TIME, vctrl(TIME, drift=400e-6), FREF, PERIOD, 16, drift_order=0)
    assert abs(plain - RIPPLE) > 0.3 * RIPPLE
    fitted = ripple_amplitude(TIME, vctrl(TIME, drift=400e-6), FREF, PERIOD, 16)
    assert fitted == pytest.approx(RIPPLE, rel=0.02)


def test_ripple_window_must_be_whole_cycles_inside_the_record():
    with pytest.raises(ValueError):
        ripple_amplitude(TIME, vctrl(TIME), FREF, PERIOD, 15.5)
    with pytest.raises(ValueError):
        ripple_amplitude(TIME, vctrl(TIME), FREF, 10 * PERIOD, 16)
    with pytest.raises(ValueError):
        ripple_amplitude(TIME, vctrl(TIME), FREF, -PERIOD, 4)
    with pytest.raises(ValueError):
        ripple_amplitude(TIME, vctrl(TIME), FREF, PERIOD, 1)


def test_ripple_refuses_a_coarse_or_broken_record():
    coarse = np.arange(0, 22 * PERIOD, PERIOD / 8)
    with pytest.raises(ValueError, match="fewer than"):
        ripple_amplitude(coarse, vctrl(coarse), FREF, PERIOD, 16)
    broken = vctrl(TIME)
    broken[100] = np.nan
    with pytest.raises(ValueError):
        ripple_amplitude(TIME, broken, FREF, PERIOD, 16)
    with pytest.raises(ValueError):
        ripple_amplitude(TIME[::-1], vctrl(TIME), FREF, PERIOD, 16)
    with pytest.raises(ValueError):
        ripple_amplitude(TIME, vctrl(TIME)[:-1], FREF, PERIOD, 16)


def write_vctrl(path, rows):
    """A wrdata file of vctrl, two cycles long, in the bench's form."""
    lines = ["time v(xpll.vctrl)"]
    for index in range(rows):
        t = index * PERIOD / 20
        lines.append(f" {t:.15e}  {0.771 + RIPPLE * math.cos(2 * math.pi * FREF * t):.15e}")
    path.write_text("\n".join(lines) + "\n")
    return lines


def test_garbled_short_or_missing_waveform_file_fails(tmp_path):
    short = tmp_path / "short.txt"
    lines = write_vctrl(short, 40)
    table = read_wrdata(short)
    with pytest.raises(ValueError):
        ripple_amplitude(table["time"], table["v(xpll.vctrl)"], FREF, 0.0, 16)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:12] + [lines[12].replace("e-01", "e-0l")] + lines[13:]) + "\n")
    with pytest.raises(ValueError):
        read_wrdata(garbled)
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:20] + [lines[20].split()[0]] + lines[21:]) + "\n")
    with pytest.raises(ValueError):
        read_wrdata(cut)
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


# harmonic of the pump's current

def test_current_harmonic_of_known_pulses():
    # A pulse of width w and height I once a period holds 2 I sin(pi w / T) / pi at the fundamental.
    time = uneven_time(10 * PERIOD, step=0.5e-12)
    width = 200e-12
    current = pump_pulses(time, [width] * 10)
    expected = 2 * 38e-6 * math.sin(math.pi * width / PERIOD) / math.pi
    assert harmonic_amplitude(time, current, FREF, 0.5e-9, 8) == pytest.approx(expected, rel=0.01)
    doublet = current - pump_pulses(time, [width] * 10, start=1e-9 + 100e-12)
    expected = 2 * expected * abs(math.sin(math.pi * 100e-12 / PERIOD))
    assert harmonic_amplitude(time, doublet, FREF, 0.5e-9, 8) == pytest.approx(expected, rel=0.01)


def test_current_harmonic_refuses_a_short_or_coarse_record():
    time = uneven_time(10 * PERIOD, step=2e-12)
    with pytest.raises(ValueError):
        harmonic_amplitude(time, pump_pulses(time, [1e-10] * 10), FREF, 3 * PERIOD, 8)
    coarse = np.arange(0, 10 * PERIOD, PERIOD / 4)
    with pytest.raises(ValueError):
        harmonic_amplitude(coarse, np.zeros_like(coarse), FREF, 0.0, 8)


# spur level

def test_spur_level_of_known_modulation():
    # 450 MHz/V and 5.6 uV: 2.52 kHz deviation at 40 MHz, index 6.3e-5, sideband -90 dBc
    assert spur_dbc(450e6, 5.6e-6, FREF) == pytest.approx(20 * math.log10(450e6 * 5.6e-6 / 80e6), abs=1e-9)
    assert spur_dbc(450e6, 5.6e-6, FREF) == pytest.approx(-90.03, abs=0.01)
    assert spur_dbc(450e6, 11.2e-6, FREF) - spur_dbc(450e6, 5.6e-6, FREF) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-6), (-4e8, 1e-6), (4e8, 0.0), (4e8, float("nan"))])
def test_spur_level_refuses_what_is_not_a_gain_and_a_ripple(kvco, amplitude):
    with pytest.raises(ValueError):
        spur_dbc(kvco, amplitude, FREF)


# charge a cycle

def pump_pulses(time, widths, current=38e-6, start=1e-9):
    """Rectangular pulses of current, one a period, of the given widths (negative: sinking)."""
    wave = np.zeros_like(time)
    for cycle, width in enumerate(widths):
        begin = start + cycle * PERIOD
        inside = (time >= begin) & (time < begin + abs(width))
        wave[inside] = math.copysign(current, width)
    return wave


def test_window_charges_of_known_pulses():
    time = np.arange(0, 4 * PERIOD, 1e-12)
    current = pump_pulses(time, [100e-12, -50e-12, 200e-12])
    charges = window_charges(time, current, np.arange(3) * PERIOD, PERIOD)
    assert charges == pytest.approx([3.8e-15, -1.9e-15, 7.6e-15], rel=0.01)


def test_window_charges_refuse_windows_outside_the_record():
    time = np.arange(0, 2 * PERIOD, 1e-12)
    with pytest.raises(ValueError):
        window_charges(time, np.zeros_like(time), [1.5 * PERIOD], PERIOD)
    with pytest.raises(ValueError):
        window_charges(time, np.zeros_like(time), [0.0], 0.0)


def test_pulse_widths_of_known_pulses():
    time = uneven_time(4 * PERIOD, step=2e-12)
    wave = 1.8 * (pump_pulses(time, [230e-12, 195e-12, 300e-12]) > 0)
    widths = pulse_widths(time, wave, 0.9, np.arange(3) * PERIOD, PERIOD)
    assert widths == pytest.approx([230e-12, 195e-12, 300e-12], abs=3e-12)
    with pytest.raises(ValueError, match="no pulse"):
        pulse_widths(time, wave, 0.9, [3 * PERIOD], PERIOD)


# dead zone

OFFSETS = np.array([0, 5, -5, 10, -10, 20, -20, 50, -50, 100, -100]) * 1e-12
GAIN = 38e-6


def test_straight_line_has_no_dead_zone():
    narrow, wide, ratio = dead_zone_gain(OFFSETS, 2e-15 + GAIN * OFFSETS)
    assert narrow == pytest.approx(GAIN, rel=1e-9)
    assert wide == pytest.approx(GAIN, rel=1e-9)
    assert ratio == pytest.approx(1.0, rel=1e-9)


def test_dead_zone_and_excess_gain_near_zero():
    # gain halved within +-20 ps: a dead zone reads 0.5
    charges = np.where(np.abs(OFFSETS) <= 20e-12, 0.5 * GAIN * OFFSETS,
                       GAIN * OFFSETS - np.sign(OFFSETS) * 0.5 * GAIN * 20e-12)
    _, wide, ratio = dead_zone_gain(OFFSETS, charges)
    assert wide == pytest.approx(GAIN * 90 / 100, rel=1e-9)
    assert ratio == pytest.approx(0.5 / 0.9, rel=1e-9)

    # doubled within +-20 ps reads above 1, the other way
    charges = np.where(np.abs(OFFSETS) <= 20e-12, 2 * GAIN * OFFSETS,
                       GAIN * OFFSETS + np.sign(OFFSETS) * GAIN * 20e-12)
    assert dead_zone_gain(OFFSETS, charges)[2] == pytest.approx(2 / 1.2, rel=1e-9)


def test_dead_zone_does_not_depend_on_the_order_of_the_points():
    charges = 1e-15 + GAIN * OFFSETS + 2e3 * OFFSETS ** 2
    order = np.argsort(OFFSETS)
    forward = dead_zone_gain(OFFSETS[order], charges[order])
    backward = dead_zone_gain(OFFSETS[order][::-1], charges[order][::-1])
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward == pytest.approx(dead_zone_gain(OFFSETS, charges), rel=1e-12)


def test_inverted_or_dead_pump_cannot_be_judged():
    with pytest.raises(ValueError, match="falls"):
        dead_zone_gain(OFFSETS, -GAIN * OFFSETS)
    with pytest.raises(ValueError, match="falls"):
        dead_zone_gain(OFFSETS, np.zeros_like(OFFSETS))


def test_dead_zone_needs_its_offsets():
    with pytest.raises(ValueError):
        dead_zone_gain(OFFSETS[OFFSETS != -100e-12], GAIN * OFFSETS[OFFSETS != -100e-12])
    few = OFFSETS[(np.abs(OFFSETS) > 5e-12) | (OFFSETS == 0)]
    with pytest.raises(ValueError):
        dead_zone_gain(few[few != -10e-12], GAIN * few[few != -10e-12])
    with pytest.raises(ValueError):
        dead_zone_gain(np.append(OFFSETS, 0.0), np.append(GAIN * OFFSETS, 0.0))
    with pytest.raises(ValueError):
        dead_zone_gain(OFFSETS, GAIN * OFFSETS[:-1])


def test_zero_charge_offset():
    assert zero_charge_offset(OFFSETS, GAIN * (OFFSETS + 13e-12)) == pytest.approx(-13e-12, rel=1e-9)
    assert zero_charge_offset(OFFSETS[::-1], GAIN * (OFFSETS[::-1] - 37e-12)) == pytest.approx(37e-12, rel=1e-9)
    with pytest.raises(ValueError):
        zero_charge_offset(OFFSETS, GAIN * (OFFSETS + 150e-12))
    with pytest.raises(ValueError):
        zero_charge_offset(OFFSETS, np.cos(OFFSETS * 1e11))


# settling of the ripple

TRAIN = uneven_time(42 * PERIOD)
STEADY = pll_spur.SPUR_STEADY
FLOOR = pll_spur.SPUR_FLOOR


def ripple_train(time, settled, excess, constant_cycles):
    """vctrl whose ripple falls as settled (1 + excess exp(-cycles / constant)), over a slow drift."""
    envelope = settled * (1.0 + excess * np.exp(-time * FREF / constant_cycles))
    return 0.8 + 30e-6 * time / time[-1] + envelope * np.cos(2 * np.pi * FREF * time + 0.4)


def test_block_ripples_follow_the_envelope():
    blocks = block_ripples(TRAIN, ripple_train(TRAIN, RIPPLE, 1.0, 26), FREF, 8 * PERIOD, 32, 8)
    middles = np.array([12.0, 20.0, 28.0, 36.0])
    assert blocks == pytest.approx(RIPPLE * (1 + np.exp(-middles / 26)), rel=0.01)


def test_still_falling_ripple_has_not_settled():
    # a tail of the loop's 26-cycle mode, as large as the ripple itself at the start
    blocks = block_ripples(TRAIN, ripple_train(TRAIN, RIPPLE, 1.0, 26), FREF, 8 * PERIOD, 24, 8)
    assert ripple_change(blocks, 8) == pytest.approx((np.exp(-20 / 26) - np.exp(-28 / 26)) / 8
                                                      / (1 + np.exp(-28 / 26)), rel=0.05)
    assert ripple_change(blocks, 8) > 2 * STEADY
    assert not ripple_settled(blocks, 8, STEADY, FLOOR)


def test_steady_ripple_and_a_small_tail_have_settled():
    steady = block_ripples(TRAIN, ripple_train(TRAIN, RIPPLE, 0.0, 26), FREF, 8 * PERIOD, 24, 8)
    assert ripple_change(steady, 8) < 0.1 * STEADY
    assert ripple_settled(steady, 8, STEADY, FLOOR)
    # 2 % of tail moves the ripple by about 0.05 % a cycle
    small = block_ripples(TRAIN, ripple_train(TRAIN, RIPPLE, 0.02, 26), FREF, 8 * PERIOD, 24, 8)
    assert ripple_settled(small, 8, STEADY, FLOOR)


def test_ripple_change_of_known_blocks_either_way():
    assert ripple_change([2.0e-6, 1.6e-6], 8) == pytest.approx(0.4 / 8 / 1.6)
    assert ripple_change([1.6e-6, 2.0e-6], 8) == pytest.approx(0.4 / 8 / 2.0)
    assert not ripple_settled([1.0e-6, 2.0e-6, 1.6e-6], 8, STEADY, FLOOR)
    assert ripple_settled([1.01e-6, 1.00e-6, 0.98e-6], 8, STEADY, FLOOR)


def test_swinging_ripple_needs_both_pairs_settled():
    # blocks of the slow corner's spur run at cycles 8 to 39 (uV): the last pair moves by
    # 0.33 % a cycle, the pair before by 0.57 %
    swing = np.array([7.650, 7.996, 7.646, 7.447]) * 1e-6
    assert ripple_change(swing, 8) == pytest.approx(0.199 / 8 / 7.447, rel=1e-3)
    assert ripple_settled(swing, 8, STEADY, FLOOR, pairs=1)
    assert not ripple_settled(swing, 8, STEADY, FLOOR)
    assert not ripple_settled(swing[[0, 1, 3, 2]], 8, STEADY, FLOOR)
    assert ripple_settled(np.r_[swing, 7.40e-6], 8, STEADY, FLOOR)


def test_tiny_ripple_settles_on_the_floor_alone():
    # 4 nV a block is 0.5 % a cycle of 0.1 uV, so only the floor passes it
    assert ripple_change([0.104e-6, 0.100e-6], 8) > STEADY
    assert ripple_settled([0.108e-6, 0.104e-6, 0.100e-6], 8, STEADY, FLOOR)
    assert not ripple_settled([1.08e-6, 1.04e-6, 1.00e-6], 8, STEADY, FLOOR)
    # the typical corner's blocks at cycles 40 to 55, which a 0.2 uV floor had passed
    assert not ripple_settled([2.120e-6, 1.863e-6, 1.722e-6], 8, STEADY, FLOOR)


@pytest.mark.parametrize("blocks", [[1e-6, 1e-6], [1e-6], [], [1e-6, 1e-6, np.nan], [1e-6, 1e-6, -1e-6],
                                    [1e-6, 1e-6, 0.0], [[1e-6, 1e-6, 1e-6]]])
def test_garbled_ripple_blocks_fail(blocks):
    with pytest.raises(ValueError):
        ripple_settled(blocks, 8, STEADY, FLOOR)


def test_garbled_or_short_ripple_train_fails():
    broken = ripple_train(TRAIN, RIPPLE, 1.0, 26)
    broken[500] = np.nan
    with pytest.raises(ValueError):
        block_ripples(TRAIN, broken, FREF, 8 * PERIOD, 16, 8)
    with pytest.raises(ValueError, match="not inside the record"):
        block_ripples(TRAIN, ripple_train(TRAIN, RIPPLE, 1.0, 26), FREF, 8 * PERIOD, 40, 8)
    with pytest.raises(ValueError, match="fewer than two blocks"):
        block_ripples(TRAIN, ripple_train(TRAIN, RIPPLE, 1.0, 26), FREF, 8 * PERIOD, 12, 8)


def test_slowest_mode_of_known_poles():
    assert slowest_mode_cycles([0.5, np.exp(-1 / 26), 0.0]) == pytest.approx(26)
    assert slowest_mode_cycles([np.exp(-1 / 9) * np.exp(0.3j), np.exp(-1 / 9) * np.exp(-0.3j), 0.7]) \
        == pytest.approx(9)


@pytest.mark.parametrize("poles", [[1.01, 0.5], [1.0], [], [np.nan, 0.5], [0.0, 0.0]])
def test_slowest_mode_refuses_a_loop_that_does_not_settle(poles):
    with pytest.raises(ValueError):
        slowest_mode_cycles(poles)


def test_cap_is_whole_blocks_of_the_tail():
    assert tail_cap(26.4, 6, 8) == 160
    assert tail_cap(21.0, 6, 8) == 128
    assert tail_cap(1.0, 6, 8) == 16
    assert tail_cap(1.0, 6, 8, 3) == 24
    for constant in (0.0, -3.0, np.nan):
        with pytest.raises(ValueError):
            tail_cap(constant, 6, 8)


def test_cap_follows_the_model_loop():
    from model.loop import NOMINAL, sampled_open_loop
    base = slowest_mode_cycles(sampled_open_loop(NOMINAL).closed_loop_poles())
    larger = slowest_mode_cycles(sampled_open_loop(replace(NOMINAL, c1=2 * NOMINAL.c1)).closed_loop_poles())
    assert 10 < base < 100
    assert larger > 1.5 * base


# deck pieces

def test_detector_top_meters_the_pump_and_drops_the_ring():
    text = pll_spur.detector_top()
    lines = [line.split() for line in text.splitlines() if line.split()]
    names = [words[0] for words in lines]
    assert not {"xvco", "xdiv", "xbuf", "cwire_vco"} & set(names)
    pump = next(words for words in lines if words[0] == "xcp")
    assert pump[-2] == "cp_pump"
    assert ["vcharge", "cp_pump", "cp", "0"] in lines
    assert names.index("vcharge") < names.index(".ends")


def test_divided_source_crosses_half_supply_at_the_offsets():
    rise, fall = 290e-12, 200e-12
    line = pll_spur.divided_source([0.0, 20e-12, -50e-12], rise, fall)[0]
    words = line[line.index("(") + 1:line.rindex(")")].split()
    times = np.array([float(word) for word in words[0::2]])
    levels = words[1::2]
    ends = times[1:][[a == "0" and b == "{vdd}" for a, b in zip(levels[:-1], levels[1:])]]
    middles = ends - 0.5 * rise
    reference = pll_spur.FIRST_EDGE + np.arange(3) * PERIOD + 0.5 * pll_spur.REF_RAMP
    assert middles - reference == pytest.approx([0.0, 20e-12, -50e-12], abs=1e-16)
    falls = times[1:][[a == "{vdd}" and b == "0" for a, b in zip(levels[:-1], levels[1:])]]
    assert falls - times[np.searchsorted(times, falls) - 1] == pytest.approx(np.full(3, fall), abs=1e-16)
