"""Model bench: blocks simulated at one corner, the loop's figures from the model."""

import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.pll_bench import Corner, LoopDeck, bits, filter_values
from model import acquisition, band_plan, calibration, measure
from model.loop import LoopParams, bandwidth_and_peaking, stability_margin
from model.spice import Ngspice, SimulationError

N = 25
FREF = calibration.FREF
PERIOD = 1.0 / FREF
LOAD = "0.5p"

RING_GRID = (0.35, 0.5, 0.62, 0.74, 0.86, 0.98, 1.1, 1.2, 1.35)
RING_SETTLE = 4e-9
RING_FIRST = 3e-9
RING_PERIODS = 6
RING_EDGES = 4
SLOWEST_PERIOD = 2.9e-9
BAND_STEP = 1.12
SPARE = 1.3
RING_STEP = 20e-12
EXTREMES = (("cold_low", -40.0, 1.71), ("cold_high", -40.0, 1.89), ("hot_low", 125.0, 1.71), ("hot_high", 125.0, 1.89))

PUMP_CODES = (10, 16, 30, 64, 127)
PUMP_SWEEP = 0.05
HOLD_BAND = 5e-3
STARTUP_STOP = 4e-6
PHASES = 8
DIVIDER_FRONT = ("xnin1", "xpin1", "xnin2", "xpin2")


def condition_lines(condition):
    """Temperature and supply of an extreme, after the header so that they win."""
    if condition is None:
        return []
    _, temp, vdd = condition
    return [f".temp {temp:g}", f".param vdd={vdd:g}"]


def preamble(deck, title, names, condition=None):
    lines = deck.preamble(title, names)
    lines[2:2] = condition_lines(condition)
    return lines


def divider_front(corner):
    """The divider's input buffer alone, as the ring's load in the curve decks.

    The whole divider costs several times the ring's own simulation time, and
    its input inverter isolates the rest from the ring: band 0 at typical read
    0.2 % apart with and without the cells behind it (schematic).
    """
    lines = corner.cells["sacpll_div"].splitlines()
    kept = [line for line in lines if line.split() and line.split()[0] in DIVIDER_FRONT]
    if len(kept) != len(DIVIDER_FRONT):
        raise SimulationError("the divider's input buffer (xnin1, xpin1, xnin2, xpin2) is not in its netlist")
    return "\n".join([".subckt sacpll_div_front vdd vss vco", *kept, ".ends sacpll_div_front"])


# Ring curves

def bias_point(corner, deck, sim, name, condition=None):
    """The bias block's current into the ring's ibias pin, and vmid, from an operating point."""
    lines = preamble(deck, f"bias point {name}", ["sacpll_bias", "sacpll_vco"], condition)
    lines += ["xbias vdd 0 low low c1 ibias_cp ibias_out sacpll_bias",
              "rhold c1 0 1meg",
              "rcp ibias_cp 0 1k",
              "vbias ibias_out ibias_vco 0",
              "vidle vctrl 0 0.8",
              "xvco vdd 0 vctrl low low low ibias_vco low vco sacpll_vco",
              ".control", "set num_threads=1", "op",
              "echo \"bias_point = $&i(vbias) $&v(xbias.vmid)\"",
              ".endc", ".end"]
    current, vmid = sim.figure_pair(sim.run("\n".join(lines), name), "bias_point")
    if not 1e-6 < current < 100e-6:
        raise SimulationError(f"the bias block gives the ring {current * 1e6:.3g} uA at {name}")
    return current, vmid


