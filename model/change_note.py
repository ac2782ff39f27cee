"""Figures of the change note: Gardner's loop against ours, one departure at a time."""

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import linalg, optimize

from model.continuous import continuous_bandwidth_and_peaking
from model.gardner import GardnerLoop
from model.loop import (LoopParams, bandwidth_and_peaking, closed_loop, network_matrices, sampled_open_loop,
                        stability_margin)
from model.spice import figure_lines, figure_number

NOMINAL_CODE = 30
FREF = 40e6
N = 25
PEAKING_LIMIT_DB = 1.5
BANDWIDTH_LIMITS = (1.5e6, 2.5e6)

# Model bench at each corner, extracted pump and schematic blocks, typed in from
# signoff sim signoff/sacpll.toml model --corner typical,slow,fast on the working
# tree of commit 050e5a1 with the 36-unit filter of circuits/sacpll_lf.spice.
BENCH_FIGURES = {
    "typical": dict(icp_up_ua=35.853, icp_down_ua=35.881, icp_up_code30_ua=38.389, icp_down_code30_ua=38.418,
                    trim_code=28, kvco_lock_mhz_v=457.3, r1_kohm=12.4633, c1_pf=63.7673, c2_pf=1.0626,
                    r3_kohm=5.9992, c3_pf=0.9999),
    "slow": dict(icp_up_ua=44.573, icp_down_ua=44.601, icp_up_code30_ua=40.586, icp_down_code30_ua=40.614,
                 trim_code=33, kvco_lock_mhz_v=312.8, r1_kohm=14.8728, c1_pf=71.5550, c2_pf=1.1946,
                 r3_kohm=7.1465, c3_pf=1.1244),
    "fast": dict(icp_up_ua=33.866, icp_down_ua=33.902, icp_up_code30_ua=39.030, icp_down_code30_ua=39.067,
                 trim_code=26, kvco_lock_mhz_v=550.6, r1_kohm=10.4484, c1_pf=56.3912, c2_pf=0.9379,
                 r3_kohm=5.0365, c3_pf=0.8824),
}

FIGURE_NAMES = ("icp_up_ua", "icp_down_ua", "icp_up_code30_ua", "icp_down_code30_ua", "trim_code",
                "kvco_lock_mhz_v", "r1_kohm", "c1_pf", "c2_pf", "r3_kohm", "c3_pf")


@dataclass(frozen=True)
class ShuntLoop:
    """Gardner's R1-C1 with C2 across it and no R3-C3, the second step from his loop to ours."""

    icp: float
    kvco: float
    n: int
    fref: float
    r1: float
    c1: float
    c2: float

    @property
    def period(self):
        return 1.0 / self.fref

    def open_loop_s(self):
        numerator = self.icp * self.kvco * np.array([self.r1 * self.c1, 1.0])
        charge = np.array([self.r1 * self.c1 * self.c2, self.c1 + self.c2])
        return numerator, self.n * np.polymul(charge, [1.0, 0.0, 0.0])


def read_bench_figures(path):
    """The loop figures of a model bench log, as 'name = number' lines."""
    text = Path(path).read_text()
    found = {}
    for name, words in figure_lines(text):
        if name in FIGURE_NAMES:
            value = figure_number(name, words)
            if name in found and found[name] != value:
                raise ValueError(f"{path} gives {name} twice, as {found[name]} and {value}")
            found[name] = value
    missing = [name for name in FIGURE_NAMES if name not in found]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    return found


