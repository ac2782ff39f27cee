"""Sweeps outside sign-off: N from 20 to 27 through the model, and mismatch seeds."""

import argparse
import copy
import csv
import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import band_plan, calibration
from model.spice import SimulationError, figure_lines, figure_number
from benches.pll_bench import signoff_init

# The specification's limits, for marking sweep points that miss them
BANDWIDTH_MHZ = (1.5, 2.5)
PEAKING_DB = 1.5
LOCK_TIME_US = 15.0
MARGIN_V = 0.0
# the band_drift row of signoff/sacpll.toml
DRIFT_MARGIN_V = 0.1
SEED_LIMITS = {"phase_error_ps": 80.0, "spur_dbc": -35.0, "pump_mismatch_samples": 3.0}

N_COLUMNS = ("corner", "n", "band", "band_cal_error", "trim_code", "trim_cal_error", "vctrl_lock_v",
             "kvco_lock_mhz_v", "icp_ua", "bandwidth_mhz", "peaking_db", "loop_gain_margin",
             "acquisition_us", "lock_time_us", "lock_margin_v", "band_drift_margin_v", "band_drift_case")


def divide_list(text):
    """N values from "20-27" or "20,25,27", each inside the divider's range."""
    values = []
    for part in text.split(","):
        part = part.strip()
        match = re.fullmatch(r"(\d+)(?:-(\d+))?", part)
        if not match:
            raise ValueError(f"cannot read N from {part!r}")
        first = int(match.group(1))
        last = int(match.group(2) or first)
        if last < first:
            raise ValueError(f"N range {part} runs backwards")
        values += range(first, last + 1)
    outside = [n for n in values if n not in calibration.DIVIDE_RANGE]
    if outside or not values:
        raise ValueError(f"N must lie in {calibration.DIVIDE_RANGE.start} to {calibration.DIVIDE_RANGE.stop - 1}: {text}")
    return sorted(set(values))


def seed_list(text):
    """Seeds 1 to N from "N", or FIRST to LAST from "FIRST-LAST"."""
    match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", text)
    if not match:
        raise ValueError(f"cannot read seeds from {text!r}")
    first, last = (1, int(match.group(1))) if match.group(2) is None else (int(match.group(1)), int(match.group(2)))
    if first < 1 or last < first:
        raise ValueError(f"no seeds in {text!r}")
    return list(range(first, last + 1))


def header_temperature(header):
    """The .temp of a corner header; exactly one must be there."""
    temps = [line.split()[1] for line in Path(header).read_text().splitlines()
             if line.lower().startswith(".temp ") and len(line.split()) == 2]
    if len(temps) != 1:
        raise SimulationError(f"{header} sets .temp {len(temps)} times, not once")
    return float(temps[0])


def drift_case(extremes, n):
    """Worst lock case at N with the band picked at one extreme and used at another."""
    return band_plan.worst(band_plan.drift_cases(*extremes, divides=[n]))


def n_row(corner_name, cal, blocks):
    icp_up, icp_down = cal.currents[cal.trim.code]
    drift = drift_case(blocks.extremes, cal.n)
    here = band_plan.lock_case(blocks.here, blocks.here, cal.n)
    return {"corner": corner_name, "n": cal.n, "band": cal.band, "band_cal_error": int(cal.pick.cal_error),
            "trim_code": cal.trim.code, "trim_cal_error": int(cal.trim.cal_error),
            "vctrl_lock_v": round(cal.vlock, 4), "kvco_lock_mhz_v": round(cal.kvco / 1e6, 1),
            "icp_ua": round(0.5 * (icp_up + icp_down) * 1e6, 3),
            "bandwidth_mhz": round(cal.bandwidth / 1e6, 4), "peaking_db": round(cal.peaking, 3),
            "loop_gain_margin": round(cal.margin, 2), "acquisition_us": round(cal.acquired * 1e6, 3),
            "lock_time_us": "" if cal.lock_time is None else round(cal.lock_time * 1e6, 3),
            "lock_margin_v": round(here.margin, 4), "band_drift_margin_v": round(drift.margin, 4),
            "band_drift_case": f"picked {drift.picked_at}, used {drift.used_at}, band {drift.band}"}