def ring_deck(corner, deck, name, schedule, bias_current, condition=None):
    """One transient a band, vctrl stepped through its points.

    schedule is a list of (band, volts, windows), a window a point; each holds
    RING_SETTLE and then a few periods. The band and the vctrl steps are
    altered between runs, since a reset would load the models again.

    The ring takes the bias block's current from a source set to its operating
    point. The bias block in the transient more than doubled the deck's time,
    and band 0 at typical read within 0.03 % of it (schematic).
    """
    vdd = condition[2] if condition else corner.vdd
    lines = preamble(deck, f"ring curves {name}", ["sacpll_vco", "sacpll_buf"], condition)
    lines += [divider_front(corner),
              f"ibias vdd ibias_vco dc {bias_current:.6e}",
              "vctrl_src ctrl_src 0 pwl(0 0.8 1u 0.8)",
              "rctrl ctrl_src vctrl 1k",
              "vb2 b2 0 dc 0", "vb1 b1 0 dc 0", "vb0 b0 0 dc 0",
              "ven en_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)",
              "ren en_src en 1k",
              "xvco vdd 0 vctrl b2 b1 b0 ibias_vco en vco sacpll_vco",
              "xdiv vdd 0 vco sacpll_div_front",
              "xbuf vdd 0 vco clk_out sacpll_buf",
              f"cload clk_out 0 {LOAD}",
              "cwire_vco vco 0 10f",
              ".options method=trap",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, volts, windows) in enumerate(schedule):
        ends = window_ends(windows)
        pwl = [0.0, volts[0]]
        for i in range(1, len(volts)):
            pwl += [ends[i - 1], volts[i - 1], ends[i - 1] + 20e-12, volts[i]]
        stop = ends[-1]
        pwl += [stop + 1e-9, volts[-1]]
        lines += [f"alter vb{2 - i} dc={b * vdd:g}" for i, b in enumerate(bits(band, 3))]
        lines += ["alter @vctrl_src[pwl] = [ " + " ".join(f"{x:.6g}" for x in pwl) + " ]",
                  f"tran 5p {stop:.4e} 0 {RING_STEP:.4e}",
                  f"wrdata {name}_{index}.txt v(vco)", "destroy all"]
    lines += [".endc", ".end"]
    return lines


def window_ends(windows):
    """End time of each vctrl window; the first also holds the ring's start."""
    if len(windows) < 1 or min(windows) <= RING_SETTLE:
        raise ValueError("every window must be longer than the settling time")
    return RING_FIRST + np.cumsum(windows)


def window_frequencies(corner, path, windows):
    """Frequency at the end of each vctrl window, and the largest drift inside one."""
    table = measure.read_wrdata(path)
    rising = measure.rising_edges(table["time"], table["v(vco)"], 0.5 * corner.vdd)
    ends = window_ends(windows)
    freqs, drifts = [], []
    for i, stop in enumerate(ends):
        start = ends[i - 1] if i else RING_FIRST
        inside = rising[(rising > start + RING_SETTLE) & (rising <= stop)]
        if inside.size < RING_EDGES:
            raise SimulationError(f"{path.name}: window {i} holds {inside.size} ring edges, "
                                  f"fewer than {RING_EDGES}")
        half = inside.size // 2
        early = (half - 1) / (inside[half - 1] - inside[0]) if half > 2 else math.nan
        late = (inside.size - half - 1) / (inside[-1] - inside[half])
        freqs.append((inside.size - 1) / (inside[-1] - inside[0]))
        if math.isfinite(early):
            drifts.append(abs(late / early - 1.0))
    return np.array(freqs), max(drifts, default=0.0)


def run_ring(corner, deck, sim, name, schedule, bias_current, condition=None):
    sim.run("\n".join(ring_deck(corner, deck, name, schedule, bias_current, condition)), name)
    return read_ring(corner, corner.folder, name, schedule)


def read_ring(corner, folder, name, schedule):
    """Each band's frequencies and the largest drift in a window, from a ring run's data files."""
    rows, drift = [], 0.0
    for index, (band, volts, windows) in enumerate(schedule):
        if len(windows) != len(volts):
            raise SimulationError(f"band {band} has {len(volts)} points but {len(windows)} windows")
        freqs, worst = window_frequencies(corner, Path(folder) / f"{name}_{index}.txt", windows)
        rows.append(freqs)
        drift = max(drift, worst)
    return rows, drift


def point_windows(band, volts, reference=None):
    """Window for each point of a band, from the band's curve at another condition when there is one.

    Without one, the period is taken as SLOWEST_PERIOD in band 0 at 0.35 V, a
    little over the slow corner's, shrinking by BAND_STEP a band and a quarter a
    volt of vctrl.
    """
    volts = np.asarray(volts, dtype=float)
    if reference is None:
        periods = SLOWEST_PERIOD / BAND_STEP ** band / (1.0 + 0.25 * np.clip(volts - 0.35, 0.0, None))
    else:
        periods = SPARE / np.maximum(reference.curves[band].frequency(volts), 0.5 * reference.curves[band].freqs[0])
    return tuple(float(w) for w in RING_SETTLE + RING_PERIODS * periods)


