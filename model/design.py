"""Loop filter and pump current for a measured oscillator gain, sized with the z-domain model."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

from model import calibration
from model.change_note import LogArgumentError, logged_figures
from model.kit import GRID, MimArray, high_po_length, high_po_resistance, mim_array
from model.loop import LoopParams, bandwidth_and_peaking, impedance, is_stable, stability_margin, z_step_response
from model.measure import mean_drift
from model.spice import figure_lines, figure_number

TRIM_STEP = 1.25e-6
TRIM_CODES = range(16, 128)
PEAKING_LIMIT_DB = 1.2
DIVIDE_RATIOS = range(20, 28)
NO_DESIGN_DB = 100.0
C1_RANGE = (10e-12, 400e-12)

# Corner sizing
CORNER_PEAKING_LIMIT_DB = 1.5
BANDWIDTH_LIMITS = (1.5e6, 2.5e6)
SETTLE_CORNER = "slow"
SETTLE_STEP = -3e-9
SETTLE_STOP = 6e-6
SETTLE_WINDOW = 1e-6
SETTLE_CYCLES = 20
# The loop bench asks for under 2 ps over the last microsecond on transistors.
# At slow the model's tail has read 1.65 to 1.97 times the settling run's (4.79
# against 2.70 ps, 2.60 against 1.58 ps, 2.19 against 1.11 ps) and 1.39 to 1.81
# times the whole transistor loop's (2.19 against 1.58 ps, 4.79 against 2.65 ps).
# 2.2 ps here keeps the settling run a third inside the criterion and the whole
# loop a fifth.
SETTLE_BOUND = 2.2e-12
C1_OVER_C2_CHOICES = (40.0, 50.0, 60.0)
# R3 with C3 = 1 pF puts the third pole at 16 to 27 MHz. C3 stays 30 times the
# ring's control input, and C2 stays at 1 pF or more. The ripple at 40 MHz then
# rises at most 7 dB over C1/40 with 10 kOhm, whose spur read -90 dBc.
R3_CHOICES = (10e3, 7.5e3, 6e3)
C3_CHOICE = 1e-12


@dataclass(frozen=True)
class Design:
    params: LoopParams
    code: int
    bandwidth: float
    peaking_db: float
    margin: float


def _with_filter(base, r1, c1, c1_over_c2):
    return replace(base, r1=r1, c1=c1, c2=c1 / c1_over_c2)


def _r1_for_bandwidth(base, c1, c1_over_c2, bandwidth):
    # An unstable trial counts as too wide, because only too much gain makes one here.
    def error(log_r1):
        trial = _with_filter(base, math.exp(log_r1), c1, c1_over_c2)
        if not is_stable(trial):
            return bandwidth
        return bandwidth_and_peaking(trial)[0] - bandwidth

    estimate = 2.0 * math.pi * bandwidth * base.n / (base.icp * base.kvco)
    return math.exp(optimize.brentq(error, math.log(estimate / 8), math.log(estimate * 2), xtol=1e-10))


def _peaking_at(base, c1, c1_over_c2, bandwidth):
    # A C1 with no stable R1 for the bandwidth scores as hopeless peaking.
    try:
        r1 = _r1_for_bandwidth(base, c1, c1_over_c2, bandwidth)
    except ValueError:
        return NO_DESIGN_DB
    return bandwidth_and_peaking(_with_filter(base, r1, c1, c1_over_c2))[1]


def size_filter(kvco, n=25, fref=40e6, code=30, bandwidth=2.0e6, peaking_db=0.9,
                c1_over_c2=40.0, r3=10e3, c3=1e-12):
    """Smallest C1 (and its R1) that gives the bandwidth and peaking at this code.

    Peaking first falls as C1 grows and the zero moves down, then rises again as
    C2 = C1 / c1_over_c2 pulls its pole in, so the search stays on the falling side.
    """
    if code not in TRIM_CODES:
        raise ValueError(f"trim code {code} is outside {TRIM_CODES.start} to {TRIM_CODES.stop - 1}")
    base = LoopParams(icp=code * TRIM_STEP, kvco=kvco, n=n, fref=fref,
                      r1=14e3, c1=80e-12, c2=2e-12, r3=r3, c3=c3)

    lowest = optimize.minimize_scalar(
        lambda log_c1: _peaking_at(base, math.exp(log_c1), c1_over_c2, bandwidth),
        bounds=(math.log(C1_RANGE[0]), math.log(C1_RANGE[1])), method="bounded", options={"xatol": 1e-4})
    if lowest.fun > peaking_db:
        raise ValueError(f"no C1 reaches {peaking_db} dB; the least peaking is {lowest.fun:.2f} dB")
    log_c1 = optimize.brentq(
        lambda x: _peaking_at(base, math.exp(x), c1_over_c2, bandwidth) - peaking_db,
        math.log(C1_RANGE[0]), lowest.x, xtol=1e-8)
    c1 = math.exp(log_c1)
    return _with_filter(base, _r1_for_bandwidth(base, c1, c1_over_c2, bandwidth), c1, c1_over_c2)


def kit_values(params):
    """The same filter with every part rounded to a drawable kit device."""
    def resistor(ohms):
        return high_po_resistance(high_po_length(ohms))

    return replace(params,
                   r1=resistor(params.r1), c1=mim_array(params.c1).capacitance,
                   c2=mim_array(params.c2).capacitance,
                   r3=resistor(params.r3), c3=mim_array(params.c3).capacitance)


def evaluate(params, code):
    bandwidth, peaking = bandwidth_and_peaking(params)
    return Design(params, code, bandwidth, peaking, stability_margin(params))


# Corners after trim

@dataclass(frozen=True)
class CornerLoop:
    """A corner's pump and ring from the model bench, with its resistors and capacitors over typical."""

    name: str
    kvco: float
    icp_trimmed: float
    icp_nominal: float
    resistance: float
    capacitance: float

    def params(self, typical, trimmed=True):
        """The loop at this corner for a filter given by its typical values."""
        r, c = self.resistance, self.capacitance
        return replace(typical, icp=self.icp_trimmed if trimmed else self.icp_nominal, kvco=self.kvco,
                       r1=typical.r1 * r, c1=typical.c1 * c, c2=typical.c2 * c, r3=typical.r3 * r, c3=typical.c3 * c)