def corner_loops(figures, code=None):
    """Gardner's loop, the loop with C2, and ours, all with the same R1, C1, Icp, Kvco and N.

    With no code the pump runs at the current that calibration set. A code takes the
    bench's measured current at code 30 and scales it.
    """
    if code is None:
        icp = 0.5 * (figures["icp_up_ua"] + figures["icp_down_ua"]) * 1e-6
    else:
        at_nominal = 0.5 * (figures["icp_up_code30_ua"] + figures["icp_down_code30_ua"]) * 1e-6
        icp = at_nominal * code / NOMINAL_CODE
    ours = LoopParams(icp=icp, kvco=figures["kvco_lock_mhz_v"] * 1e6, n=N, fref=FREF,
                      r1=figures["r1_kohm"] * 1e3, c1=figures["c1_pf"] * 1e-12, c2=figures["c2_pf"] * 1e-12,
                      r3=figures["r3_kohm"] * 1e3, c3=figures["c3_pf"] * 1e-12)
    gardner = GardnerLoop(ours.icp, ours.kvco, ours.n, ours.fref, ours.r1, ours.c1)
    shunt = ShuntLoop(ours.icp, ours.kvco, ours.n, ours.fref, ours.r1, ours.c1, ours.c2)
    return {"Gardner, R1-C1": gardner, "with C2": shunt, "with C2 and R3-C3": ours}


def scaled(loop, factor):
    return replace(loop, icp=loop.icp * factor)


def crossover(loop, factor=1.0):
    """Frequency (Hz) at which the continuous open loop, times factor, falls to unity."""
    numerator, denominator = loop.open_loop_s()

    def excess(log_f):
        s = 2j * math.pi * math.exp(log_f)
        return math.log(factor * abs(np.polyval(numerator, s) / np.polyval(denominator, s)))

    return math.exp(optimize.brentq(excess, math.log(1e3), math.log(1e12), xtol=1e-12))


def limit_frequency(loop, margin):
    """Where on the unit circle the closed-loop pole leaves it at the gain limit, in Hz."""
    gain = sampled_open_loop(loop)
    poles = gain.closed_loop_poles(margin * (1.0 + 1e-6))
    outermost = poles[np.argmax(np.abs(poles))]
    return abs(np.angle(outermost)) / (2.0 * math.pi * gain.period)


def kick_share(loop):
    """Share of the proportional part of a pump kick that reaches vctrl within its own cycle.

    Gardner's series R-C passes all of it during the pulse. A shunt C2 takes the
    charge first and hands it to C1 through R1, so part of it arrives in later cycles.
    """
    if isinstance(loop, GardnerLoop):
        return 1.0
    if isinstance(loop, ShuntLoop):
        tau = loop.r1 * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
        return 1.0 - math.exp(-loop.period / tau)

    a, per_ampere, _ = network_matrices(loop)
    settled = 1.0 / (loop.c1 + loop.c2 + loop.c3)

    # vctrl integrated to Ti and to a time long after R1 C1, less its settled step
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a[:3, :3]
    augmented[3, 2] = 1.0
    start = np.concatenate([per_ampere[:3], [0.0]])
    long = 50.0 * loop.r1 * (loop.c1 + loop.c2 + loop.c3)
    within = (linalg.expm(augmented * loop.period) @ start)[3] - settled * loop.period
    total = (linalg.expm(augmented * long) @ start)[3] - settled * long
    return within / total


def filter_poles(loop):
    """Poles of the filter alone in z, exp(p Ti), for every pole p away from s = 0."""
    if isinstance(loop, GardnerLoop):
        return []
    if isinstance(loop, ShuntLoop):
        tau = loop.r1 * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
        return [math.exp(-loop.period / tau)]
    a, _, _ = network_matrices(loop)
    eigenvalues = np.linalg.eigvals(a[:3, :3])
    return sorted(math.exp(float(np.real(p)) * loop.period) for p in eigenvalues if abs(p) > 1e-3 / loop.period)


def static_error_from_charge(params, charge, cycles=4000):
    """Settled phase error (s) when every cycle adds a fixed charge (C) to the pump's own.

    The divided edge is taken as lagging when positive. The pump must take the
    charge back every cycle, so a type-II loop settles at -charge / Icp.
    """
    a, per_ampere, _ = network_matrices(params)
    transition = linalg.expm(a * params.period)
    state = np.zeros(a.shape[0])
    error = 0.0
    for _ in range(int(cycles)):
        error = -state[3] * params.period
        state = transition @ (state + per_ampere * (params.icp * error + charge))
    return error


