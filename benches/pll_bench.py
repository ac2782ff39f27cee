"""Loop and model bench: the blocks at one corner, the whole loop on transistors, and the model."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from model import measure
from model.spice import Ngspice, SimulationError, device_lines, subcircuits

ROOT = Path(__file__).resolve().parent.parent
BEHAVIOURAL = ROOT / "benches" / "behavioural"
TOP = ROOT / "circuits" / "sacpll.spice"

FREF = 40e6
N = 25
TRIM_CODE = 30
REF_DELAY = 3e-9
BLOCKS = ("sacpll_bias", "sacpll_pfd", "sacpll_cp", "sacpll_lf",
          "sacpll_vco", "sacpll_div", "sacpll_buf")

SETTLE_WINDOW = 1e-6
SETTLE_DRIFT = 2e-12
LOCK_PHASE = 1e-9
LOCK_DRIFT = 100e-12
STOPS = (3e-6, 3.5e-6, 4e-6, 4.5e-6, 5e-6, 5.5e-6, 6e-6)
STEP_WINDOW = 3e-6
LAST_CYCLES = 20
LOAD = "0.5p"


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "unnamed")
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set; run this bench through signoff")
        self.vmid = 0.47 * self.vdd
        self.cells = subcircuits(self.netlist.read_text())
        absent = [name for name in BLOCKS if name not in self.cells]
        if absent:
            raise SimulationError(f"the netlist lacks {', '.join(absent)}")
        self.support = [text for name, text in self.cells.items() if name not in BLOCKS]


class LoopDeck:
    """Builds decks from the corner's header, the cells and the top level."""

    def __init__(self, corner, behavioural=()):
        self.corner = corner
        self.behavioural = set(behavioural)
        self.params = {}

    def cell(self, name):
        if name.replace("sacpll_", "") in self.behavioural:
            return (BEHAVIOURAL / f"{name}.spice").read_text()
        return self.corner.cells[name]

    def preamble(self, title, names):
        lines = [title, f".include {self.corner.header}"]
        if self.params:
            lines.append(".param " + " ".join(f"{k}={v:.6g}" for k, v in self.params.items()))
        lines += self.corner.support
        lines += [self.cell(name) for name in names]
        lines += ["vdd vdd 0 {vdd}", "vlow low 0 0", "vhigh high 0 {vdd}"]
        return lines

    def top(self, title, band, ref_source, en_source):
        level = lambda bit: "high" if bit else "low"
        pins = (["vdd", "0", "ref_clk", "low", "low", "en", "low", "low"]
                + [level(b) for b in bits(band, 3)]
                + [level(b) for b in bits(TRIM_CODE, 7)]
                + [level(b) for b in bits(N - 16, 4)]
                + ["clk_out", "div", "div4"])
        lines = self.preamble(title, BLOCKS)
        lines += [TOP.read_text(),
                  ref_source, "rref ref_src ref_clk 50",
                  en_source, "ren en_src en 1k",
                  "xpll " + " ".join(pins) + " sacpll",
                  f"cload clk_out 0 {LOAD}"]
        return lines


