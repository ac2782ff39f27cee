"""Lock transient plot from a loop bench run."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import measure

RUN = Path("build/signoff/sacpll.sim.loop/spec/loop/typical")


def run_data(run_folder):
    """The settling run of the loop bench, or the whole transistor loop of loop --full."""
    for name, kind in (("settling.txt", "behavioural ring and divider"), ("loop.txt", "every block on transistors")):
        if (run_folder / name).is_file():
            return run_folder / name, kind
    raise FileNotFoundError(f"{run_folder} holds no settling.txt or loop.txt")


def lock_transient(run_folder, output, vdd, label):
    data, _ = run_data(run_folder)
    table = measure.read_wrdata(data)
    t = table["time"]
    ref_edges = measure.rising_edges(t, table["v(ref_clk)"], vdd / 2)
    div_edges = measure.rising_edges(t, table["v(div)"], vdd / 2)
    errors = measure.phase_errors(ref_edges, div_edges)
    cycle_times = ref_edges[: errors.size]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(cycle_times * 1e6, errors * 1e9, ".-", markersize=3)
    top.set_ylabel("phase error (ns)")
    top.grid(True, alpha=0.3)
    inset = top.inset_axes([0.45, 0.18, 0.5, 0.45])
    tail = cycle_times > cycle_times[-1] - 2e-6
    inset.plot(cycle_times[tail] * 1e6, errors[tail] * 1e12, ".", markersize=2)
    inset.set_ylabel("ps", fontsize=7)
    inset.tick_params(labelsize=7)
    inset.grid(True, alpha=0.3)

    step = max(1, t.size // 20000)
    bottom.plot(t[::step] * 1e6, table["v(xpll.vctrl)"][::step], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--output", type=Path, default=Path("doc/lock_transient_typical.png"))
    parser.add_argument("--made-by", default="signoff sim signoff/sacpll.toml loop --corner typical",
                        help="the command whose run folder is plotted, for the title")
    parser.add_argument("--netlists", default="extracted pump, other blocks schematic",
                        help="where the blocks' netlists came from, for the title")
    args = parser.parse_args(argv)
    _, kind = run_data(args.run)
    lock_transient(args.run, args.output, args.vdd,
                   f"Lock from a 3 ns phase step, typical corner\n{args.netlists}, {kind}\nrun: {args.made_by}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