def ring_curves(corner, deck, sim, name, condition=None, reference=None, vmid=None, recorded=None):
    """Every band's curve, with vmid from the bias block unless one is given.

    With recorded, a model bench run folder, the curves are read from that
    run's data files rather than simulated again.
    """
    bias_current, ladder = bias_point(corner, deck, sim, f"bias_{name}", condition)
    schedule = [(band, RING_GRID, point_windows(band, RING_GRID, reference)) for band in range(calibration.BANDS)]
    if recorded is None:
        rows, drift = run_ring(corner, deck, sim, name, schedule, bias_current, condition)
    else:
        rows, drift = read_ring(corner, recorded, name, schedule)
    label = condition[0] if condition else corner.name
    curves = band_plan.BandCurves.of(RING_GRID, rows, ladder if vmid is None else vmid, label)
    return curves, drift, bias_current


# Pump and hold

def trim_lines(code):
    return [f"vt{6 - i} t{6 - i} 0 {{{b}*vdd}}" for i, b in enumerate(bits(code, 7))]


def trim_alters(corner, code):
    return [f"alter vt{6 - i} dc={b * corner.vdd:g}" for i, b in enumerate(bits(code, 7))]


def pump_instance():
    return "xcp vdd 0 up upb dn dnb t6 t5 t4 t3 t2 t1 t0 ibias_cp cpo sacpll_cp"


def ring_bias_load():
    return "xvco vdd 0 vctrl_idle low low low ibias_vco low vco_idle sacpll_vco\nvidle vctrl_idle 0 0"


def gain_levels(corner, deck, sim):
    """c1 held, the pump forced up then down at the gain code into the filter: vctrl at DC."""
    lines = deck.preamble("gain measurement levels", ["sacpll_bias", "sacpll_cp", "sacpll_lf", "sacpll_vco"])
    lines += ["xbias vdd 0 low high c1 ibias_cp ibias_vco sacpll_bias",
              ring_bias_load(),
              "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
              *trim_lines(calibration.GAIN_CODE),
              pump_instance(),
              "vmeas cpo cp 0",
              "xlf cp c1 vctrl 0 sacpll_lf",
              ".control", "set num_threads=1",
              "op", "echo \"held = $&v(vctrl) $&v(xbias.vmid)\"",
              f"alter vup dc={corner.vdd}", "alter vupb dc=0", "op",
              "echo \"forced_up = $&v(vctrl) $&i(vmeas)\"",
              "alter vup dc=0", f"alter vupb dc={corner.vdd}",
              f"alter vdn dc={corner.vdd}", "alter vdnb dc=0", "op",
              "echo \"forced_down = $&v(vctrl) $&i(vmeas)\"",
              ".endc", ".end"]
    output = sim.run("\n".join(lines), "gain_levels")
    held, vmid = sim.figure_pair(output, "held")
    high, up_current = sim.figure_pair(output, "forced_up")
    low, down_current = sim.figure_pair(output, "forced_down")
    if not low < held < high:
        raise SimulationError(f"forced levels out of order: {low:.4f}, {held:.4f}, {high:.4f} V")
    return {"low": low, "held": held, "high": high, "vmid": vmid,
            "gain_up": up_current, "gain_down": -down_current}