def peaking_db(loop, points=4001):
    """Largest closed-loop gain up to half the reference rate, in dB, for a loop of any bandwidth."""
    frequency = np.geomspace(1e-6, 0.5, points) * loop.fref
    return float(20.0 * math.log10(np.max(np.abs(closed_loop(loop, frequency)))))


def gain_to_peaking(loop, limit_db=PEAKING_LIMIT_DB, top=None):
    """Lowest loop-gain factor above 1 at which peaking reaches limit_db, or None below top."""
    top = top or 0.999 * stability_margin(loop)
    factors = np.geomspace(1.0, top, 200)
    over = [peaking_db(scaled(loop, factor)) > limit_db for factor in factors]
    if over[0]:
        raise ValueError(f"peaking is over {limit_db} dB at the design's own gain")
    if not any(over):
        return None
    j = over.index(True)
    return math.exp(optimize.brentq(lambda x: peaking_db(scaled(loop, math.exp(x))) - limit_db,
                                    math.log(factors[j - 1]), math.log(factors[j]), xtol=1e-6))


def gain_for_bandwidth(loop, bandwidth):
    """Loop-gain factor at which the sampled closed loop has this -3 dB bandwidth (Hz)."""
    def error(log_factor):
        return bandwidth_and_peaking(scaled(loop, math.exp(log_factor)))[0] - bandwidth

    return math.exp(optimize.brentq(error, math.log(0.1), math.log(min(4.0, 0.9 * stability_margin(loop))),
                                    xtol=1e-8))


def loop_figures(loop):
    bandwidth, peaking = bandwidth_and_peaking(loop)
    continuous = continuous_bandwidth_and_peaking(loop)
    margin = stability_margin(loop)
    return {
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "continuous_bandwidth_mhz": continuous[0] / 1e6,
        "continuous_peaking_db": continuous[1],
        "gain_margin": margin,
        "limit_at_fref": limit_frequency(loop, margin) / loop.fref,
        "crossover_over_fref": crossover(loop) / loop.fref,
        "limit_crossover_over_fref": crossover(loop, margin) / loop.fref,
        "gain_to_peaking_limit": gain_to_peaking(loop),
        "kick_share": kick_share(loop),
        "filter_poles_z": filter_poles(loop),
    }


# Figure

def plot(loops, output, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    frequency = np.geomspace(1e5, 0.5 * FREF, 600)
    for (name, loop), colour in zip(loops.items(), ("C0", "C1", "C2")):
        response = 20.0 * np.log10(np.abs(closed_loop(loop, frequency)))
        left.semilogx(frequency / 1e6, response, color=colour, label=name)

        margin = stability_margin(loop)
        factors = np.geomspace(0.25, 0.9 * margin, 40)
        peaking = [peaking_db(scaled(loop, factor)) for factor in factors]
        right.loglog(factors, peaking, color=colour, label=f"{name}, limit {margin:.1f}x")
        right.axvline(margin, color=colour, linestyle=":", linewidth=1)

    left.set_xlabel("offset (MHz)")
    left.set_ylabel("closed loop (dB)")
    left.set_ylim(-20, 3)
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7)
    right.axvline(1.0, color="0.5", linewidth=1)
    right.set_xlabel("loop gain over the design's")
    right.set_ylabel("peaking (dB)")
    right.grid(True, which="both", alpha=0.3)
    right.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# Report

