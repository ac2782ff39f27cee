"""Loop filter and pump current for a measured oscillator gain, sized with the z-domain model."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, replace

from scipy import optimize

from model.kit import high_po_length, high_po_resistance, mim_array
from model.loop import LoopParams, bandwidth_and_peaking, is_stable, stability_margin
from model.spice import figure_lines, figure_number

TRIM_STEP = 1.25e-6
TRIM_CODES = range(16, 128)
PEAKING_LIMIT_DB = 1.2
DIVIDE_RATIOS = range(20, 28)
NO_DESIGN_DB = 100.0
C1_RANGE = (10e-12, 400e-12)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.design", description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--kvco-mhz-v", type=float, help="oscillator gain at the lock point, MHz/V")
    source.add_argument("--from-values", metavar="PATH",
                        help="oscillator bench figures (values.csv or the bench's log)")
    parser.add_argument("--corner", default="typical", help="corner to read from a values.csv")
    parser.add_argument("--n", type=int, default=25)
    parser.add_argument("--fref-mhz", type=float, default=40.0)
    parser.add_argument("--code", type=int, default=30, help="nominal pump trim code")
    parser.add_argument("--bandwidth-mhz", type=float, default=2.0)
    parser.add_argument("--peaking-db", type=float, default=0.9)
    args = parser.parse_args(argv)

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