def ring_curve(corner, deck, sim):
    """Vmid frequency of every band, then the chosen band's curve.

    The ring is started by en, as in the loop. Started from its operating point
    with en high, it grows out of the metastable state and reads about 1.6 % slow
    for its first twenty cycles (typical).
    """
    def ring_deck(band_points):
        lines = deck.preamble("ring curve", ["sacpll_bias", "sacpll_vco", "sacpll_div", "sacpll_buf"])
        lines += ["xbias vdd 0 low low c1 ibias_cp ibias_vco sacpll_bias",
                  "rhold c1 0 1meg",
                  "rcp ibias_cp 0 1k",
                  "vctrl_src ctrl_src 0 dc 0.8",
                  "rctrl ctrl_src vctrl 1k",
                  "vb2 b2 0 0", "vb1 b1 0 0", "vb0 b0 0 0",
                  "ven en_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)",
                  "ren en_src en 1k",
                  "xvco vdd 0 vctrl b2 b1 b0 ibias_vco en vco sacpll_vco",
                  "xdiv vdd 0 vco " + " ".join("high" if b else "low" for b in bits(N - 16, 4)) + " div div4 sacpll_div",
                  "xbuf vdd 0 vco clk_out sacpll_buf",
                  f"cload clk_out 0 {LOAD}",
                  ".options method=trap",
                  ".control", "set num_threads=1"]
        for index, (band, vctrl) in enumerate(band_points):
            levels = [corner.vdd if b else 0 for b in bits(band, 3)]
            lines += [f"alter vb2 dc={levels[0]}", f"alter vb1 dc={levels[1]}", f"alter vb0 dc={levels[2]}",
                      f"alter vctrl_src dc={vctrl:.4f}",
                      "tran 5p 45n 0 20p",
                      f"meas tran ta when v(vco)={corner.vdd / 2} rise=8",
                      f"meas tran tb when v(vco)={corner.vdd / 2} rise=18",
                      f"echo \"freq_{index} = $&ta $&tb\"",
                      "destroy all"]
        lines += [".endc", ".end"]
        output = sim.run("\n".join(lines), "ring")
        freqs = []
        for index in range(len(band_points)):
            ta, tb = sim.figure_pair(output, f"freq_{index}")
            freqs.append(10.0 / (tb - ta))
        return np.array(freqs)

    target = N * FREF
    vmid_freqs = ring_deck([(band, corner.vmid) for band in range(8)])
    band = int(np.argmin(np.abs(np.log(vmid_freqs / target))))
    grid = np.round(np.arange(0.45, 1.351, 0.1), 3)
    freqs = ring_deck([(band, v) for v in grid])
    if np.any(np.diff(freqs) <= 0):
        raise SimulationError(f"band {band} curve is not monotonic: {freqs}")
    if not freqs[0] <= target <= freqs[-1]:
        raise SimulationError(f"band {band} does not reach {target / 1e9:.3f} GHz: {freqs}")
    vlock = float(np.interp(target, freqs, grid))
    kvco = float(np.interp(vlock, 0.5 * (grid[1:] + grid[:-1]), np.diff(freqs) / np.diff(grid)))
    return band, vmid_freqs, grid, freqs, vlock, kvco


def pump_current(corner, deck, sim, vcp):
    lines = deck.preamble("pump current", ["sacpll_bias", "sacpll_cp"])
    trim = " ".join("high" if b else "low" for b in bits(TRIM_CODE, 7))
    lines += ["xbias vdd 0 low low c1 ibias_cp ibias_vco sacpll_bias",
              "rhold c1 0 1meg",
              "rvco ibias_vco 0 1k",
              "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
              f"xcp vdd 0 up upb dn dnb {trim} ibias_cp cp sacpll_cp",
              f"vcp cp 0 dc {vcp:.4f}",
              ".control", "set num_threads=1",
              f"alter vup dc={corner.vdd}", "alter vupb dc=0", "op",
              "echo \"icp_up = $&i(vcp)\"",
              "alter vup dc=0", f"alter vupb dc={corner.vdd}",
              f"alter vdn dc={corner.vdd}", "alter vdnb dc=0", "op",
              "echo \"icp_dn = $&i(vcp)\"",
              ".endc", ".end"]
    output = sim.run("\n".join(lines), "pump")
    # current into vcp's positive node is the pump's output current
    return sim.figure(output, "icp_up"), -sim.figure(output, "icp_dn")


FILTER_BRANCHES = {("cp", "c1"): "r1", ("c1", "vss"): "c1", ("cp", "vss"): "c2",
                   ("cp", "vctrl"): "r3", ("vctrl", "vss"): "c3"}


