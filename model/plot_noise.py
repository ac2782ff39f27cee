"""Phase noise by source from a model bench run, a model estimate."""

import argparse
import csv
import math
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = Path("build/signoff/sacpll.sim.model/spec/model/slow")
CSV_NAME = "phase_noise.csv"
LABELS = {"ring_free": "ring, free running", "ring": "ring", "ring_switched": "ring, switched devices (ISF)",
          "ring_dc": "ring, DC devices (stationary)", "pump": "pump", "filter": "filter", "divider": "divider",
          "total": "total"}
JITTER_LINE = re.compile(r"^#\s*jitter_ps\s*=\s*(\S+)\s*$")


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


def read_jitter(path):
    """The integrated jitter (ps) that the bench wrote at the head of its phase noise table."""
    with open(path) as handle:
        found = [JITTER_LINE.match(line.strip()) for line in handle if line.startswith("#")]
    values = [match.group(1) for match in found if match]
    if len(values) != 1:
        raise ValueError(f"{path} carries {len(values)} jitter lines, not one")
    try:
        jitter = float(values[0])
    except ValueError:
        raise ValueError(f"{path}: jitter {values[0]!r} is not a number") from None
    if not math.isfinite(jitter) or jitter <= 0:
        raise ValueError(f"{path}: jitter {jitter} is not a positive number")
    return jitter


def run_label(folder):
    """The run folder, with the command that filled it when signoff recorded one."""
    command = Path(folder) / "command.log.cmd"
    if command.is_file():
        words = command.read_text().strip()
        if words:
            return f"{folder}: {words.split('-c ', 1)[-1]}"
    return str(folder)


def phase_noise_plot(table, output, title):
    figure, axes = plt.subplots(figsize=(7.2, 4.8), dpi=100)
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
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="a model bench run folder at the slow corner")
    parser.add_argument("--output", type=Path, default=Path("doc/phase_noise_slow.png"))
    parser.add_argument("--made-by", help="the run named in the title, in place of the folder")
    args = parser.parse_args(argv)
    table = read_phase_noise(args.run / CSV_NAME)
    jitter = read_jitter(args.run / CSV_NAME)
    phase_noise_plot(table, args.output,
                     "Phase noise by source at the slow corner (model estimate, schematic)\n"
                     f"{jitter:.1f} ps rms from 10 kHz to 20 MHz\nrun: {args.made_by or run_label(args.run)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