def misses(row):
    """What a sweep point misses of the specification's limits, in words."""
    found = []
    number = lambda key: float(row[key])
    if int(row["band_cal_error"]) or int(row["trim_cal_error"]):
        found.append("cal_error")
    low, high = BANDWIDTH_MHZ
    if not low <= number("bandwidth_mhz") <= high:
        found.append(f"bandwidth {number('bandwidth_mhz'):.3f} MHz")
    if number("peaking_db") > PEAKING_DB:
        found.append(f"peaking {number('peaking_db'):.2f} dB")
    if row["lock_time_us"] in ("", None):
        found.append("no lock time")
    elif number("lock_time_us") > LOCK_TIME_US:
        found.append(f"lock time {number('lock_time_us'):.2f} us")
    if number("lock_margin_v") < MARGIN_V:
        found.append(f"lock point {number('lock_margin_v'):+.3f} V outside 0.5 to 1.2 V")
    if number("band_drift_margin_v") < DRIFT_MARGIN_V:
        found.append(f"band drift {number('band_drift_margin_v'):+.3f} V")
    return found


def sweep_n(run_folder, out, divides):
    """The model bench's calibration and loop at each N, on one model bench run's blocks.

    The ring curves at the corner and at the four extremes are read from the run's
    data files. The short block runs (filter, hold levels, bias points and
    start-up) are simulated again from the run's header and cells, and each N
    gets its own refined band points and pump currents, as the bench does at
    N = 25.
    """
    from benches.pll_bench import Corner, LoopDeck, use_run_folder
    from benches.pll_model import calibrate, corner_blocks
    from model.spice import Ngspice

    run_folder, out = Path(run_folder), Path(out)
    use_run_folder(run_folder, out)
    os.environ["SPICE_USERINIT_DIR"] = str(signoff_init(run_folder))
    os.environ["SIGNOFF_TEMP"] = f"{header_temperature(run_folder / 'header.spice'):g}"
    corner = Corner()
    deck = LoopDeck(corner)
    sim = Ngspice(corner.folder)
    blocks = corner_blocks(corner, deck, sim, lambda stage: None, recorded=run_folder)
    rows = []
    for n in divides:
        here = copy.copy(corner)
        here.folder = out / f"n{n}"
        cal = calibrate(here, deck, Ngspice(here.folder), blocks, n)
        rows.append(n_row(corner.name, cal, blocks))
        for failure in cal.failures:
            sys.stderr.write(f"{corner.name} N = {n}: {failure}\n")
    sys.stderr.write(f"{corner.name}: ngspice CPU {sim.cpu_seconds:.0f} s\n")
    return rows


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=N_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def read_rows(paths):
    rows = []
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != N_COLUMNS:
                raise ValueError(f"{path} does not hold the N sweep's columns")
            found = list(reader)
        if not found:
            raise ValueError(f"{path} holds no sweep point")
        for row in found:
            if any(row[key] in (None, "") for key in N_COLUMNS if key != "lock_time_us"):
                raise ValueError(f"{path}: N = {row['n']} at {row['corner']} has an empty column")
        rows += found
    return rows