def pump_currents(corner, deck, sim, codes, vcp, sweep_code):
    """Up and down current at vcp for each code, and the sweep of cp at one code."""
    lines = deck.preamble("pump currents", ["sacpll_bias", "sacpll_cp", "sacpll_vco"])
    lines += ["xbias vdd 0 low low c1 ibias_cp ibias_vco sacpll_bias",
              "rhold c1 0 1meg",
              ring_bias_load(),
              "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
              *trim_lines(codes[0]),
              pump_instance(),
              f"vcp cpo 0 dc {vcp:.4f}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    up_on = [f"alter vup dc={corner.vdd}", "alter vupb dc=0", "alter vdn dc=0", f"alter vdnb dc={corner.vdd}"]
    down_on = ["alter vup dc=0", f"alter vupb dc={corner.vdd}", f"alter vdn dc={corner.vdd}", "alter vdnb dc=0"]
    for code in codes:
        lines += trim_alters(corner, code)
        lines += up_on + ["op", f"echo \"up_{code} = $&i(vcp)\""]
        lines += down_on + ["op", f"echo \"down_{code} = $&i(vcp)\""]
    sweep = f"dc vcp 0 {corner.vdd:.4f} {PUMP_SWEEP}"
    lines += trim_alters(corner, sweep_code)
    lines += up_on + [sweep, "wrdata pump_up.txt i(vcp)", "destroy all"]
    lines += down_on + [sweep, "wrdata pump_down.txt i(vcp)", "destroy all"]
    lines += [".endc", ".end"]
    output = sim.run("\n".join(lines), "pump_currents")
    # current into vcp's positive node is the pump's output current
    table = {code: (sim.figure(output, f"up_{code}"), -sim.figure(output, f"down_{code}")) for code in codes}
    up = measure.read_wrdata(corner.folder / "pump_up.txt")
    down = measure.read_wrdata(corner.folder / "pump_down.txt")
    volts = up["time"]
    if volts.size != down["time"].size or not np.allclose(volts, down["time"]):
        raise SimulationError("pump sweeps do not share their cp voltages")
    pump = acquisition.Pump.of(volts, np.clip(up["i(vcp)"], 0, None), np.clip(-down["i(vcp)"], 0, None))
    return table, pump


def startup_time(corner, deck, sim, c1_start):
    """Power-up with hold_en high: when the bias is up and c1 stays within 5 mV of vmid."""
    lines = deck.preamble("start-up and hold slew", ["sacpll_bias", "sacpll_cp", "sacpll_lf"])
    lines[lines.index("vdd vdd 0 {vdd}")] = "vdd vdd 0 pwl(0 0 100n {vdd})"
    lines += ["xbias vdd 0 low high c1 ibias_cp ibias_vco sacpll_bias",
              "xlvc ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "vup up 0 0", "vdn dn 0 0",
              *trim_lines(calibration.NOMINAL_CODE),
              "xcp vdd 0 up vdd dn vdd t6 t5 t4 t3 t2 t1 t0 ibias_cp cp sacpll_cp",
              "xlf cp c1 vctrl 0 sacpll_lf",
              "cwire_cp cp 0 20f", "cwire_c1 c1 0 30f",
              f".ic v(c1)={c1_start:.3f} v(cp)={c1_start:.3f} v(vctrl)={c1_start:.3f}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1n {STARTUP_STOP:.4e} uic",
              "wrdata startup.txt v(c1) v(xbias.vmid)",
              ".endc", ".end"]
    sim.run("\n".join(lines), "startup")
    table = measure.read_wrdata(corner.folder / "startup.txt")
    t = table["time"]
    error = table["v(c1)"] - table["v(xbias.vmid)"]
    if abs(error[-1]) > HOLD_BAND:
        raise SimulationError(f"c1 ends {error[-1] * 1e3:.1f} mV from vmid after {STARTUP_STOP * 1e6:.0f} us")
    outside = np.nonzero(np.abs(error) > HOLD_BAND)[0]
    return float(t[outside[-1] + 1]) if outside.size else 0.0


# Loop figures

def refined_points(corner, deck, sim, band, volts, windows, bias_current, name="ring_band"):
    schedule = [(band, tuple(volts), windows)]
    rows, drift = run_ring(corner, deck, sim, name, schedule, bias_current)
    return rows[0], drift


def quadratic_gain(volts, freqs, at, span=0.25):
    """Slope at a point of the least-squares parabola through the points within span of it.

    The refined points can sit under 1 mV apart (a gain level next to the lock
    guess), and a parabola through such a pair and one more point turned a 0.1 %
    reading error into a slope 40 % high, so every point near the lock point
    takes part.
    """
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    near = np.flatnonzero(np.abs(volts - at) <= span)
    if near.size < 3:
        near = np.argsort(np.abs(volts - at))[:3]
    if np.ptp(volts[near]) < 0.02:
        raise SimulationError(f"the points near {at:.3f} V span under 20 mV, too little for a slope")
    coefficients = np.polyfit(volts[near], freqs[near], 2)
    return float(np.polyval(np.polyder(coefficients), at))


def compliance(pump, vcp, share=0.9):
    """Lowest cp for the down current and highest for the up current within share of their value at vcp."""
    volts = np.asarray(pump.volts)
    up_at, down_at = pump.currents(vcp)
    up_ok = volts[(np.asarray(pump.up) >= share * up_at) & (volts >= vcp)]
    down_ok = volts[(np.asarray(pump.down) >= share * down_at) & (volts <= vcp)]
    if up_ok.size == 0 or down_ok.size == 0:
        raise SimulationError(f"the pump sweep holds no point near {vcp:.3f} V")
    return float(down_ok.min()), float(up_ok.max())


def same_condition(corner, condition):
    """True when the corner already sits at an extreme's temperature and supply."""
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    return math.isclose(temp, condition[1]) and math.isclose(corner.vdd, condition[2])


def merged_curve(curve, volts, freqs, gap=0.02):
    """The band's grid points with the finer points of its own run in their span."""
    outside = [(v, f) for v, f in zip(curve.volts, curve.freqs) if not min(volts) - gap < v < max(volts) + gap]
    points = sorted(outside + list(zip(volts, freqs)))
    try:
        return band_plan.Curve.of([v for v, _ in points], [f for _, f in points])
    except ValueError:
        return curve


def acquisition_runs(curve, pump, loop_filter, vstart, timing=calibration.TIMING, n=N):
    runs = []
    for index in range(PHASES):
        runs.append(acquisition.acquire(curve, pump, loop_filter, n, vstart, timing.acq_timeout,
                                        phase0=(index + 0.5) / PHASES, lock_cycles=timing.lock_cycles))
    return runs


def jitter(corner, deck, sim, loop, band, vlock, code):
    try:
        from benches.pll_noise import jitter_figures
    except ImportError as error:
        raise SimulationError(f"the noise estimate (benches/pll_noise.py) cannot be imported: {error}")
    figures = jitter_figures(corner, deck, sim, loop, band, vlock, code)
    needed = ("jitter_ps", "jitter_ring_ps", "jitter_ring_switched_ps", "jitter_ring_dc_ps", "ring_dc_isf_ratio")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SimulationError(f"the noise estimate returned no {', '.join(missing)}")
    return figures


# Corner blocks, then calibration at one N

@dataclass
class Blocks:
    """What the model takes from the corner's block simulations, the same for every N."""

    filt: dict
    levels: dict
    here: band_plan.BandCurves
    ring_bias: float
    ready: float
    extremes: list
    drift: float


@dataclass
class Calibration:
    """The logic's calibration at one N and the loop it leaves, from a corner's blocks."""

    n: int
    pick: calibration.BandResult
    counts: list
    recount: int
    trim: calibration.TrimResult
    vlock: float
    kvco: float
    repeat: float
    drift: float
    codes: tuple
    currents: dict
    pump: acquisition.Pump
    loop: LoopParams
    bandwidth: float
    peaking: float
    margin: float
    runs: list
    before: float
    acquired: float
    slowest: int
    failures: list

    @property
    def band(self):
        return self.pick.band

    @property
    def lock_time(self):
        return None if self.failures else self.before + self.acquired


def corner_blocks(corner, deck, sim, lap, recorded=None):
    """Filter, hold levels, start-up and the ring's bands at the corner and the four extremes.

    With recorded, a model bench run folder of the same corner, the ring curves
    are read from that run rather than simulated again; the rest is simulated.
    """
    filt = filter_values(corner, deck, sim)
    levels = gain_levels(corner, deck, sim)
    here, drift, ring_bias = ring_curves(corner, deck, sim, "ring_corner", vmid=levels["held"], recorded=recorded)
    lap("filter, hold levels, corner ring curves")

    ready = max(startup_time(corner, deck, sim, 0.0), startup_time(corner, deck, sim, corner.vdd))
    lap("start-up")

    extremes = []
    for condition in EXTREMES:
        if same_condition(corner, condition):
            # The slow corner sits at the hot, low extreme and the fast corner at the cold, high one.
            _, ladder = bias_point(corner, deck, sim, f"bias_ring_{condition[0]}")
            extremes.append(band_plan.BandCurves(here.curves, ladder, condition[0]))
            continue
        curves, extreme_drift, _ = ring_curves(corner, deck, sim, f"ring_{condition[0]}", condition,
                                               reference=here, recorded=recorded)
        extremes.append(curves)
        drift = max(drift, extreme_drift)
    lap("extreme ring curves")
    return Blocks(filt, levels, here, ring_bias, ready, extremes, drift)


def calibrate(corner, deck, sim, blocks, n, name="ring_band"):
    """Band search, gain counts, trim and acquisition at one N, as the logic runs them."""
    levels = blocks.levels
    pick = blocks.here.pick(n)
    curve = blocks.here.curves[pick.band]
    guess = curve.lock_point(n * FREF)
    around = sorted({round(v, 4) for v in (levels["low"], levels["held"], levels["high"],
                                           guess - 0.04, guess, guess + 0.04)})
    windows = point_windows(pick.band, around, blocks.here)
    fine, drift = refined_points(corner, deck, sim, pick.band, around, windows, blocks.ring_bias, name)
    fine_freq = dict(zip(around, fine))
    timing = calibration.TIMING
    counts = [calibration.counter_reading(fine_freq[round(levels[key], 4)], timing.gain_window)
              for key in ("low", "held", "high")]
    recount = calibration.counter_reading(fine_freq[round(levels["held"], 4)], timing.recount_window)
    trim = calibration.trim_code(*counts, n)

    fine_curve = band_plan.Curve.of(around, fine)
    vlock = fine_curve.lock_point(n * FREF)
    kvco = quadratic_gain(around, fine, vlock)
    repeat = max(abs(curve.frequency(v) / f - 1.0) for v, f in zip(around, fine))

    # Pump at the trimmed code with the bias block in place
    codes = tuple(sorted(set(PUMP_CODES) | {trim.code}))
    currents, pump = pump_currents(corner, deck, sim, codes, vlock, trim.code)
    icp_up, icp_down = currents[trim.code]
    loop = LoopParams(icp=0.5 * (icp_up + icp_down), kvco=kvco, n=n, fref=FREF, **blocks.filt)
    bandwidth, peaking = bandwidth_and_peaking(loop)
    margin = stability_margin(loop)

    # Acquisition from c1 held at vmid
    runs = acquisition_runs(merged_curve(curve, around, fine), pump, acquisition.Filter(**blocks.filt),
                            levels["held"], n=n)
    before = calibration.sequence_cycles(len(pick.counts)) * PERIOD
    acquired = max(run.acquired_time for run in runs)
    slowest = max(range(PHASES), key=lambda i: runs[i].acquired_time)

    failures = []
    if blocks.ready > timing.startup_cycles * PERIOD:
        failures.append(f"the start-up wait of {timing.startup_cycles} cycles is shorter than the simulated "
                        f"bias start-up and hold slew, {blocks.ready * 1e6:.2f} us")
    if pick.cal_error or trim.cal_error:
        failures.append("calibration sets cal_error, so the loop is never closed")
    if not all(run.locked for run in runs):
        failures.append(f"no lock within {timing.acq_timeout} cycles from phase {slowest}/{PHASES}")
    return Calibration(n, pick, counts, recount, trim, vlock, kvco, repeat, drift, codes, currents, pump, loop,
                       bandwidth, peaking, margin, runs, before, acquired, slowest, failures)


def model_main(args):
    wall = time.time()
    corner = Corner()
    deck = LoopDeck(corner)
    sim = Ngspice(corner.folder)
    def report(name, value, digits=4):
        print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {int(value)}")

    spent = []

    def lap(stage):
        spent.append((stage, sim.cpu_seconds - sum(cpu for _, cpu in spent)))

    blocks = corner_blocks(corner, deck, sim, lap)
    cal = calibrate(corner, deck, sim, blocks, N)
    lap("refined band points, pump currents")

    here, extremes, levels, timing = blocks.here, blocks.extremes, blocks.levels, calibration.TIMING
    corner_list = band_plan.corner_cases(here)
    drift_list = band_plan.drift_cases(*extremes)
    corner_worst = band_plan.worst(corner_list)
    drift_worst = band_plan.worst(drift_list)

    # Figures
    note = lambda text: sys.stderr.write(text + "\n")
    note(f"band search counts (band:count) {' '.join(f'{b}:{c}' for b, c in cal.pick.counts)}")
    note(f"gain counts {cal.counts}, recount {cal.recount}, trim code {cal.trim.code}")
    note(f"worst lock margin at {corner.name}: N = {corner_worst.n}, band {corner_worst.band}, "
         f"vctrl {corner_worst.vlock:.3f} V")
    note(f"worst band drift: N = {drift_worst.n}, picked {drift_worst.picked_at}, used {drift_worst.used_at}, "
         f"band {drift_worst.band}, vctrl {drift_worst.vlock:.3f} V")
    note(f"slowest acquisition from phase {cal.slowest + 0.5}/{PHASES}")
    note("lock points (N, picked at, used at, band, vctrl, margin):")
    for case in corner_list + drift_list:
        note(f"  {case.n} {case.picked_at or corner.name} {case.used_at or corner.name} {case.band} "
             f"{case.vlock:.3f} {case.margin:+.3f}{' cal_error' if case.cal_error else ''}")
    for curves in (here, *extremes):
        note(f"ring at {curves.label}, vmid {curves.vmid:.4f} V, GHz at {' '.join(f'{v:g}' for v in RING_GRID)} V:")
        for b, c in enumerate(curves.curves):
            note(f"  band {b}: {' '.join(f'{f / 1e9:.4f}' for f in c.freqs)}")

    icp_up, icp_down = cal.currents[cal.trim.code]
    report("band", cal.band)
    report("band_cal_error", int(cal.pick.cal_error))
    report("vmid_held_v", levels["held"])
    report("vmid_ladder_v", levels["vmid"])
    report("ibias_ring_ua", blocks.ring_bias * 1e6, 3)
    report("gain_low_v", levels["low"])
    report("gain_high_v", levels["high"])
    report("gain_count_low", cal.counts[0])
    report("gain_count_mid", cal.counts[1])
    report("gain_count_high", cal.counts[2])
    report("trim_code", cal.trim.code)
    report("trim_cal_error", int(cal.trim.cal_error))
    report("vctrl_lock_v", cal.vlock)
    report("kvco_lock_mhz_v", cal.kvco / 1e6, 1)
    report("icp_up_ua", icp_up * 1e6, 3)
    report("icp_down_ua", icp_down * 1e6, 3)
    for code in cal.codes:
        report(f"icp_up_code{code}_ua", cal.currents[code][0] * 1e6, 3)
        report(f"icp_down_code{code}_ua", cal.currents[code][1] * 1e6, 3)
    bottom, top = compliance(cal.pump, cal.vlock)
    report("pump_down_bottom_v", bottom, 3)
    report("pump_up_top_v", top, 3)
    report("icp_gain_up_ua", levels["gain_up"] * 1e6, 3)
    report("icp_gain_down_ua", levels["gain_down"] * 1e6, 3)
    for name in ("r1", "c1", "c2", "r3", "c3"):
        scale, unit = (1e-3, "kohm") if name[0] == "r" else (1e12, "pf")
        report(f"{name}_{unit}", blocks.filt[name] * scale)
    report("curve_repeat_pct", cal.repeat * 100, 3)
    report("ring_window_drift_pct", max(blocks.drift, cal.drift) * 100, 3)
    report("loop_gain_margin", cal.margin, 2)
    report("bandwidth_mhz", cal.bandwidth / 1e6)
    report("peaking_db", cal.peaking, 3)
    report("startup_needed_us", blocks.ready * 1e6, 3)
    report("startup_wait_us", timing.startup_cycles * PERIOD * 1e6, 3)
    report("sequence_us", cal.before * 1e6, 3)
    report("acquisition_us", cal.acquired * 1e6, 3)
    report("acquisition_slips", max(run.slips for run in cal.runs))
    report("lock_margin_v", corner_worst.margin)
    report("lock_margin_n", corner_worst.n)
    report("band_drift_margin_v", drift_worst.margin)
    report("band_drift_n", drift_worst.n)
    report("band_cal_error_cases", sum(case.cal_error for case in corner_list + drift_list))
    for curves in (here, *extremes):
        report(f"vmid_{curves.label}_v", curves.vmid)

    for failure in cal.failures:
        sys.stderr.write(f"model bench: {failure}; lock_time_us is not printed\n")
    if cal.lock_time is not None:
        report("lock_time_us", cal.lock_time * 1e6, 3)

    if corner.name == "slow":
        for key, value in jitter(corner, deck, sim, cal.loop, cal.band, cal.vlock, cal.trim.code).items():
            report(key, float(value), 3)
        lap("jitter estimate")

    for stage, cpu in spent:
        sys.stderr.write(f"ngspice CPU {cpu:6.1f} s  {stage}\n")
    sys.stderr.write(f"model bench: {time.time() - wall:.0f} s wall, ngspice CPU {sim.cpu_seconds:.0f} s\n")
    report("ngspice_cpu_s", sim.cpu_seconds, 1)
    return 0