def corner_loops(figures):
    """CornerLoop for every corner of model bench figures, scaled against the typical corner's filter."""
    if "typical" not in figures:
        raise ValueError("the corner figures have no typical corner")
    typical = figures["typical"]
    loops = {}
    for name, f in figures.items():
        loops[name] = CornerLoop(name, f["kvco_lock_mhz_v"] * 1e6,
                                 0.5e-6 * (f["icp_up_ua"] + f["icp_down_ua"]),
                                 0.5e-6 * (f["icp_up_code30_ua"] + f["icp_down_code30_ua"]),
                                 f["r1_kohm"] / typical["r1_kohm"], f["c1_pf"] / typical["c1_pf"])
    return loops


def retarget(figures, r1):
    """Corner figures with the typical R1 moved to r1.

    The trim holds Icp R1 at its target, so the trimmed currents scale by the
    inverse of R1 and the loop after trim stays as the logs measured it. The
    untrimmed currents at code 30 do not move.
    """
    scale = figures["typical"]["r1_kohm"] * 1e3 / r1
    moved = {}
    for name, corner in figures.items():
        moved[name] = dict(corner, icp_up_ua=corner["icp_up_ua"] * scale, icp_down_ua=corner["icp_down_ua"] * scale,
                           r1_kohm=corner["r1_kohm"] / scale)
    return moved


def settling_drift(params, stop=SETTLE_STOP):
    """Drift (s) of the 20-cycle mean phase error over the last microsecond after the bench's 3 ns step."""
    cycles = int(round(stop * params.fref))
    errors = z_step_response(params, cycles, SETTLE_STEP)
    return abs(mean_drift(np.arange(cycles) * params.period, errors, SETTLE_WINDOW, SETTLE_CYCLES))


def ripple_impedance(params):
    """Filter transimpedance (Ohm) at the reference frequency, which sets the spur."""
    return float(abs(impedance(params, 2j * math.pi * params.fref)))


@dataclass(frozen=True)
class CornerDesign:
    params: LoopParams
    drift: float
    figures: dict

    @property
    def worst_peaking_db(self):
        return max(peaking for _, peaking in self.figures.values())

    @property
    def bandwidth_range(self):
        bandwidths = [bandwidth for bandwidth, _ in self.figures.values()]
        return min(bandwidths), max(bandwidths)


def corner_design(typical, corners):
    """Trimmed bandwidth and peaking at every corner, and the settling corner's drift at code 30."""
    figures = {name: bandwidth_and_peaking(corner.params(typical)) for name, corner in corners.items()}
    return CornerDesign(typical, settling_drift(corners[SETTLE_CORNER].params(typical, trimmed=False)), figures)