def corner_report(corner, figures):
    lines = [f"{corner}: Icp {0.5 * (figures['icp_up_ua'] + figures['icp_down_ua']):.2f} uA "
             f"(code {figures['trim_code']:.0f}), Kvco {figures['kvco_lock_mhz_v']:.1f} MHz/V, N = {N}, "
             f"R1 {figures['r1_kohm']:.3f} kOhm, C1 {figures['c1_pf']:.2f} pF, C2 {figures['c2_pf']:.3f} pF, "
             f"R3 {figures['r3_kohm']:.3f} kOhm, C3 {figures['c3_pf']:.3f} pF"]
    loops = corner_loops(figures)
    gardner = loops["Gardner, R1-C1"]
    lines.append(f"  Gardner's closed-form limit {gardner.stability_limit() / gardner.gain:.2f}x, "
                 f"K Ti = {gardner.gain * gardner.period:.4f}")
    for name, loop in loops.items():
        f = loop_figures(loop)
        poles = ", ".join(f"{p:.3f}" for p in f["filter_poles_z"]) or "none"
        to_peaking = f["gain_to_peaking_limit"]
        to_peaking = f"{to_peaking:.2f}x" if to_peaking else "no gain below the limit"
        lines.append(f"  {name:18s} bandwidth {f['bandwidth_mhz']:.3f} MHz, peaking {f['peaking_db']:.2f} dB "
                     f"(continuous {f['continuous_bandwidth_mhz']:.3f} MHz, {f['continuous_peaking_db']:.2f} dB), "
                     f"limit {f['gain_margin']:.1f}x at {f['limit_at_fref']:.3f} fref, crossover "
                     f"{f['crossover_over_fref']:.4f} fref ({f['limit_crossover_over_fref']:.3f} at the limit), "
                     f"{PEAKING_LIMIT_DB} dB at {to_peaking}, kick in its cycle {f['kick_share']:.2f}, "
                     f"filter poles in z {poles}")

    ours = loops["with C2 and R3-C3"]
    held = corner_loops(figures, NOMINAL_CODE)["with C2 and R3-C3"]
    bandwidth, peaking = bandwidth_and_peaking(held)
    lines.append(f"  untrimmed, code {NOMINAL_CODE}: Icp {held.icp * 1e6:.2f} uA, bandwidth {bandwidth / 1e6:.3f} MHz, "
                 f"peaking {peaking:.2f} dB, limit {stability_margin(held):.1f}x")
    for n in (20, 27):
        scaled_code = bandwidth_and_peaking(replace(ours, n=n, icp=ours.icp * n / N))
        held_code = bandwidth_and_peaking(replace(ours, n=n))
        lines.append(f"  N = {n}: code scaled by N {scaled_code[0] / 1e6:.3f} MHz {scaled_code[1]:.2f} dB, "
                     f"code held {held_code[0] / 1e6:.3f} MHz {held_code[1]:.2f} dB")
    low, high = (gain_for_bandwidth(ours, f) for f in BANDWIDTH_LIMITS)
    lines.append(f"  bandwidth {BANDWIDTH_LIMITS[0] / 1e6:g} MHz at {low:.3f}x and {BANDWIDTH_LIMITS[1] / 1e6:g} MHz "
                 f"at {high:.3f}x the loop gain")
    femtocoulomb = static_error_from_charge(ours, 1e-15)
    lines.append(f"  static error for 1 fC a cycle {femtocoulomb * 1e12:.2f} ps "
                 f"(Q / Icp {-1e-15 / ours.icp * 1e12:.2f} ps)")
    return "\n".join(lines), loops


class LogArgumentError(ValueError):
    pass


def logged_figures(items):
    """The typed-in figures with each CORNER=PATH model bench log read in its corner's place, and the corners read."""
    figures = dict(BENCH_FIGURES)
    logged = []
    for item in items:
        corner, _, path = item.partition("=")
        if not path:
            raise LogArgumentError(f"--log takes CORNER=PATH, not {item}")
        figures[corner] = read_bench_figures(path)
        logged.append(corner)
    return figures, logged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.change_note", description=__doc__)
    parser.add_argument("--log", action="append", default=[], metavar="CORNER=PATH",
                        help="a model bench log (command.log) to read in place of the typed-in figures")
    parser.add_argument("--plot", type=Path, help="write the typical corner's figure here")
    args = parser.parse_args(argv)

    try:
        corners, _ = logged_figures(args.log)
    except LogArgumentError as error:
        parser.error(str(error))
    except (OSError, ValueError) as error:
        print(f"model.change_note: {error}", file=sys.stderr)
        return 2

    for corner, figures in corners.items():
        text, loops = corner_report(corner, figures)
        print(text)
        if args.plot and corner == "typical":
            plot(loops, args.plot, "Gardner's loop and ours at typical, N = 25 (model, model bench block figures)\n"
                                   f"run: python -m model.change_note --plot {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
