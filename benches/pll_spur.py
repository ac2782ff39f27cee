"""Spur bench: reference ripple on vctrl in lock, and the dead zone of the detector and pump."""

import argparse
import sys
import time

import numpy as np

from benches import netlist_check, spur_measure
from benches.pll_bench import (FREF, REF_RAMP, RING_DIV, RING_SCALE_LIMIT, TOP, Corner, LoopDeck, filter_values,
                               first_settling_edge, loop_params, preset_line, pump_current, reference_source,
                               ring_curve, ring_div_model, ring_divider_start, ring_fit, ring_input_capacitance,
                               settling_top, use_run_folder, without_ring)
from model import measure
from model.spice import Ngspice, SimulationError

PERIOD = 1.0 / FREF
DETECTOR = ("sacpll_bias", "sacpll_pfd", "sacpll_cp", "sacpll_lf")
ENABLE = "ven en_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)"
FIRST_EDGE = 20e-9
QUIET = 5e-9

# Dead zone: every offset is held for HOLD cycles and the last one is measured
OFFSETS = tuple(value * 1e-12 for value in (-100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100))
WARM_CYCLES = 2
HOLD = 2
NARROW = 10e-12
WIDE = 100e-12

# Spur: blocks of cycles until the ripple settles, within a cap set by the loop's tail
SPUR_SKIP = 8
SPUR_BLOCK = 8
# settled: the ripple moves by under 0.35 % of itself a cycle, over two successive
# pairs of blocks so that a turning point of a swinging ripple does not pass
SPUR_STEADY = 0.0035
SPUR_PAIRS = 2
# A block's change under 5 nV also counts as settled. Only a ripple under 0.18 uV,
# below -115 dBc at any of the ring's gains, can stop on it.
SPUR_FLOOR = 5e-9
SPUR_AGREEMENT = 0.2
# Six of the model loop's slowest time constants (18 to 37 cycles at the three
# corners): a tail of that mode that starts 25 times above the settled ripple has
# slowed under SPUR_STEADY a cycle by then.
SPUR_TAIL_CONSTANTS = 6

# reltol 1e-4, vntol 0.1 uV and chgtol 1e-16 C, ten to a hundred times under ngspice's
# defaults: at the defaults the dead zone's charges were off by up to 1 fC, while reltol
# 1e-5 and 1e-6 moved the ripple by under 0.1 % at two and four times the CPU. The largest
# step divides the reference period, so every cycle is stepped alike.
TOLERANCES = ".options method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-16"
STEP = PERIOD / 250
MAX_STEP = PERIOD / 125


def transient(vectors, stop, data_name):
    return [TOLERANCES,
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            f"save {vectors}",
            f"tran {STEP:.6e} {stop:.6e} 0 {MAX_STEP:.6e}",
            f"wrdata {data_name} {vectors}",
            ".endc", ".end"]


# Top levels: the pump's current metered into the filter