def settling_c1(typical, corners, c1_over_c2, bound=SETTLE_BOUND):
    """Largest C1, with C2 = C1 / c1_over_c2, whose step response at the settling corner meets the bound.

    The drift grows with C1 over the useful range, but a small C1 rings, so the
    search steps down from the top of the range and stops at the first C1 inside.
    """
    corner = corners[SETTLE_CORNER]

    def excess(log_c1):
        c1 = math.exp(log_c1)
        trial = replace(typical, c1=c1, c2=c1 / c1_over_c2)
        return settling_drift(corner.params(trial, trimmed=False)) - bound

    grid = np.arange(math.log(C1_RANGE[1]), math.log(C1_RANGE[0]), -0.02)
    above = None
    for log_c1 in grid:
        if excess(log_c1) <= 0:
            if above is None:
                return math.exp(log_c1)
            return math.exp(optimize.brentq(excess, log_c1, above, xtol=1e-7))
        above = log_c1
    raise ValueError(f"no C1 down to {C1_RANGE[0] * 1e12:g} pF settles within {bound * 1e12:g} ps")


def size_for_corners(corners, r1, bound=SETTLE_BOUND, ratios=C1_OVER_C2_CHOICES, r3_choices=R3_CHOICES,
                     c3=C3_CHOICE, n=25, fref=40e6):
    """C1, C2 and R3 for the corners, with R1 held: every candidate and the one picked.

    For each C1/C2 and R3 the largest C1 that settles is the one with the least
    peaking, so the candidate with the lowest worst-corner peaking after trim wins.
    """
    base = LoopParams(icp=1e-6, kvco=1e6, n=n, fref=fref, r1=r1, c1=80e-12, c2=2e-12, r3=r3_choices[0], c3=c3)
    candidates = []
    for ratio in ratios:
        for r3 in r3_choices:
            typical = replace(base, r3=r3)
            c1 = settling_c1(typical, corners, ratio, bound)
            drawn = kit_values(replace(typical, c1=c1, c2=c1 / ratio))
            if drawn.c1 > c1:
                # one grid step smaller, so that rounding never takes C1 past the bound
                array = mim_array(c1)
                drawn = replace(drawn, c1=MimArray(array.units, round(array.side_um - GRID, 2)).capacitance)
            candidates.append(corner_design(drawn, corners))
    passing = [d for d in candidates if d.drift <= bound and d.worst_peaking_db <= CORNER_PEAKING_LIMIT_DB
               and BANDWIDTH_LIMITS[0] <= d.bandwidth_range[0] and d.bandwidth_range[1] <= BANDWIDTH_LIMITS[1]]
    if not passing:
        raise ValueError(f"no candidate settles within {bound * 1e12:g} ps and keeps peaking under "
                         f"{CORNER_PEAKING_LIMIT_DB} dB and bandwidth in limits at every corner")
    return candidates, min(passing, key=lambda d: d.worst_peaking_db)


def corner_report(candidates, picked, source):
    def row(design):
        p = design.params
        figures = "  ".join(f"{b / 1e6:.2f}/{pk:.2f}" for b, pk in design.figures.values())
        return (f"  {p.c1 / p.c2:5.1f}  {p.r3 / 1e3:5.2f}  {p.c1 * 1e12:6.2f}  {p.c2 * 1e12:5.3f}  "
                f"{design.drift * 1e12:5.2f}  {figures}  {ripple_impedance(p):6.0f}")

    names = " ".join(picked.figures)
    lines = [f"sacpll loop filter across corners, from {source} (z-domain model)",
             f"  R1 held at {picked.params.r1 / 1e3:.3f} kOhm, C3 {picked.params.c3 * 1e12:.3f} pF; "
             f"drift at {SETTLE_CORNER}, code 30, after a {abs(SETTLE_STEP) * 1e9:g} ns step, "
             f"bound {SETTLE_BOUND * 1e12:g} ps",
             f"  C1/C2  R3 kOhm  C1 pF  C2 pF  drift ps  MHz/dB after trim ({names})  |Z(fref)| Ohm"]
    lines += [row(design) + ("   picked" if design is picked else "") for design in candidates]
    p = picked.params
    c1, c2, c3 = mim_array(p.c1), mim_array(p.c2), mim_array(p.c3)
    lines += ["",
              f"  R1  sky130_fd_pr__res_high_po w=1 l={high_po_length(p.r1):.2f}",
              f"  C1  sky130_fd_pr__cap_mim_m3_1 w={c1.side_um:.2f} l={c1.side_um:.2f} x {c1.units}"
              f"   ({p.c1 * 1e12:.3f} pF)",
              f"  C2  sky130_fd_pr__cap_mim_m3_1 w={c2.side_um:.2f} l={c2.side_um:.2f} x {c2.units}"
              f"   ({p.c2 * 1e12:.3f} pF)",
              f"  R3  sky130_fd_pr__res_high_po w=1 l={high_po_length(p.r3):.2f}   ({p.r3 / 1e3:.3f} kOhm)",
              f"  C3  sky130_fd_pr__cap_mim_m3_1 w={c3.side_um:.2f} l={c3.side_um:.2f} x {c3.units}"
              f"   ({p.c3 * 1e12:.3f} pF)"]
    return "\n".join(lines)