def n_table(rows):
    """Markdown table of the sweep, a line a corner and N, and the points that miss a limit."""
    lines = ["| Corner | N | Band | Trim code | vctrl at lock (V) | Kvco (MHz/V) | Icp (uA) | Bandwidth (MHz) "
             "| Peaking (dB) | Lock time (us) | Lock margin (V) | Band-drift margin (V) | Misses |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        missed = misses(row)
        lock = row["lock_time_us"] or "none"
        lines.append(f"| {row['corner']} | {row['n']} | {row['band']} | {row['trim_code']} | {row['vctrl_lock_v']} "
                     f"| {row['kvco_lock_mhz_v']} | {row['icp_ua']} | {row['bandwidth_mhz']} | {row['peaking_db']} "
                     f"| {lock} | {row['lock_margin_v']} | {row['band_drift_margin_v']} "
                     f"| {'; '.join(missed) if missed else 'none'} |")
    return "\n".join(lines)


# Mismatch seeds

def sample_header(header, seed):
    """A corner header with the kit's mismatch switched on and the given seed, as signoff writes a sample's."""
    text = Path(header).read_text()
    switched, count = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise SimulationError(f"{header} sets MC_MM_SWITCH=0 {count} times, not once")
    seeded, count = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={int(seed)}", switched)
    if count != 1:
        raise SimulationError(f"{header} sets the seed {count} times, not once")
    return seeded


def sample_folder(run_folder, folder, seed):
    """A run folder for one mismatch seed: the run's cells and its header with mismatch on."""
    run_folder, folder = Path(run_folder), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(sample_header(run_folder / "header.spice", seed))
    (folder / "cells.spice").write_text((run_folder / "cells.spice").read_text())
    return folder


def seed_run_folder(run_folder, out, seed):
    """One seed's run folder laid out as signoff's, SEED/spec/BENCH/CORNER beside SEED/spice with the run's init."""
    run_folder = Path(run_folder)
    seed_folder = Path(out) / f"seed{seed}"
    init = seed_folder / "spice"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text((signoff_init(run_folder) / ".spiceinit").read_text())
    return sample_folder(run_folder, seed_folder / "spec" / run_folder.parent.name / run_folder.name, seed)


def seeded_runs(run_folder, out, seeds, command, jobs):
    """A command bench once a seed, each on the run's cells and its header with mismatch on.

    Each seed's figures go to seedN/figures.txt, its log to seedN/bench.log, and
    its exit code and CPU time (the bench and its simulations) to seedN/status.
    Returns the exit code of every seed's run.
    """
    run_folder, out = Path(run_folder), Path(out)
    signoff_init(run_folder)

    def one(seed):
        folder = out / f"seed{seed}"
        inputs = seed_run_folder(run_folder, out, seed)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(signoff_init(inputs)))
        (folder / "status").unlink(missing_ok=True)
        with open(folder / "figures.txt", "w") as figures, open(folder / "bench.log", "w") as log:
            process = subprocess.Popen([*command, "--run-folder", str(inputs), "--out", str(folder / "run")],
                                       stdout=figures, stderr=log, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        (folder / "status").write_text(f"exit = {code}\ncpu_s = {usage.ru_utime + usage.ru_stime:.0f}\n")
        return seed, code

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, seeds))


