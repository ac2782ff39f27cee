import sys
from types import SimpleNamespace

import numpy as np
import pytest

from benches import pll_bench, pll_model, sweeps
from model.band_plan import BandCurves, lock_case
from model.spice import SimulationError
from test_pll_model import square_wave

GOOD = {"corner": "typical", "n": "25", "band": "4", "band_cal_error": "0", "trim_code": "28",
        "trim_cal_error": "0", "vctrl_lock_v": "0.771", "kvco_lock_mhz_v": "457.3", "icp_ua": "35.867",
        "bandwidth_mhz": "1.96", "peaking_db": "0.911", "loop_gain_margin": "24.37", "acquisition_us": "1.65",
        "lock_time_us": "11.6", "lock_margin_v": "0.27", "band_drift_margin_v": "0.128",
        "band_drift_case": "picked cold, used hot, band 0"}

HEADER = """* typical
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /pdk/models.spice
.option seed=1 
.temp 27
.param vdd=1.8
"""


def test_divide_list_reads_ranges_and_lists():
    assert sweeps.divide_list("20-27") == list(range(20, 28))
    assert sweeps.divide_list("27,20, 25") == [20, 25, 27]
    for text in ("19-21", "25-28", "27-20", "2x", "", "20-"):
        with pytest.raises(ValueError):
            sweeps.divide_list(text)


def test_seed_list():
    assert sweeps.seed_list("5") == [1, 2, 3, 4, 5]
    assert sweeps.seed_list("3-5") == [3, 4, 5]
    for text in ("0", "5-3", "x", "-2", ""):
        with pytest.raises(ValueError):
            sweeps.seed_list(text)


def test_header_temperature(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER.replace(".temp 27", ".temp -40"))
    assert sweeps.header_temperature(tmp_path / "header.spice") == -40.0
    (tmp_path / "none.spice").write_text(HEADER.replace(".temp 27\n", ""))
    with pytest.raises(SimulationError):
        sweeps.header_temperature(tmp_path / "none.spice")
    (tmp_path / "twice.spice").write_text(HEADER + ".temp 125\n")
    with pytest.raises(SimulationError):
        sweeps.header_temperature(tmp_path / "twice.spice")


def band_curves(scale, label):
    volts = [0.3, 0.6, 0.9, 1.2, 1.5]
    rows = [[0.62e9 * scale * 1.12 ** band * (1 + 0.6 * (v - 0.3)) for v in volts] for band in range(8)]
    return BandCurves.of(volts, rows, 0.85, label)


def test_drift_case_is_the_worse_direction_in_either_order():
    cold, hot = band_curves(1.08, "cold"), band_curves(0.93, "hot")
    for n in (20, 23, 27):
        one, other = lock_case(cold, hot, n), lock_case(hot, cold, n)
        assert one.margin != other.margin
        expected = min(one.margin, other.margin)
        assert sweeps.drift_case((cold, hot), n).margin == expected
        assert sweeps.drift_case((hot, cold), n).margin == expected


def test_misses_name_each_limit():
    assert sweeps.misses(GOOD) == []
    cases = {"bandwidth_mhz": ("1.45", "bandwidth"), "peaking_db": ("1.6", "peaking"),
             "lock_time_us": ("15.2", "lock time"), "lock_margin_v": ("-0.01", "lock point"),
             "band_drift_margin_v": ("-0.014", "band drift"), "trim_cal_error": ("1", "cal_error")}
    for key, (value, word) in cases.items():
        missed = sweeps.misses({**GOOD, key: value})
        assert len(missed) == 1 and missed[0].startswith(word)
    assert sweeps.misses({**GOOD, "bandwidth_mhz": "2.6"})[0].startswith("bandwidth")
    assert sweeps.misses({**GOOD, "lock_time_us": ""}) == ["no lock time"]
    assert sweeps.misses({**GOOD, "bandwidth_mhz": "2.5", "peaking_db": "1.5", "lock_time_us": "15"}) == []
    # band drift is held to the row's 0.1 V, the lock point to the window itself
    assert sweeps.misses({**GOOD, "band_drift_margin_v": "0.099"})[0].startswith("band drift")
    assert sweeps.misses({**GOOD, "band_drift_margin_v": "0.1", "lock_margin_v": "0.0"}) == []