# Oscillator bench figures

BAND_GAIN = re.compile(r"(?:.*\.)?kvco_b(\d+)_mhz_v$")
BAND_CENTRE = re.compile(r"(?:.*\.)?f_b(\d+)_mid_ghz$")


def read_figures(path, corner="typical"):
    """Figures from a signoff values.csv or from a bench log of 'name = number' lines."""
    with open(path, newline="") as handle:
        text = handle.read()
    if not text.strip():
        raise ValueError(f"{path} is empty")

    figures = {}

    def add(name, value):
        if name in figures and figures[name] != value:
            raise ValueError(f"{path} gives {name} twice, as {figures[name]} and {value}")
        figures[name] = value

    if text.lstrip().startswith("row,"):
        rows = csv.DictReader(text.splitlines())
        if "value" not in (rows.fieldnames or []):
            raise ValueError(f"{path} has no value column")
        for number, row in enumerate(rows, start=2):
            if corner and row.get("where") not in (None, corner):
                continue
            try:
                add(row["row"], float(row["value"]))
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}:{number}: unreadable row {row!r}") from error
    else:
        # A bench log also echoes its own working measures, often more than once.
        for name, words in figure_lines(text):
            if BAND_GAIN.match(name) or BAND_CENTRE.match(name):
                try:
                    value = figure_number(name, words)
                except ValueError as error:
                    raise ValueError(f"{path}: {error}") from None
                add(name, value)
    return figures


def pick_band(figures, target_hz):
    """Band whose vmid frequency is nearest the target by ratio, with its gain in Hz/V."""
    gains, centres = {}, {}
    for name, value in figures.items():
        if match := BAND_GAIN.match(name):
            gains[int(match.group(1))] = value * 1e6
        elif match := BAND_CENTRE.match(name):
            centres[int(match.group(1))] = value * 1e9
    bands = sorted(set(gains) & set(centres))
    if not bands:
        raise ValueError("no band has both kvco_b<band>_mhz_v and f_b<band>_mid_ghz; note that "
                         "values.csv lists only the specification's rows, so pass the bench's log")
    band = min(bands, key=lambda b: abs(math.log(centres[b] / target_hz)))
    if gains[band] <= 0:
        raise ValueError(f"band {band} has a gain of {gains[band] / 1e6} MHz/V")
    return band, gains[band], centres[band]


# Report

def report(design, kvco_source):
    p = design.params
    r1_length, r3_length = high_po_length(p.r1), high_po_length(p.r3)
    c1, c2, c3 = mim_array(p.c1), mim_array(p.c2), mim_array(p.c3)
    typed = kit_values(p)
    kit = evaluate(typed, design.code)
    lines = [
        f"sacpll loop filter for {kvco_source}, N = {p.n}, fref = {p.fref / 1e6:g} MHz (z-domain model)",
        "",
        f"  pump trim code   {design.code:>4}     Icp = {p.icp * 1e6:.2f} uA",
        f"  R1  {p.r1 / 1e3:8.2f} kOhm   sky130_fd_pr__res_high_po w=1 l={r1_length:.2f}"
        f"   ({typed.r1 / 1e3:.3f} kOhm)",
        f"  C1  {p.c1 * 1e12:8.2f} pF     sky130_fd_pr__cap_mim_m3_1 w={c1.side_um:.2f} l={c1.side_um:.2f}"
        f" x {c1.units}   ({typed.c1 * 1e12:.3f} pF)",
        f"  C2  {p.c2 * 1e12:8.2f} pF     sky130_fd_pr__cap_mim_m3_1 w={c2.side_um:.2f} l={c2.side_um:.2f}"
        f" x {c2.units}   ({typed.c2 * 1e12:.3f} pF)",
        f"  R3  {p.r3 / 1e3:8.2f} kOhm   sky130_fd_pr__res_high_po w=1 l={r3_length:.2f}"
        f"   ({typed.r3 / 1e3:.3f} kOhm)",
        f"  C3  {p.c3 * 1e12:8.2f} pF     sky130_fd_pr__cap_mim_m3_1 w={c3.side_um:.2f} l={c3.side_um:.2f}"
        f" x {c3.units}   ({typed.c3 * 1e12:.3f} pF)",
        "",
        "  With the kit devices as drawn:",
        f"  bandwidth         {kit.bandwidth / 1e6:.3f} MHz",
        f"  peaking           {kit.peaking_db:.2f} dB",
        f"  stability margin  {kit.margin:.1f}x in loop gain",
        "",
        "  Over N = 20 to 27, with the code scaled by N as the trim does and with the code held:",
    ]
    for n in DIVIDE_RATIOS:
        scaled = round(design.code * n / p.n)
        trimmed = evaluate(replace(typed, n=n, icp=scaled * TRIM_STEP), scaled)
        held = evaluate(replace(typed, n=n), design.code)
        lines.append(f"  N = {n}  code {scaled:>3}: {trimmed.bandwidth / 1e6:.3f} MHz {trimmed.peaking_db:.2f} dB"
                     f" {trimmed.margin:5.1f}x    code {design.code}: {held.bandwidth / 1e6:.3f} MHz"
                     f" {held.peaking_db:.2f} dB {held.margin:5.1f}x")
    return "\n".join(lines), kit


