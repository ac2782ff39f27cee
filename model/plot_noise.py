"""Phase noise by source from a model bench run, a model estimate."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = Path("build/signoff/sacpll.sim.model/spec/model/slow")
CSV_NAME = "phase_noise.csv"
LABELS = {"ring_free": "ring, free running", "ring": "ring", "pump": "pump",
          "filter": "filter", "divider": "divider", "total": "total"}


def read_phase_noise(path):
    with open(path) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    if len(rows) < 3:
        raise ValueError(f"{path} holds no phase noise")
    header, body = rows[0], rows[1:]
    if header[0] != "offset_hz" or "total" not in header:
        raise ValueError(f"{path} has an unexpected header: {header}")
    try:
        table = np.array([[float(value) for value in row] for row in body])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path} is garbled")
    return {name: table[:, index] for index, name in enumerate(header)}


def phase_noise_plot(table, output, title):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    offsets = table["offset_hz"]
    for name, values in table.items():
        if name == "offset_hz":
            continue
        style = {"ring_free": dict(linestyle="--", color="0.5"),
                 "total": dict(color="k", linewidth=4, alpha=0.3)}.get(name, {})
        axes.semilogx(offsets, values, label=LABELS.get(name, name), **style)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(np.min(table["total"]) - 50, -180), max(np.max(table["ring_free"]), np.max(table["total"])) + 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--output", type=Path, default=Path("doc/phase_noise_slow.png"))
    parser.add_argument("--made-by", default="signoff sim signoff/sacpll.toml model --corner slow",
                        help="the command whose run folder is plotted, for the title")
    args = parser.parse_args(argv)
    table = read_phase_noise(args.run / CSV_NAME)
    phase_noise_plot(table, args.output,
                     "Phase noise by source at the slow corner (model estimate, schematic)\n"
                     f"run: {args.made_by}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
