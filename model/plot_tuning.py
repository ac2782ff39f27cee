"""Tuning curves of every band at the three corners, from the ring tables."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases"
OUTPUT = ROOT / "doc" / "tuning_curves.png"
CORNERS = ("slow", "typical", "fast")


def read_table(path):
    """{band: ([vctrl], [freq_hz])} from a ring table, comment line first."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ValueError(f"{path} does not start with its comment line")
    curves = {}
    for row in csv.DictReader(lines[1:]):
        try:
            band, vctrl, freq = int(row["band"]), float(row["vctrl_v"]), float(row["freq_hz"])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: unreadable row {row!r}") from error
        volts, freqs = curves.setdefault(band, ([], []))
        volts.append(vctrl)
        freqs.append(freq)
    if not curves:
        raise ValueError(f"{path} has no rows")
    return curves


def plot(tables, output):
    figure, axes = plt.subplots(1, len(tables), figsize=(10, 3.4), sharey=True)
    for axis, (corner, curves) in zip(axes, tables.items()):
        axis.axvspan(0.5, 1.2, color="0.92")
        axis.axhspan(0.8, 1.08, color="tab:green", alpha=0.12)
        for band, (volts, freqs) in sorted(curves.items()):
            axis.plot(volts, [f / 1e9 for f in freqs], marker=".", markersize=3, linewidth=1, label=f"band {band}")
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("ring frequency (GHz)")
    axes[-1].legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=TABLES)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    tables = {corner: read_table(args.tables / f"ring_{corner}.csv") for corner in CORNERS}
    plot(tables, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