def test_rows_round_trip_and_refuse_garbled_files(tmp_path):
    sweeps.write_rows(tmp_path / "good.csv", [GOOD, {**GOOD, "n": "26", "lock_time_us": ""}])
    rows = sweeps.read_rows([tmp_path / "good.csv"])
    assert [row["n"] for row in rows] == ["25", "26"]
    assert "| typical | 26 |" in sweeps.n_table(rows) and "no lock time" in sweeps.n_table(rows)
    (tmp_path / "columns.csv").write_text("corner,n\ntypical,25\n")
    (tmp_path / "empty.csv").write_text(",".join(sweeps.N_COLUMNS) + "\n")
    sweeps.write_rows(tmp_path / "hole.csv", [{**GOOD, "peaking_db": ""}])
    for name in ("columns.csv", "empty.csv", "hole.csv"):
        with pytest.raises(ValueError):
            sweeps.read_rows([tmp_path / name])
    with pytest.raises(OSError):
        sweeps.read_rows([tmp_path / "missing.csv"])


def test_sample_header_switches_mismatch_and_seed(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    text = sweeps.sample_header(tmp_path / "header.spice", 4)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=4" in text and "seed=1" not in text
    assert ".param MC_PR_SWITCH=0" in text
    (tmp_path / "cells.spice").write_text("* cells\n")
    folder = sweeps.sample_folder(tmp_path, tmp_path / "seed4", 4)
    assert (folder / "header.spice").read_text() == text
    (tmp_path / "mc.spice").write_text(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
    (tmp_path / "noseed.spice").write_text(HEADER.replace(".option seed=1 \n", ""))
    for name in ("mc.spice", "noseed.spice"):
        with pytest.raises(SimulationError):
            sweeps.sample_header(tmp_path / name, 2)


def test_sample_values_in_sample_order(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "pump_mismatch,typical,0.139,%,schematic\n"
        "pump_mismatch_samples,typical sample 10,0.7,%,schematic\n"
        "pump_mismatch_samples,typical sample 2,0.42,%,schematic\n"
        "pump_mismatch_samples,typical sample 1,0.59,%,schematic\n")
    assert sweeps.sample_values(tmp_path / "values.csv", "pump_mismatch_samples") == [0.59, 0.42, 0.7]
    with pytest.raises(ValueError):
        sweeps.sample_values(tmp_path / "values.csv", "pump_mismatch")
    (tmp_path / "garbled.csv").write_text("name;figure\npump;0.1\n")
    with pytest.raises(ValueError):
        sweeps.sample_values(tmp_path / "garbled.csv", "pump_mismatch_samples")


def test_figure_values_one_a_log(tmp_path):
    (tmp_path / "a.txt").write_text("locked = 1\nphase_error_ps = 32.5\n")
    (tmp_path / "b.txt").write_text("phase_error_ps = -41.25\nphase_error_ps_note = 3\n")
    assert sweeps.figure_values([tmp_path / "b.txt", tmp_path / "a.txt"], "phase_error_ps") == [-41.25, 32.5]
    (tmp_path / "none.txt").write_text("locked = 1\n")
    (tmp_path / "twice.txt").write_text("phase_error_ps = 1\nphase_error_ps = 2\n")
    (tmp_path / "nan.txt").write_text("phase_error_ps = nan\n")
    (tmp_path / "word.txt").write_text("phase_error_ps = failed\n")
    for name in ("none.txt", "twice.txt", "nan.txt", "word.txt"):
        with pytest.raises(ValueError):
            sweeps.figure_values([tmp_path / "a.txt", tmp_path / name], "phase_error_ps")


def test_spread_of_known_values():
    result = sweeps.spread([4.0, 1.0, 3.0, 2.0])
    assert result["count"] == 4 and result["min"] == 1.0 and result["max"] == 4.0
    assert result["median"] == pytest.approx(2.5) and result["mean"] == pytest.approx(2.5)
    assert result["sigma"] == pytest.approx(1.2909944, rel=1e-6)
    assert sweeps.spread([9.0, 1.0, 2.0])["median"] == 2.0
    assert sweeps.spread([1.0, 4.0])["max"] == sweeps.spread([4.0, 1.0])["max"] == 4.0
    assert sweeps.spread([-88.7]) == {"count": 1, "min": -88.7, "median": -88.7, "max": -88.7, "mean": -88.7}
    with pytest.raises(ValueError):
        sweeps.spread([])


def test_read_ring_takes_a_recorded_run(tmp_path):
    corner = SimpleNamespace(vdd=1.8, folder=tmp_path / "elsewhere")
    windows = (12e-9, 10e-9)
    square_wave(tmp_path / "ring_corner_0.txt", [0.6e9, 0.9e9], windows)
    square_wave(tmp_path / "ring_corner_1.txt", [1.1e9, 0.7e9], windows)
    schedule = [(0, (0.5, 1.0), windows), (1, (0.5, 1.0), windows)]
    rows, drift = pll_model.read_ring(corner, tmp_path, "ring_corner", schedule)
    assert rows[0] == pytest.approx([0.6e9, 0.9e9], rel=2e-3)
    assert rows[1] == pytest.approx([1.1e9, 0.7e9], rel=2e-3)
    assert drift < 5e-3
    with pytest.raises(SimulationError):
        pll_model.read_ring(corner, tmp_path, "ring_corner", [(0, (0.5, 1.0, 1.2), windows)])
    with pytest.raises(OSError):
        pll_model.read_ring(corner, tmp_path, "ring_hot", schedule)


SEED_BENCH = """
import os, re, sys
from pathlib import Path
folder = Path(sys.argv[sys.argv.index("--run-folder") + 1])
header = (folder / "header.spice").read_text()
seed = int(re.search(r"seed=(\\d+)", header).group(1))
assert folder.name == "typical" and "MC_MM_SWITCH=1" in header
assert os.environ["SPICE_USERINIT_DIR"].endswith("spice")
if seed == 3:
    sys.stderr.write("ring 3.4 % off\\n")
    sys.exit(1)
print("phase_error_ps = %g" % (30.0 + seed))
if seed == 4:
    print("phase_error_ps = 1")
"""


def test_signoff_init_is_the_runs_own(tmp_path):
    run = tmp_path / "sim" / "spec" / "loop" / "typical"
    run.mkdir(parents=True)
    with pytest.raises(SimulationError):
        sweeps.signoff_init(run)
    (tmp_path / "sim" / "spice").mkdir()
    (tmp_path / "sim" / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert sweeps.signoff_init(run) == (tmp_path / "sim" / "spice").resolve()


def test_seeded_runs_count_failed_seeds_as_failures(tmp_path):
    run = tmp_path / "sim" / "spec" / "spur" / "typical"
    run.mkdir(parents=True)
    (tmp_path / "sim" / "spice").mkdir()
    (tmp_path / "sim" / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (run / "header.spice").write_text(HEADER)
    (run / "cells.spice").write_text("* cells\n")
    out = tmp_path / "out"
    codes = sweeps.seeded_runs(run, out, range(1, 5), [sys.executable, "-c", SEED_BENCH], 2)
    assert codes == {1: 0, 2: 0, 3: 1, 4: 0}
    assert (out / "seed2" / "spec" / "spur" / "typical" / "header.spice").read_text() == sweeps.sample_header(
        run / "header.spice", 2)
    assert (out / "seed2" / "spice" / ".spiceinit").read_text() == "set ngbehavior=hsa\n"
    assert sweeps.seed_status(out / "seed3")[0] == 1
    values, lines, cpu = sweeps.seed_figures(out, [1, 2, 3, 4], "phase_error_ps")
    assert values == [31.0, 32.0] and cpu >= 0
    assert lines[0].startswith("seed 1: phase_error_ps = 31 (")
    assert lines[2].startswith("seed 3: failed (exit 1") and lines[2].endswith("ring 3.4 % off")
    assert lines[3].startswith("seed 4: failed") and "2 times" in lines[3]
    met, table = sweeps.seed_table(out, [1, 2], "phase_error_ps")
    assert met and table[-1] == "0 over the limit of 80"
    assert "min = 31 median = 31.5 max = 32" in table[-2]
    met, table = sweeps.seed_table(out, [1, 2, 3], "phase_error_ps")
    assert not met and table[-3].startswith("2 of 3 seeds")


def test_seed_table_against_the_limit(tmp_path):
    for seed, (value, code) in enumerate([(-88.7, 0), (-30.0, 0), (-40.0, 0)], start=1):
        folder = tmp_path / f"seed{seed}"
        folder.mkdir()
        (folder / "status").write_text(f"exit = {code}\ncpu_s = 900\n")
        (folder / "figures.txt").write_text(f"spur_dbc = {value}\n")
    met, table = sweeps.seed_table(tmp_path, [1, 3], "spur_dbc")
    assert met and table[-1] == "0 over the limit of -35" and "1800 s of CPU" in table[-3]
    met, table = sweeps.seed_table(tmp_path, [2, 1], "spur_dbc")
    assert not met and table[-1] == "1 over the limit of -35" and "max = -30" in table[-2]
    with pytest.raises(KeyError):
        sweeps.seed_table(tmp_path, [1], "spur_db")


def test_seed_status_refuses_a_missing_or_garbled_record(tmp_path):
    (tmp_path / "status").write_text("exit = 0\ncpu_s = 812\n")
    assert sweeps.seed_status(tmp_path) == (0, 812.0)
    for text in ("exit = 0\n", "exit = zero\ncpu_s = 1\n", "finished\n"):
        (tmp_path / "status").write_text(text)
        with pytest.raises(ValueError):
            sweeps.seed_status(tmp_path)
    (tmp_path / "status").unlink()
    with pytest.raises(ValueError):
        sweeps.seed_status(tmp_path)
    values, lines, _ = sweeps.seed_figures(tmp_path.parent, [7], "spur_dbc")
    assert values == [] and lines[0].startswith("seed 7: failed (no status")


def test_failure_reason_is_the_last_line(tmp_path):
    (tmp_path / "bench.log").write_text("band 4\nloop bench failed: ring off\n\n")
    assert sweeps.failure_reason(tmp_path / "bench.log") == "loop bench failed: ring off"
    assert sweeps.failure_reason(tmp_path / "none.log") == "no log"


def design_blocks(ready=0.8e-6):
    """Blocks with the filter and ring gain that the trim target was designed for."""
    from model import calibration
    gain = calibration.DESIGN_KVCO
    step = calibration.GAIN_CODE * calibration.TRIM_STEP * calibration.DESIGN_R1
    volts = [0.2, 0.5, 0.8, 1.1, 1.4, 1.7]
    rows = [[0.64e9 * 1.12 ** band + gain * (v - 0.85) for v in volts] for band in range(8)]
    here = BandCurves.of(volts, rows, 0.85, "typical")
    levels = {"low": 0.85 - step, "held": 0.85, "high": 0.85 + step, "vmid": 0.85, "gain_up": 1e-5, "gain_down": 1e-5}
    filt = {"r1": calibration.DESIGN_R1, "c1": 83.2e-12, "c2": 2.08e-12, "r3": 10e3, "c3": 1e-12}
    return pll_model.Blocks(filt, levels, here, 1e-5, ready, [here, here], 0.0)


def fake_simulations(monkeypatch, blocks):
    from model.acquisition import Pump

    def refined(corner, deck, sim, band, volts, windows, bias_current, name):
        return np.array([blocks.here.curves[band].frequency(v) for v in volts]), 0.0

    def pump(corner, deck, sim, codes, vcp, code):
        return {c: (c * 1.25e-6, c * 1.25e-6) for c in codes}, Pump.ideal(code * 1.25e-6)

    monkeypatch.setattr(pll_model, "refined_points", refined)
    monkeypatch.setattr(pll_model, "pump_currents", pump)


def test_calibrate_keeps_the_loop_product_in_step_with_n(monkeypatch):
    blocks = design_blocks()
    fake_simulations(monkeypatch, blocks)
    # two starting phases rather than eight, to keep the test short
    monkeypatch.setattr(pll_model, "PHASES", 2)
    results = {n: pll_model.calibrate(None, None, None, blocks, n) for n in (20, 25)}
    # At the design gain the trim lands on the nominal code at N = 25 and scales with N.
    assert results[25].trim.code == pytest.approx(30, abs=1)
    assert results[20].trim.code == pytest.approx(24, abs=1)
    for n, cal in results.items():
        assert cal.n == n and cal.loop.n == n and cal.failures == []
        assert blocks.here.curves[cal.band].frequency(cal.vlock) == pytest.approx(n * 40e6, rel=1e-6)
        assert cal.kvco == pytest.approx(pll_model.calibration.DESIGN_KVCO, rel=1e-3)
        assert 1.8e6 < cal.bandwidth < 2.2e6
        assert cal.lock_time == pytest.approx(cal.before + cal.acquired)
    assert results[20].band < results[25].band
    late = pll_model.calibrate(None, None, None, design_blocks(ready=2.5e-6), 25)
    assert late.lock_time is None and "start-up" in late.failures[0]


# Mismatch draws in every deck of a seed

CELLS = {"sacpll_bias": ".subckt sacpll_bias vdd vss pd hold_en c1 ibias_cp ibias_vco\nxm1 a b vss vss nfet\n.ends",
         "sacpll_pfd": ".subckt sacpll_pfd vdd vss ref div\nxflop vdd vss ref q sacpll_pfd_flop\n.ends",
         "sacpll_pfd_flop": ".subckt sacpll_pfd_flop vdd vss clk q\nxm1 q clk vss vss nfet\n.ends",
         "sacpll_cp": ".subckt sacpll_cp vdd vss up dn cp\nxm1 cp up vss vss nfet\n.ends",
         "sacpll_lf": ".subckt sacpll_lf cp c1 vctrl vss\nxr1 cp c1 vss res w=1 l=2\n.ends",
         "sacpll_vco": ".subckt sacpll_vco vdd vss vctrl vco\nxm1 vco vctrl vss vss nfet\n.ends"}


def test_mismatch_switch_read_from_the_header():
    assert pll_bench.mismatch_on(HEADER) is False
    assert pll_bench.mismatch_on(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")) is True
    assert pll_bench.mismatch_on(".param MC_MM_SWITCH = 1\n") is True
    assert pll_bench.mismatch_on("* no switch here\n.temp 27\n") is False
    assert pll_bench.mismatch_on("* MC_MM_SWITCH=1 in a comment\n") is False
    for text in (".param MC_MM_SWITCH=2\n", ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0\n",
                 ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n", ".param mc_mm_switch={x}\n"):
        with pytest.raises(SimulationError):
            pll_bench.mismatch_on(text)


def block_lines(text):
    return [line.split()[0] for line in text.splitlines()
            if line.split() and line.split()[0].startswith("x") and pll_bench.instance_cell(line) in
            (*pll_bench.DRAW_ORDER, *pll_bench.DRAW_PARTS)]


def test_draw_order_fills_the_gaps_with_idle_blocks():
    deck = "\n".join(["ring", ".include header.spice", CELLS["sacpll_bias"], CELLS["sacpll_vco"],
                      "xbias vdd 0 low low c1 ibias_cp ibias_vco sacpll_bias", "rhold c1 0 1meg",
                      "xvco vdd 0 vctrl vco sacpll_vco", "xdiv vdd 0 vco sacpll_div_input",
                      "xbuf vdd 0 vco clk_out sacpll_buf", "cload clk_out 0 0.5p", ".end"])
    text = pll_bench.in_draw_order(deck, {**CELLS, "sacpll_buf": ".subckt sacpll_buf vdd vss vco out\n.ends"})
    assert block_lines(text) == ["xbias", "xidle_pfd", "xidle_cp", "xidle_lf", "xvco", "xbuf", "xdiv"]
    lines = text.splitlines()
    assert "xidle_cp 0 0 0 0 0 sacpll_cp" in lines and "xidle_lf 0 0 0 0 sacpll_lf" in lines
    # each missing cell is defined once, the flop ahead of the detector that uses it
    assert [line for line in lines if line.startswith(".subckt")] == [
        ".subckt sacpll_bias vdd vss pd hold_en c1 ibias_cp ibias_vco", ".subckt sacpll_vco vdd vss vctrl vco",
        ".subckt sacpll_pfd_flop vdd vss clk q", ".subckt sacpll_pfd vdd vss ref div",
        ".subckt sacpll_cp vdd vss up dn cp", ".subckt sacpll_lf cp c1 vctrl vss"]
    assert lines.index("rhold c1 0 1meg") > lines.index("xdiv vdd 0 vco sacpll_div_input")
    assert lines[-2:] == ["cload clk_out 0 0.5p", ".end"]


def test_draw_order_inside_the_top_level_and_as_it_stands():
    top = "\n".join([".subckt sacpll vdd vss", "xbias a sacpll_bias", "xpfd b sacpll_pfd", "xcp c sacpll_cp",
                     "xlf d sacpll_lf", "xvco e sacpll_vco", "xdiv f sacpll_div", "xbuf g sacpll_buf",
                     "cwire_vco vco vss 10f", ".ends sacpll"])
    deck = "\n".join(["loop", top, "xpll vdd 0 sacpll", ".end"])
    assert block_lines(pll_bench.in_draw_order(deck, CELLS)) == ["xbias", "xpfd", "xcp", "xlf", "xvco", "xbuf", "xdiv"]
    settling = "\n".join(["settling", ".subckt sacpll vdd vss", "xbias a sacpll_bias", "xpfd b sacpll_pfd",
                          "xcp c sacpll_cp", "xlf d sacpll_lf", "xring a b c sacpll_ring_div", ".ends sacpll",
                          "xpll vdd 0 sacpll", ".end"])
    assert pll_bench.in_draw_order(settling, CELLS) == settling
    swapped = settling.replace("xpfd b sacpll_pfd\nxcp c sacpll_cp", "xcp c sacpll_cp\nxpfd b sacpll_pfd")
    assert pll_bench.in_draw_order(swapped, CELLS) == settling


def test_draw_order_refuses_what_it_cannot_line_up(monkeypatch):
    lf_alone = "\n".join(["lf", ".subckt sacpll vdd vss", "xlf d sacpll_lf", ".ends sacpll", ".end"])
    ahead = "\n".join(["pump", "xnib a a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1", "xbias a sacpll_bias", ".end"])
    twice = "\n".join(["pump", "xbias a sacpll_bias", "xbias2 b sacpll_bias", ".end"])
    unknown = "\n".join(["pump", "xcp a sacpll_cp", ".end"])
    open_cell = "\n".join(["pump", ".subckt sacpll vdd", "xbias a sacpll_bias", ".end"])
    stray_end = "\n".join(["pump", "xbias a sacpll_bias", ".ends", ".end"])
    continued = "\n".join(["pump", "xbias a sacpll_bias", "+ mult=1", ".end"])
    for text, cells in ((lf_alone, CELLS), (ahead, CELLS), (twice, CELLS), (unknown, {}), (open_cell, CELLS),
                        (stray_end, CELLS), (continued, CELLS)):
        with pytest.raises(SimulationError):
            pll_bench.in_draw_order(text, cells)
    # part of a block draws like the whole only when nothing follows it
    part = "\n".join(["ring", "xbias a sacpll_bias", "xpart a sacpll_div_input", "xbuf b sacpll_buf", ".end"])
    assert block_lines(pll_bench.in_draw_order(part, CELLS))[-2:] == ["xbuf", "xpart"]
    monkeypatch.setattr(pll_bench, "DRAW_ORDER", ("sacpll_bias", "sacpll_div", "sacpll_buf"))
    with pytest.raises(SimulationError):
        pll_bench.in_draw_order(part, CELLS)


def mismatch_corner(on):
    return SimpleNamespace(mismatch=on, cells=CELLS)


def test_decks_change_only_under_mismatch():
    lines = ["pump", CELLS["sacpll_cp"], "xcp vdd 0 up dn cp sacpll_cp", "xbias a sacpll_bias", ".end"]
    nominal = pll_bench.LoopDeck(mismatch_corner(False))
    assert nominal.text(lines) == "\n".join(lines)
    assert nominal.idle_ahead("sacpll_lf") == []
    sampled = pll_bench.LoopDeck(mismatch_corner(True))
    assert block_lines(sampled.text(lines)) == ["xbias", "xidle_pfd", "xcp"]
    idle = sampled.idle_ahead("sacpll_lf")
    assert [line for line in idle if line.startswith("xidle")] == [
        "xidle_bias 0 0 0 0 0 0 0 sacpll_bias", "xidle_pfd 0 0 0 0 sacpll_pfd", "xidle_cp 0 0 0 0 0 sacpll_cp"]
    assert sum(line.startswith(".subckt sacpll_pfd_flop") for line in idle) == 1
