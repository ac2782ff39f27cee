"""Divider bench: the ring's top speed at this corner, then every divided cycle over N = 20 to 27."""

import os
import sys
from pathlib import Path

from model.spice import Ngspice, SimulationError, figure_lines, figure_number

BENCHES = Path(__file__).resolve().parent
TOP_DECK = BENCHES / "divider_top.sp"
COUNT_DECK = BENCHES / "divider.sp"

# The ring and its bias block are in a deck of their own, because beside the
# divider they would more than double the time of every point of the counting run.
TOP_FIGURES = ("f_top_ghz", "ring_ibias_ua")
COUNT_FIGURES = ("count_error_top", "count_error_over", "count_error_low", "cycles_top", "cycles_over",
                 "cycles_low", "f_in_top_ghz", "f_in_over_ghz", "f_in_low_ghz", "residue_top",
                 "residue_over", "residue_low", "div_power_mw", "meas_failures")
COUNT_PREFIXES = ("count_top_", "count_over_", "count_low_", "edges_found_")


def compose(deck_path, header, netlist, params=None):
    """A deck with the corner's header and cells after its title line."""
    title, *body = deck_path.read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    if params:
        lines.append(".param " + " ".join(f"{name}={value:.6e}" for name, value in params.items()))
    return "\n".join(lines + body)


def bench_figures(output, required, prefixes=()):
    """The figures of a deck's output that the bench passes on, in order; every required one once."""
    figures = []
    seen = {}
    for name, words in figure_lines(output):
        if name in required or name.startswith(prefixes):
            try:
                value = figure_number(name, words)
            except ValueError as error:
                raise SimulationError(str(error)) from None
            if name in seen:
                raise SimulationError(f"{name} is printed twice")
            seen[name] = value
            figures.append((name, value))
    absent = [name for name in required if name not in seen]
    if absent:
        raise SimulationError(f"the deck printed no {', '.join(absent)}")
    return figures


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run this bench through signoff")
    sim = Ngspice(folder)

    top = bench_figures(sim.run(compose(TOP_DECK, header, netlist), "divider_top"), TOP_FIGURES)
    f_top = dict(top)["f_top_ghz"] * 1e9
    if not 0.1e9 < f_top < 10e9:
        raise SimulationError(f"the ring's top speed reads {f_top / 1e9:.4g} GHz")

    output = sim.run(compose(COUNT_DECK, header, netlist, {"top_period": 1.0 / f_top}), "divider")
    counts = bench_figures(output, COUNT_FIGURES, COUNT_PREFIXES)

    for name, value in top + counts:
        print(f"{name} = {value:.6g}")
    print(f"bench_cpu_s = {sim.cpu_seconds:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        sys.stderr.write(f"divider bench: {error}\n")
        sys.exit(1)