def corners_main(logs, parser):
    try:
        figures, logged = logged_figures(logs)
    except LogArgumentError as error:
        parser.error(str(error))
    except (OSError, ValueError) as error:
        print(f"model.design: {error}", file=sys.stderr)
        return 2
    source = f"model bench logs ({', '.join(logged)}), R1 at the trim's {calibration.DESIGN_R1 / 1e3:g} kOhm"
    try:
        corners = corner_loops(retarget(figures, calibration.DESIGN_R1))
        if SETTLE_CORNER not in corners:
            raise ValueError(f"the corner figures have no {SETTLE_CORNER} corner")
        candidates, picked = size_for_corners(corners, calibration.DESIGN_R1)
    except ValueError as error:
        print(f"model.design: {error}", file=sys.stderr)
        return 2
    print(corner_report(candidates, picked, source))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.design", description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--kvco-mhz-v", type=float, help="oscillator gain at the lock point, MHz/V")
    source.add_argument("--from-values", metavar="PATH",
                        help="oscillator bench figures (values.csv or the bench's log)")
    source.add_argument("--corners", action="store_true",
                        help="size C1, C2 and R3 for every corner after trim and the slow settling run, R1 held")
    parser.add_argument("--log", action="append", default=[], metavar="CORNER=PATH",
                        help="with --corners, the model bench log of one corner; every corner needs one")
    parser.add_argument("--corner", default="typical", help="corner to read from a values.csv")
    parser.add_argument("--n", type=int, default=25)
    parser.add_argument("--fref-mhz", type=float, default=40.0)
    parser.add_argument("--code", type=int, default=30, help="nominal pump trim code")
    parser.add_argument("--bandwidth-mhz", type=float, default=2.0)
    parser.add_argument("--peaking-db", type=float, default=0.9)
    args = parser.parse_args(argv)

    if args.corners:
        return corners_main(args.log, parser)
    if args.log:
        parser.error("--log goes with --corners")
    if args.peaking_db > PEAKING_LIMIT_DB:
        parser.error(f"peaking target above the {PEAKING_LIMIT_DB} dB design limit")
    fref = args.fref_mhz * 1e6
    if args.kvco_mhz_v is not None:
        kvco = args.kvco_mhz_v * 1e6
        source_text = f"Kvco = {args.kvco_mhz_v:g} MHz/V"
    else:
        try:
            band, kvco, centre = pick_band(read_figures(args.from_values, args.corner), args.n * fref)
        except (OSError, ValueError) as error:
            print(f"model.design: {error}", file=sys.stderr)
            return 2
        source_text = f"band {band} (vmid {centre / 1e9:.3f} GHz, Kvco = {kvco / 1e6:.1f} MHz/V)"
    if not kvco > 0:
        parser.error("the oscillator gain must be positive")

    try:
        params = size_filter(kvco, n=args.n, fref=fref, code=args.code,
                             bandwidth=args.bandwidth_mhz * 1e6, peaking_db=args.peaking_db)
    except ValueError as error:
        print(f"model.design: {error}", file=sys.stderr)
        return 2
    text, kit = report(evaluate(params, args.code), source_text)
    print(text)
    if kit.peaking_db > PEAKING_LIMIT_DB:
        print(f"model.design: peaking {kit.peaking_db:.2f} dB is over {PEAKING_LIMIT_DB} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