def seed_status(folder):
    """Exit code and CPU seconds of one seed's run, from its status file."""
    path = Path(folder) / "status"
    if not path.is_file():
        raise ValueError(f"no status in {folder}: the seed did not run to its end")
    found = dict(figure_lines(path.read_text()))
    try:
        return int(figure_number("exit", found["exit"])), figure_number("cpu_s", found["cpu_s"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} does not hold an exit code and a CPU time") from None


def failure_reason(log):
    """The last line that a failed bench wrote, which names what stopped it."""
    path = Path(log)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    return lines[-1] if lines else "no log"


def seed_figures(out, seeds, name):
    """Each seed's figure, or the reason it has none; a failed run never counts as a value.

    Returns the values, a line a seed, and the CPU seconds of the seeds that ran.
    """
    values, lines, cpu = [], [], 0.0
    for seed in seeds:
        folder = Path(out) / f"seed{seed}"
        try:
            code, seconds = seed_status(folder)
        except ValueError as error:
            lines.append(f"seed {seed}: failed ({error})")
            continue
        cpu += seconds
        if code != 0:
            lines.append(f"seed {seed}: failed (exit {code}, {seconds:.0f} s): {failure_reason(folder / 'bench.log')}")
            continue
        try:
            value = figure_values([folder / "figures.txt"], name)[0]
        except ValueError as error:
            lines.append(f"seed {seed}: failed ({error})")
            continue
        values.append(value)
        lines.append(f"seed {seed}: {name} = {value:.6g} ({seconds:.0f} s)")
    return values, lines, cpu


def seed_table(out, seeds, name):
    """The seed lines, the spread and the verdict against the figure's limit; True when every seed meets it."""
    values, lines, cpu = seed_figures(out, seeds, name)
    limit = SEED_LIMITS[name]
    lines.append(f"{len(values)} of {len(seeds)} seeds gave {name}, {cpu:.0f} s of CPU")
    if values:
        lines.append(" ".join(f"{key} = {value:.6g}" for key, value in spread(values).items()))
    over = [value for value in values if value > limit]
    lines.append(f"{len(over)} over the limit of {limit:g}")
    return len(values) == len(seeds) and not over, lines


def figure_values(paths, name):
    """Values of one figure from "name = number" lines, one file a seed; a file without it fails."""
    values = []
    for path in paths:
        found = [line.split("=", 1)[1].strip() for line in Path(path).read_text().splitlines()
                 if line.split("=", 1)[0].strip() == name and "=" in line]
        if len(found) != 1:
            raise ValueError(f"{path} gives {name} {len(found)} times, not once")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite")
        values.append(value)
    return values


def sample_values(values_csv, row):
    """A row's figure for every mismatch sample in a signoff values.csv, by sample number."""
    found = {}
    with open(values_csv, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise ValueError(f"{values_csv} is not a values table")
        for line in reader:
            if line["row"] != row:
                continue
            match = re.fullmatch(r"\S+ sample (\d+)", line["where"])
            if match:
                found[int(match.group(1))] = float(line["value"])
    if not found:
        raise ValueError(f"{values_csv} holds no sample of {row}")
    return [found[key] for key in sorted(found)]


def spread(values):
    """Count, least, median, largest, mean and sample standard deviation; one value has no deviation."""
    if not values:
        raise ValueError("a spread needs a value")
    result = {"count": len(values), "min": min(values), "median": statistics.median(values), "max": max(values),
              "mean": statistics.fmean(values)}
    if len(values) > 1:
        result["sigma"] = statistics.stdev(values)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("n", help="the model's calibration at each N, from a model bench run folder")
    run.add_argument("--run-folder", required=True)
    run.add_argument("--out", required=True)
    run.add_argument("--n", default="20-27")
    table = commands.add_parser("n-table", help="markdown table of N sweep results")
    table.add_argument("csv", nargs="+")
    seeds = commands.add_parser("seeds", help="a command bench over mismatch seeds, from a typical run folder")
    seeds.add_argument("--run-folder", required=True)
    seeds.add_argument("--out", required=True)
    seeds.add_argument("--seeds", required=True, help="N for seeds 1 to N, or FIRST-LAST")
    seeds.add_argument("--jobs", type=int, default=2)
    seeds.add_argument("--figure", required=True, choices=sorted(SEED_LIMITS))
    seeds.add_argument("bench", nargs=argparse.REMAINDER, help="the bench's command, after --")
    recorded = commands.add_parser("seed-table", help="the seeds' figures and their spread, from their run folders")
    recorded.add_argument("--out", required=True)
    recorded.add_argument("--seeds", required=True, help="N for seeds 1 to N, or FIRST-LAST")
    recorded.add_argument("--figure", required=True, choices=sorted(SEED_LIMITS))
    samples = commands.add_parser("samples", help="spread of a row's mismatch samples in a values.csv")
    samples.add_argument("values_csv")
    samples.add_argument("row")
    figures = commands.add_parser("figures", help="spread of a figure over per-seed bench logs")
    figures.add_argument("name")
    figures.add_argument("logs", nargs="+")
    args = parser.parse_args(argv)

    if args.command == "n":
        rows = sweep_n(args.run_folder, args.out, divide_list(args.n))
        write_rows(Path(args.out) / "sweep_n.csv", rows)
        print(n_table(rows))
    elif args.command == "n-table":
        print(n_table(read_rows(args.csv)))
    elif args.command == "seeds":
        command = args.bench[1:] if args.bench[:1] == ["--"] else args.bench
        if not command:
            raise ValueError("seeds needs a bench command after --")
        seeded_runs(args.run_folder, args.out, seed_list(args.seeds), command, args.jobs)
        met, lines = seed_table(args.out, seed_list(args.seeds), args.figure)
        print("\n".join(lines))
        return 0 if met else 1
    elif args.command == "seed-table":
        met, lines = seed_table(args.out, seed_list(args.seeds), args.figure)
        print("\n".join(lines))
        return 0 if met else 1
    else:
        if args.command == "samples":
            values = sample_values(args.values_csv, args.row)
            labels = [f"sample {index}" for index in range(1, len(values) + 1)]
        else:
            values = figure_values(args.logs, args.name)
            labels = args.logs
        for label, value in zip(labels, values):
            print(f"{label}: {value:.6g}")
        print(" ".join(f"{key} = {value:.6g}" for key, value in spread(values).items()))
        if args.command == "samples" and args.row in SEED_LIMITS:
            over = [value for value in values if value > SEED_LIMITS[args.row]]
            print(f"{len(over)} over the limit of {SEED_LIMITS[args.row]:g}")
            return 1 if over else 0
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError) as error:
        sys.stderr.write(f"sweep failed: {error}\n")
        sys.exit(1)