def filter_values(corner, deck, sim):
    """R1, C1, C2, R3 and C3 from each device of the filter netlist, simulated alone."""
    devices = device_lines(corner.cells["sacpll_lf"])
    branches = []
    body = []
    for index, (name, nodes, model, params) in enumerate(devices):
        pair = tuple(nodes[:2])
        branch = FILTER_BRANCHES.get(pair) or FILTER_BRANCHES.get(pair[::-1])
        if branch is None:
            raise SimulationError(f"filter device {name} sits between {pair}, outside the known topology")
        if branch[0] == "r" and "res" not in model or branch[0] == "c" and "cap" not in model:
            raise SimulationError(f"filter device {name} ({model}) does not fit branch {branch}")
        branches.append(branch)
        extra = " 0" if len(nodes) > 2 else ""
        body += [f"x{index} a{index} 0{extra} {model} {params}",
                 f"v{index} a{index} 0 dc 1 ac 1"]
    lines = ["filter devices", f".include {corner.header}"] + body + [".control", "set num_threads=1", "op"]
    lines += [f"echo \"dc_{i} = $&i(v{i})\"" for i in range(len(devices))]
    lines += ["ac lin 1 1meg 1meg"]
    lines += [f"let acmag_{i} = abs(i(v{i}))" for i in range(len(devices))]
    lines += [f"echo \"ac_{i} = $&acmag_{i}\"" for i in range(len(devices))]
    lines += [".endc", ".end"]
    output = sim.run("\n".join(lines), "filter")
    values = {"r1": 0.0, "r3": 0.0, "c1": 0.0, "c2": 0.0, "c3": 0.0}
    for i, branch in enumerate(branches):
        if branch[0] == "r":
            values[branch] += abs(sim.figure(output, f"dc_{i}"))
        else:
            values[branch] += sim.figure(output, f"ac_{i}") / (2 * np.pi * 1e6)
    for name in ("r1", "r3"):
        if values[name] <= 0:
            raise SimulationError(f"filter has no {name}")
        values[name] = 1.0 / values[name]
    if min(values.values()) <= 0:
        raise SimulationError(f"filter branch missing: {values}")
    return values


def first_divider_edge(corner, deck, sim, band, vlock):
    """Start-up with the reference held low: first divided edge and the ring's starting frequency."""
    lines = deck.top("loop start", band, "vref ref_src 0 dc 0",
                     "ven en_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)")
    half = corner.vdd / 2
    lines += [f".ic v(xpll.vctrl)={vlock:.4f} v(xpll.cp)={vlock:.4f} v(xpll.c1)={vlock:.4f}",
              ".options method=trap",
              ".control", "set num_threads=1",
              "tran 5p 80n 0 20p",
              f"meas tran tdiv when v(div)={half} rise=1 td=2n",
              f"meas tran tv1 when v(xpll.vco)={half} rise=5",
              f"meas tran tv2 when v(xpll.vco)={half} rise=15",
              "echo \"first_div = $&tdiv\"",
              "echo \"ring_start = $&tv1 $&tv2\"",
              ".endc", ".end"]
    output = sim.run("\n".join(lines), "start")
    tv1, tv2 = sim.figure_pair(output, "ring_start")
    return sim.figure(output, "first_div"), 10.0 / (tv2 - tv1)


def closed_loop(corner, deck, sim, band, vlock, t_first):
    """The whole loop, stepped in segments until the phase error settles."""
    t_ref = t_first + REF_DELAY
    half_period = 0.5 / FREF - 100e-12
    lines = deck.top("closed loop", band,
                     f"vref ref_src 0 pulse(0 {{vdd}} {t_ref:.4e} 100p 100p {half_period:.4e} {1 / FREF:.4e})",
                     "ven en_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)")
    lines += [f".ic v(xpll.vctrl)={vlock:.4f} v(xpll.cp)={vlock:.4f} v(xpll.c1)={vlock:.4f}",
              ".options method=trap", ".end"]
    data_file = corner.folder / "loop.txt"
    vectors = "v(ref_clk) v(div) v(clk_out) i(vdd) v(xpll.vctrl)"
    session = sim.interactive("\n".join(lines), "loop")
    try:
        session.command(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
                         f"save {vectors}"])
        result = None
        for index, stop in enumerate(STOPS):
            if index == 0:
                session.command([f"stop when time > {stop:.4e}", f"tran 5p {STOPS[-1]:.4e} 0 20p"])
            else:
                session.command(["delete all", f"stop when time > {stop:.4e}", "resume"])
            session.command([f"wrdata {data_file} {vectors}"])
            result = judge(corner, data_file)
            sys.stderr.write(f"loop at {stop * 1e6:.1f} us: settled={result['settled']} "
                             f"phase error {result['phase_error_ps']:.1f} ps\n")
            if result["settled"]:
                break
    finally:
        session.close()
    return result