def metered(top_text):
    """The pump's output renamed cp_pump, and a 0 V source from it into the filter's cp."""
    kept = []
    for line in top_text.splitlines():
        words = line.split()
        if words and words[0] == "xcp":
            if words[-2] != "cp":
                raise SimulationError(f"the pump's output is {words[-2]}, not cp")
            line = " ".join(words[:-2] + ["cp_pump", words[-1]])
        kept.append(line)
    index = next(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    kept.insert(index, "vcharge cp_pump cp 0")
    return "\n".join(kept)


def detector_top():
    """The top level without ring, divider and clock buffer, div left to a bench source."""
    return metered(without_ring(["xnib ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 "
                                 "ad=0.58 as=0.58 pd=4.58 ps=4.58",
                                 "rdiv4 div4 vss 1k",
                                 "rclk_out clk_out vss 1k"]))


def ring_top():
    """The settling run's top level, its behavioural divider driving div through 50 Ohm as a bench source would."""
    kept = []
    for line in settling_top().splitlines():
        words = line.split()
        if words and words[0] == "xring":
            if words[5] != "div":
                raise SimulationError(f"the ring block's sixth pin is {words[5]}, not div")
            line = " ".join(words[:5] + ["div_ring"] + words[6:]) + "\nrdiv_ring div_ring div 50"
        kept.append(line)
    return metered("\n".join(kept))


# Dead zone: bench sources into the detector, the pump into the filter

def divided_source(offsets, rise, fall):
    """div as a PWL pulse a cycle, crossing vdd/2 offset after the reference in each cycle."""
    points = [(0.0, "0")]
    for cycle, offset in enumerate(offsets):
        begin = FIRST_EDGE + cycle * PERIOD + offset + 0.5 * (REF_RAMP - rise)
        end = FIRST_EDGE + (cycle + 0.5) * PERIOD
        points += [(begin, "0"), (begin + rise, "{vdd}"), (end, "{vdd}"), (end + fall, "0")]
    words = " ".join(f"{t:.6e} {level}" for t, level in points)
    return [f"vdiv div_src 0 pwl({words})", "rdiv div_src div 50"]


def dead_zone(corner, deck, sim, start):
    """Net pump charge and up-less-dn width a reference cycle at each offset of div after ref.

    div has the edges of the corner's own divider, ref the reference's 100 ps ramp,
    both through 50 Ohm, and cp starts at vmid.
    """
    schedule = [OFFSETS[0]] * WARM_CYCLES + [offset for offset in OFFSETS for _ in range(HOLD)]
    measured = [WARM_CYCLES + HOLD * (index + 1) - 1 for index in range(len(OFFSETS))]
    stop = FIRST_EDGE + len(schedule) * PERIOD - QUIET + 1e-9
    lines = deck.top("dead zone", 0, reference_source(FIRST_EDGE), ENABLE,
                     names=DETECTOR, top_text=detector_top(),
                     extra=divided_source(schedule, start["rise"] / 0.8, start["fall"] / 0.8))
    lines += [preset_line({"vctrl": corner.vmid, "cp": corner.vmid, "c1": corner.vmid})]
    lines += transient("i(v.xpll.vcharge) v(xpll.cp) v(xpll.up) v(xpll.dn)", stop, "dead_zone.txt")
    sim.run(deck.text(lines), "dead_zone")

    table = measure.read_wrdata(corner.folder / "dead_zone.txt")
    t = table["time"]
    starts = np.array([FIRST_EDGE + cycle * PERIOD - QUIET for cycle in measured])
    charges = spur_measure.window_charges(t, table["i(v.xpll.vcharge)"], starts, PERIOD)
    half = corner.vdd / 2
    widths = (spur_measure.pulse_widths(t, table["v(xpll.up)"], half, starts, PERIOD)
              - spur_measure.pulse_widths(t, table["v(xpll.dn)"], half, starts, PERIOD))
    cp = table["v(xpll.cp)"]
    return {"offsets": np.array(OFFSETS), "charges": charges, "widths": widths,
            "cp_low": float(cp.min()), "cp_high": float(cp.max())}


# Spur: the loop closed around the behavioural ring and divider, started in lock

def filter_transimpedance(corner, deck, sim, cin, vlock):
    """vctrl over the current into cp at the reference frequency, with the wire loads and the ring's input."""
    wires = [line.split() for line in TOP.read_text().splitlines()
             if line.split() and line.split()[0] in ("cwire_cp", "cwire_c1", "cwire_vctrl")]
    if len(wires) != 3:
        raise SimulationError(f"{TOP.name} lacks a wire load of cp, c1 or vctrl")
    lines = deck.preamble("filter transimpedance", ["sacpll_lf"])
    lines += [f"{name} {node} 0 {value}" for name, node, _, value in wires]
    lines += ["xlf cp c1 vctrl 0 sacpll_lf",
              f"cring vctrl 0 {cin:.6g}",
              f"vdc dc 0 {vlock:.5f}",
              "rdc dc cp 1e12",
              "iin 0 cp dc 0 ac 1",
              ".control", "set num_threads=1",
              f"ac lin 1 {FREF:g} {FREF:g}",
              "let ripple = abs(v(vctrl))",
              "echo \"transimpedance = $&ripple\"",
              ".endc", ".end"]
    output = sim.run(deck.text(lines), "transimpedance")
    value = sim.figure(output, "transimpedance")
    if not 0 < value < 1e6:
        raise SimulationError(f"filter transimpedance reads {value:.4g} Ohm")
    return value


def ripple_blocks(corner, table, window, cycles):
    """Ripple of each block of SPUR_BLOCK cycles from window, and the phase error of each cycle."""
    t = table["time"]
    blocks = spur_measure.block_ripples(t, table["v(xpll.vctrl)"], FREF, window, cycles, SPUR_BLOCK)
    half = corner.vdd / 2
    errors = measure.phase_errors(measure.rising_edges(t, table["v(ref_clk)"], half),
                                  measure.rising_edges(t, table["v(div)"], half))
    return blocks, errors


def tail_cycles(corner, deck, sim, fit):
    """The model loop's slowest time constant in reference cycles, from this corner's pump, filter and ring."""
    from model.loop import sampled_open_loop
    pump = pump_current(corner, deck, sim, fit.vlock)
    params = loop_params(fit, pump, filter_values(corner, deck, sim))
    return spur_measure.slowest_mode_cycles(sampled_open_loop(params).closed_loop_poles())


def spur_run(corner, deck, sim, fit, start, cin, offset, cap):
    """vctrl in lock, the reference placed offset ahead of the first divided edge.

    The run goes on a block at a time until the ripple changes by under
    SPUR_STEADY a cycle, or by under SPUR_FLOOR, between each of the last
    SPUR_PAIRS pairs of blocks, and the figure is read over the last two blocks.
    A ripple still moving after cap cycles fails.
    """
    volts, divided = fit.table()
    # d_osc interpolates its table linearly, so the lock point is taken from the table
    vlock = float(np.interp(FREF, divided, volts))
    t_ref = first_settling_edge(fit, start) - offset - 0.5 * REF_RAMP
    if t_ref < 2e-9:
        raise SimulationError(f"the first reference edge would come at {t_ref * 1e9:.2f} ns")
    window = t_ref + (SPUR_SKIP - 0.5) * PERIOD

    lines = deck.top("spur, behavioural ring and divider", fit.band, reference_source(t_ref), ENABLE,
                     names=DETECTOR, top_text=ring_top(),
                     extra=[RING_DIV.read_text()] + ring_div_model(fit, start, cin))
    lines += [preset_line({"vctrl": vlock, "cp": vlock, "c1": vlock}), TOLERANCES, ".end"]
    vectors = "v(ref_clk) v(div) v(xpll.vctrl) i(v.xpll.vcharge)"
    data_file = corner.folder / "spur.txt"
    session = sim.interactive(deck.text(lines), "spur")
    cycles = (SPUR_PAIRS + 1) * SPUR_BLOCK
    try:
        session.command(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
                         f"save {vectors}",
                         f"stop when time > {window + (cycles + 0.5) * PERIOD:.6e}",
                         f"tran {STEP:.6e} {window + (cap + 1) * PERIOD:.6e} 0 {MAX_STEP:.6e}"])
        while True:
            session.command([f"wrdata {data_file} {vectors}"])
            table = measure.read_wrdata(data_file)
            blocks, errors = ripple_blocks(corner, table, window, cycles)
            change = spur_measure.ripple_change(blocks, SPUR_BLOCK)
            sys.stderr.write(f"spur run, {SPUR_SKIP + cycles} cycles: ripple {blocks[-2] * 1e6:.3f} then "
                             f"{blocks[-1] * 1e6:.3f} uV ({change * 100:.3f} % a cycle), "
                             f"phase error {errors[-1] * 1e12:.2f} ps\n")
            if spur_measure.ripple_settled(blocks, SPUR_BLOCK, SPUR_STEADY, SPUR_FLOOR, SPUR_PAIRS):
                break
            if cycles + SPUR_BLOCK > cap:
                raise SimulationError(f"the ripple still moves by {change * 100:.3f} % a cycle "
                                      f"({abs(blocks[-1] - blocks[-2]) * 1e6:.3f} uV a block) at the cap of "
                                      f"{SPUR_SKIP + cap} cycles")
            cycles += SPUR_BLOCK
            session.command(["delete all", f"stop when time > {window + (cycles + 0.5) * PERIOD:.6e}", "resume"])
    finally:
        session.close()

    t = table["time"]
    begin = window + (cycles - 2 * SPUR_BLOCK) * PERIOD
    vctrl = table["v(xpll.vctrl)"]
    amplitude = spur_measure.ripple_amplitude(t, vctrl, FREF, begin, 2 * SPUR_BLOCK)
    current = spur_measure.harmonic_amplitude(t, table["i(v.xpll.vcharge)"], FREF, begin, 2 * SPUR_BLOCK)
    first = SPUR_SKIP + cycles - 2 * SPUR_BLOCK
    errors = errors[first:first + 2 * SPUR_BLOCK]
    inside = (t >= begin) & (t <= begin + 2 * SPUR_BLOCK * PERIOD)
    return {"v1": amplitude,
            "i1": current,
            "blocks": blocks[-2:],
            "change": change,
            "last_cycle": SPUR_SKIP + cycles - 1,
            "first_cycle": first,
            "vlock": vlock,
            "phase_error": float(np.mean(errors)),
            "phase_spread": float(np.ptp(errors)),
            "vctrl_drift": float(np.interp(begin + 2 * SPUR_BLOCK * PERIOD, t, vctrl) - np.interp(begin, t, vctrl)),
            "points_per_cycle": np.count_nonzero(inside) / (2 * SPUR_BLOCK)}