def judge(corner, data_file):
    table = measure.read_wrdata(data_file)
    t = table["time"]
    half = corner.vdd / 2
    ref_edges = measure.rising_edges(t, table["v(ref_clk)"], half)
    div_edges = measure.rising_edges(t, table["v(div)"], half)
    errors = measure.phase_errors(ref_edges, div_edges)
    cycle_times = ref_edges[: len(errors)]
    drift = abs(measure.mean_drift(cycle_times, errors, SETTLE_WINDOW, LAST_CYCLES))
    settled = drift < SETTLE_DRIFT
    last = errors[-LAST_CYCLES:]
    window = (cycle_times[-LAST_CYCLES], cycle_times[-1])
    power = measure.mean_power(t, -table["i(vdd)"], corner.vdd, *window)
    duty = measure.duty_cycle(t, table["v(clk_out)"], half, *window)
    # Locked: every reference edge has a divided edge within half a period
    # (phase_errors refuses a slip), the phase error is inside 1 ns, and it moves
    # by less than 100 ps a microsecond, a frequency error under 100 ppm. Settling
    # to 2 ps is judged apart, for the static phase error.
    locked = abs(np.mean(last)) < LOCK_PHASE and drift < LOCK_DRIFT
    return {"settled": settled,
            "drift_ps": drift * 1e12,
            "locked": int(locked),
            "phase_error_ps": abs(float(np.mean(last))) * 1e12,
            "power_mw": power * 1e3,
            "duty_pct": duty * 100,
            "errors": errors,
            "cycle_times": cycle_times,
            "points": int(t.size),
            "end_time": float(t[-1])}


def step_error(result, params, freq_error0):
    from model.loop import simulate_step
    errors = result["errors"]
    cycles = int(round(STEP_WINDOW * FREF))
    if len(errors) < cycles:
        raise SimulationError("the run is shorter than the step window")
    transistor = errors[:cycles]
    model = simulate_step(params, cycles, transistor[0], freq_error0)
    return float(np.max(np.abs(transistor - model[:cycles])) / abs(transistor[0]) * 100)


def loop_main(args):
    wall = time.time()

    corner = Corner()
    deck = LoopDeck(corner)
    sim = Ngspice(corner.folder)

    band, _, grid, freqs, vlock, kvco = ring_curve(corner, deck, sim)
    icp_up, icp_dn = pump_current(corner, deck, sim, vlock)
    filt = filter_values(corner, deck, sim)
    sys.stderr.write(f"band {band}, vctrl at lock {vlock:.3f} V, Kvco {kvco / 1e6:.0f} MHz/V, "
                     f"Icp up {icp_up * 1e6:.2f} uA down {icp_dn * 1e6:.2f} uA, filter {filt}\n")

    behavioural = [b for b in args.behavioural.split(",") if b]
    if behavioural:
        deck = LoopDeck(corner, behavioural)
        deck.params = {"beh_v_lo": vlock - 0.3, "beh_v_mid": vlock, "beh_v_hi": vlock + 0.3,
                       "beh_f_lo": float(np.interp(vlock - 0.3, grid, freqs)),
                       "beh_f_mid": N * FREF,
                       "beh_f_hi": float(np.interp(vlock + 0.3, grid, freqs)),
                       "beh_n": N, "beh_icp_up": icp_up, "beh_icp_dn": icp_dn}

    t_first, ring_start = first_divider_edge(corner, deck, sim, band, vlock)
    result = closed_loop(corner, deck, sim, band, vlock, t_first)

    from model.loop import LoopParams
    params = LoopParams(icp=0.5 * (icp_up + icp_dn), kvco=kvco, n=N, fref=FREF, **filt)
    error_pct = step_error(result, params, ring_start - N * FREF)

    sys.stderr.write(f"loop bench: {time.time() - wall:.0f} s wall, ngspice CPU {sim.cpu_seconds:.0f} s, "
                     f"{result['points']} time points over {result['end_time'] * 1e9:.0f} ns\n")
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"icp_ua = {params.icp * 1e6:.3f}")
    print(f"locked = {result['locked']}")
    print(f"phase_error_ps = {result['phase_error_ps']:.2f}")
    print(f"step_error_pct = {error_pct:.2f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"duty_pct = {result['duty_pct']:.2f}")
    print(f"settled = {int(result['settled'])}")
    print(f"drift_ps = {result['drift_ps']:.2f}")
    print(f"settle_time_us = {result['end_time'] * 1e6:.2f}")
    print(f"points_per_ns = {result['points'] / (result['end_time'] * 1e9):.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("loop", "model"))
    parser.add_argument("--behavioural", default="",
                        help="blocks to replace by their behavioural models, such as vco,div")
    args = parser.parse_args(argv)
    if args.bench == "model":
        from benches.pll_model import model_main
        return model_main(args)
    return loop_main(args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        sys.stderr.write(f"loop bench failed: {error}\n")
        sys.exit(1)