def spur_main(args):
    wall = time.time()
    if args.run_folder:
        use_run_folder(args.run_folder, args.out)
    corner = Corner()
    sim = Ngspice(corner.folder)
    deck = LoopDeck(corner)
    pump_caps = netlist_check.parasitic_capacitors(corner.text, "sacpll_cp")

    # ring and divider of the band the loop locks in, as the loop bench fits them
    band, _, grid, freqs, _, _ = ring_curve(corner, deck, sim)
    fit = ring_fit(band, grid, freqs)
    start = ring_divider_start(corner, deck, sim, band, {"vctrl": fit.vlock, "cp": fit.vlock, "c1": fit.vlock})
    fit = fit.scaled(start["ring_start"], fit.vlock)
    sys.stderr.write(f"whole loop's ring {(fit.scale - 1) * 100:+.3f} % off its curve\n")
    if abs(fit.scale - 1.0) > RING_SCALE_LIMIT:
        raise SimulationError(f"the whole loop's ring runs {(fit.scale - 1) * 100:+.2f} % off its curve")
    cin = ring_input_capacitance(corner, deck, sim, band, fit.vlock)
    tail = tail_cycles(corner, deck, sim, fit)
    cap = spur_measure.tail_cap(tail, SPUR_TAIL_CONSTANTS, SPUR_BLOCK, SPUR_PAIRS + 1)
    sys.stderr.write(f"loop tail {tail:.1f} cycles, spur run capped at {SPUR_SKIP + cap} cycles\n")
    ring_cpu = sim.cpu_seconds

    zone = dead_zone(corner, deck, sim, start)
    narrow, wide, ratio = spur_measure.dead_zone_gain(zone["offsets"], zone["charges"], NARROW, WIDE)
    width_narrow, width_wide, _ = spur_measure.dead_zone_gain(zone["offsets"], zone["widths"], NARROW, WIDE)
    balance = spur_measure.zero_charge_offset(zone["offsets"], zone["charges"])
    dead_zone_cpu = sim.cpu_seconds - ring_cpu

    spur = spur_run(corner, deck, sim, fit, start, cin, balance, cap)
    impedance = filter_transimpedance(corner, deck, sim, cin, spur["vlock"])
    spur_cpu = sim.cpu_seconds - ring_cpu - dead_zone_cpu
    level = spur_measure.spur_dbc(fit.kvco, spur["v1"], FREF)
    from_current = impedance * spur["i1"]

    sys.stderr.write(f"spur bench: {time.time() - wall:.0f} s wall, ngspice CPU {sim.cpu_seconds:.0f} s "
                     f"(ring and divider {ring_cpu:.0f} s, dead zone {dead_zone_cpu:.0f} s, spur run {spur_cpu:.0f} s)\n")
    print("spur_dbc comes from the loop closed around the behavioural ring and divider, with the detector, pump, "
          "filter and bias on transistors; the dead zone from bench sources into the detector and pump.")
    print(f"pump_parasitic_count = {len(pump_caps)}")
    print(f"pump_parasitic_ff = {sum(capacitor[-1] for capacitor in pump_caps) * 1e15:.2f}")
    print(f"band = {band}")
    print(f"vctrl_lock_v = {spur['vlock']:.4f}")
    print(f"kvco_mhz_per_v = {fit.kvco / 1e6:.1f}")
    print(f"ring_scale_pct = {(fit.scale - 1.0) * 100:.3f}")
    print(f"divider_rise_ps = {start['rise'] * 1e12:.1f}")
    print(f"divider_fall_ps = {start['fall'] * 1e12:.1f}")
    print(f"v1_uv = {spur['v1'] * 1e6:.4f}")
    print(f"v1_first_block_uv = {spur['blocks'][0] * 1e6:.4f}")
    print(f"v1_second_block_uv = {spur['blocks'][1] * 1e6:.4f}")
    print(f"i1_na = {spur['i1'] * 1e9:.4f}")
    print(f"transimpedance_ohm = {impedance:.1f}")
    print(f"v1_from_current_uv = {from_current * 1e6:.4f}")
    print(f"spur_dbc = {level:.2f}")
    print(f"spur_first_cycle = {spur['first_cycle']}")
    print(f"spur_cycles = {2 * SPUR_BLOCK}")
    print(f"spur_last_cycle = {spur['last_cycle']}")
    print(f"spur_ripple_change_pct_per_cycle = {spur['change'] * 100:.4f}")
    print(f"spur_tail_cycles = {tail:.2f}")
    print(f"spur_cap_cycles = {SPUR_SKIP + cap}")
    print(f"spur_points_per_cycle = {spur['points_per_cycle']:.0f}")
    print(f"spur_phase_error_ps = {spur['phase_error'] * 1e12:.2f}")
    print(f"spur_phase_spread_ps = {spur['phase_spread'] * 1e12:.3f}")
    print(f"spur_vctrl_drift_uv = {spur['vctrl_drift'] * 1e6:.3f}")
    for offset, charge, width in zip(zone["offsets"], zone["charges"], zone["widths"]):
        name = f"{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:.0f}ps"
        print(f"dead_zone_charge_{name}_fc = {charge * 1e15:.4f}")
        print(f"dead_zone_width_{name}_ps = {width * 1e12:.2f}")
    print(f"dead_zone_gain_narrow_ua = {narrow * 1e6:.3f}")
    print(f"dead_zone_gain_wide_ua = {wide * 1e6:.3f}")
    print(f"dead_zone_gain_ratio = {ratio:.4f}")
    print(f"dead_zone_width_slope_narrow = {width_narrow:.4f}")
    print(f"dead_zone_width_slope_wide = {width_wide:.4f}")
    print(f"dead_zone_zero_charge_ps = {balance * 1e12:.2f}")
    print(f"dead_zone_cp_low_v = {zone['cp_low']:.4f}")
    print(f"dead_zone_cp_high_v = {zone['cp_high']:.4f}")
    print(f"ring_cpu_s = {ring_cpu:.0f}")
    print(f"dead_zone_cpu_s = {dead_zone_cpu:.0f}")
    print(f"spur_cpu_s = {spur_cpu:.0f}")
    print(f"bench_cpu_s = {sim.cpu_seconds:.0f}")
    print(f"bench_wall_s = {time.time() - wall:.0f}")
    # The ripple must be what the pump's current makes in the filter; anything else is solver noise.
    if abs(from_current - spur["v1"]) > SPUR_AGREEMENT * spur["v1"]:
        raise SimulationError(f"the ripple on vctrl ({spur['v1'] * 1e6:.3f} uV) is not what the pump's current "
                              f"makes in the filter ({from_current * 1e6:.3f} uV)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-folder", help="take the corner's header and cells from this bench run folder")
    parser.add_argument("--out", help="with --run-folder, the folder to work in")
    args = parser.parse_args(argv)
    if args.run_folder and not args.out:
        parser.error("--run-folder needs --out")
    return spur_main(args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        sys.stderr.write(f"spur bench failed: {error}\n")
        sys.exit(1)
