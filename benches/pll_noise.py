"""Random jitter at one corner, a model estimate from the ring's ISF and the blocks' .noise."""

import csv
import math
import sys

import numpy as np

from benches.pll_bench import FREF, LOAD, bits
from model import measure
from model import noise
from model.spice import SimulationError

# ISF transient. Kicks go in turn to x1, x2 and x3, and each lands a little later in the
# cycle than the last one on the same node, so every node is sampled over the whole cycle.
NODES = ("x1", "x2", "x3")
PHASES_A_NODE = 12
LINEARITY_KICKS = (0, 9, 18, 27)
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 3
FIRST_KICK = 16e-9
STEPS_A_CYCLE = 200
LINEARITY_LIMIT = 0.15
KICK_LIMIT = 0.03
# The frozen points read the ring's gain 14 to 32 % high at slow. A wrong node, sign or
# ISF scale shows as a factor of 2 or more.
KVCO_CHECK = (0.7, 1.4)

# Frozen-cycle noise
CYCLE_POINTS = 24
NOISE_SWEEP = "dec 4 1e3 1e9"

# Divider edge path: two input inverters and three stages in each of the four cells.
# We take every stage in the path to be as noisy as the last one.
DIVIDER_STAGES = 14

OFFSET_LOW = 1e4
OFFSET_HIGH = 2e7
OFFSET_POINTS = 121
PN_OFFSET = 1e6
CSV_NAME = "phase_noise.csv"


def level(bit):
    return "high" if bit else "low"


def spectrum(sim, output, name, count):
    values = np.array(sim.figure_values(output, name, count))
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise SimulationError(f"{name} holds a noise density that is negative or not a number")
    return values ** 2


def sweep_points():
    words = NOISE_SWEEP.split()
    start, stop, per_decade = float(words[2]), float(words[3]), int(words[1])
    return int(round(math.log10(stop / start) * per_decade)) + 1


# ISF from kicks

def kick_schedule(period):
    """(time, node index, charge, partner) for every kick.

    A large kick repeats the small kick at index partner three cycles later, for the
    linearity check.
    """
    kicks = []
    time = FIRST_KICK
    step = (KICK_SPACING + 1.0 / (len(NODES) * PHASES_A_NODE)) * period
    for index in range(len(NODES) * PHASES_A_NODE):
        kicks.append((time, index % len(NODES), KICK_CHARGE, None))
        if index in LINEARITY_KICKS:
            kicks.append((time + KICK_SPACING * period, index % len(NODES), 2 * KICK_CHARGE, len(kicks) - 1))
            time += KICK_SPACING * period
        time += step
    return kicks


def kick_source(name, node, kicks):
    points = ["0 0"]
    half = 0.5 * KICK_WIDTH
    for time, _, charge, _ in kicks:
        peak = charge / half
        points += [f"{time - half:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + half:.6e} 0"]
    return f"{name} 0 {node} pwl(" + " ".join(points) + ")"


def kick_transient(corner, deck, sim, loop, band, vlock):
    period = 1.0 / (loop.n * loop.fref)
    kicks = kick_schedule(period)
    stop = kicks[-1][0] + (KICK_SPACING + 1) * period
    step = period / STEPS_A_CYCLE
    divide = " ".join(level(b) for b in bits(loop.n - 16, 4))
    lines = deck.preamble("ring kicks for the ISF", ["sacpll_bias", "sacpll_vco", "sacpll_div", "sacpll_buf"])
    lines += ["vring vdd_ring 0 {vdd}",
              "xbias vdd 0 low low c1 ibias_cp ibias_vco sacpll_bias",
              "rhold c1 0 1meg",
              "rcp ibias_cp 0 1k",
              "cwire_ibias ibias_vco 0 20f",
              f"vctrl_src ctrl_src 0 dc {vlock:.5f}",
              "rctrl ctrl_src vctrl 1k",
              "ven en_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)",
              "ren en_src en 1k",
              "xvco vdd_ring 0 vctrl " + " ".join(level(b) for b in bits(band, 3)) + " ibias_vco en vco sacpll_vco",
              "cwire_vco vco 0 10f",
              f"xdiv vdd 0 vco {divide} div div4 sacpll_div",
              "cwire_div div 0 20f",
              "xbuf vdd 0 vco clk_out sacpll_buf",
              f"cload clk_out 0 {LOAD}"]
    for index, node in enumerate(NODES):
        lines.append(kick_source(f"ikick_{node}", f"xvco.{node}", [k for k in kicks if k[1] == index]))
    data_file = corner.folder / "kicks.txt"
    vectors = " ".join(f"v(xvco.{node})" for node in NODES) + " i(vring)"
    lines += [".options method=trap",
              ".control", "set num_threads=1", f"save {vectors}",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              f"wrdata {data_file} {vectors}",
              ".endc", ".end"]
    sim.run("\n".join(lines), "kicks")
    try:
        table = measure.read_wrdata(data_file)
    except (OSError, ValueError) as error:
        raise SimulationError(f"kick transient: {error}")
    return table, kicks


def ring_sensitivity(corner, table, kicks):
    """Phase per charge (rad/C) of each node over the cycle, and the ring's waveform and power."""
    t = table["time"]
    half = corner.vdd / 2
    hysteresis = 0.1 * corner.vdd
    waves = [table[f"v(xvco.{node})"] for node in NODES]
    trains = []
    for wave in waves:
        trains.append(measure.rising_edges(t, wave, half, hysteresis))
        trains.append(measure.falling_edges(t, wave, half, hysteresis))
    reference = trains[0]
    times = np.array([k[0] for k in kicks])
    if reference.size < 4 or reference[-1] < times[-1]:
        raise SimulationError("the ring stopped or never started in the kick transient")
    quiet = reference[(reference > FIRST_KICK - 8e-9) & (reference < FIRST_KICK)]
    if quiet.size < 3:
        raise SimulationError("the ring does not run before the first kick")
    period = float(np.mean(np.diff(quiet)))

    shifts, residual = noise.phase_steps(trains, times)
    per_charge = noise.phase_per_charge(shifts, [k[2] for k in kicks], period)
    phases = noise.kick_phases(times, reference)
    if residual > 0.02 * np.max(np.abs(shifts)):
        raise SimulationError(f"edge fit residual {residual * 1e15:.1f} fs is large against the kick shifts")

    # node sample sets, small kicks only
    regular = [i for i, k in enumerate(kicks) if k[3] is None]
    samples = []
    for index in range(len(NODES)):
        chosen = [i for i in regular if kicks[i][1] == index]
        samples.append((phases[chosen], per_charge[chosen]))

    # linearity, with the small kick's own sample moved to the large kick's phase
    small, large = [], []
    for i, (_, node, _, partner) in enumerate(kicks):
        if partner is None:
            continue
        node_phases, node_values = samples[node]
        moved = (noise.periodic_resample(node_phases, node_values, [phases[i]])[0]
                 - noise.periodic_resample(node_phases, node_values, [phases[partner]])[0])
        small.append(per_charge[partner] + moved)
        large.append(per_charge[i])
    linearity = noise.linearity_error(small, large)
    if linearity > LINEARITY_LIMIT:
        raise SimulationError(f"ISF changes by {linearity * 100:.0f} % of its peak from a {KICK_CHARGE * 1e15:.1f} fC "
                              "kick to twice that, so the kicks are not small")

    # one clean cycle before the kicks, for the frozen points
    start = quiet[-2]
    stop = quiet[-1]
    grid = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    freeze_times = start + grid * (stop - start)
    frozen = np.array([np.interp(freeze_times, t, wave) for wave in waves]).T
    swings = [float(np.ptp(wave[(t >= start) & (t <= stop)])) for wave in waves]

    # ring power over whole cycles
    late = reference[reference > FIRST_KICK]
    window = (late[0], late[-1])
    power = measure.mean_power(t, -table["i(vring)"], corner.vdd, *window)
    return {"period": period, "samples": samples, "grid": grid, "frozen": frozen, "swings": swings,
            "power": power, "linearity": linearity, "residual": residual}


# Frozen-cycle noise of the ring

def ring_noise(corner, deck, sim, band, vlock, ring):
    """Noise current PSDs into every ring node held at each cycle point, and the node capacitances."""
    lines = deck.preamble("ring frozen over its cycle", ["sacpll_bias", "sacpll_vco"])
    lines += ["xbias vdd 0 low low c1 ibias_cp ibias_vco sacpll_bias",
              "rhold c1 0 1meg",
              "rcp ibias_cp 0 1k",
              f"vctrl vctrl 0 dc {vlock:.5f} ac 0",
              "xvco vdd 0 vctrl " + " ".join(level(b) for b in bits(band, 3)) + " ibias_vco high vco sacpll_vco",
              "cwire_vco vco 0 10f"]
    count = len(NODES)
    for index, node in enumerate(NODES):
        lines += [f"vhold{index} xvco.{node} 0 dc {corner.vdd / 2:.4f} ac 0",
                  f"hsense{index} sense{index} 0 vhold{index} 1"]
    pairs = [(k, l) for k in range(count) for l in range(k + 1, count)]
    lines += [".control", "set num_threads=1"]
    for m, point in enumerate(ring["frozen"]):
        lines += [f"alter vhold{k} dc={point[k]:.5f}" for k in range(count)]
        outputs = [(f"s{m}_{k}", f"v(sense{k})") for k in range(count)]
        outputs += [(f"d{m}_{k}{l}", f"v(sense{k},sense{l})") for k, l in pairs]
        for name, output in outputs:
            lines += [f"noise {output} vhold0 {NOISE_SWEEP}", "setplot noise1",
                      f"echo {name} = $&onoise_spectrum"]
            if m == 0 and name == outputs[0][0]:
                lines.append("echo frequency = $&frequency")
            lines.append("destroy all")
        for k in range(count):
            lines += [f"alter @vhold{k}[acmag]=1", "ac lin 1 1e9 1e9", f"let y{k} = -imag(i(vhold{k}))",
                      f"echo c{m}_{k} = $&y{k}", f"alter @vhold{k}[acmag]=0", "destroy all"]
        lines += ["alter @vctrl[acmag]=1", "ac lin 1 1e3 1e3"]
        lines += [f"let g{k} = real(i(vhold{k}))" for k in range(count)]
        lines += [f"echo g{m} = " + " ".join(f"$&g{k}" for k in range(count)), "alter @vctrl[acmag]=0", "destroy all"]
    lines += [".endc", ".end"]
    output = sim.run("\n".join(lines), "ring_noise")

    points = sweep_points()
    spectra, capacitance = [], np.zeros((len(ring["frozen"]), count))
    gains = np.array([sim.figure_values(output, f"g{m}", count) for m in range(len(ring["frozen"]))])
    for m in range(len(ring["frozen"])):
        single = [spectrum(sim, output, f"s{m}_{k}", points) for k in range(count)]
        differences = {(k, l): spectrum(sim, output, f"d{m}_{k}{l}", points) for k, l in pairs}
        spectra.append(noise.cross_spectra(single, differences))
        for k in range(count):
            capacitance[m, k] = sim.figure(output, f"c{m}_{k}") / (2 * math.pi * 1e9)
    if np.any(capacitance <= 0):
        raise SimulationError("a ring node reads no capacitance")
    return noise_frequencies(sim, output), spectra, capacitance, gains


def noise_frequencies(sim, output):
    frequencies = np.array(sim.figure_values(output, "frequency", sweep_points()))
    if np.any(np.diff(frequencies) <= 0):
        raise SimulationError("noise frequencies do not increase")
    return frequencies


# Pump, filter, divider and PFD

def pump_noise(corner, deck, sim, vlock, code):
    """Noise current into cp held at vlock, idle and with both switches on."""
    lines = deck.preamble("pump noise", ["sacpll_bias", "sacpll_cp"])
    trim = " ".join(level(b) for b in bits(code, 7))
    lines += ["xbias vdd 0 low low c1 ibias_cp ibias_vco sacpll_bias",
              "rhold c1 0 1meg",
              "rvco ibias_vco 0 1k",
              "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
              f"xcp vdd 0 up upb dn dnb {trim} ibias_cp cp sacpll_cp",
              f"vcp cp 0 dc {vlock:.5f} ac 0",
              "hsense sense 0 vcp 1",
              ".control", "set num_threads=1",
              f"noise v(sense) vcp {NOISE_SWEEP}", "setplot noise1",
              "echo frequency = $&frequency",
              "echo idle = $&onoise_spectrum", "destroy all",
              f"alter vup dc={corner.vdd}", "alter vupb dc=0", f"alter vdn dc={corner.vdd}", "alter vdnb dc=0",
              f"noise v(sense) vcp {NOISE_SWEEP}", "setplot noise1",
              "echo both_on = $&onoise_spectrum", "destroy all",
              ".endc", ".end"]
    output = sim.run("\n".join(lines), "pump_noise")
    points = sweep_points()
    return (noise_frequencies(sim, output), spectrum(sim, output, "idle", points),
            spectrum(sim, output, "both_on", points))


def filter_noise(corner, deck, sim):
    """Noise voltage on vctrl of the filter alone, the pump taken as an open circuit."""
    lines = deck.preamble("filter noise", ["sacpll_lf"])
    # 1 TOhm gives the floating network a DC path. Its noise is far below the resistors'.
    lines += ["xlf cp c1 vctrl 0 sacpll_lf",
              "rdc cp 0 1e12",
              "iin 0 cp dc 0 ac 1",
              ".control", "set num_threads=1",
              f"noise v(vctrl) iin {NOISE_SWEEP}", "setplot noise1",
              "echo frequency = $&frequency",
              "echo vctrl = $&onoise_spectrum",
              ".endc", ".end"]
    output = sim.run("\n".join(lines), "filter_noise")
    return noise_frequencies(sim, output), spectrum(sim, output, "vctrl", sweep_points())


def divider_noise(corner, deck, sim, loop):
    """Noise current, capacitance and drive of the divider's output held at mid-swing."""
    divide = " ".join(level(b) for b in bits(loop.n - 16, 4))
    lines = deck.preamble("divider output noise", ["sacpll_div", "sacpll_pfd"])
    lines += ["vvco vco 0 dc 0",
              f"xdiv vdd 0 vco {divide} div div4 sacpll_div",
              "cwire_div div 0 20f",
              "xpfd vdd 0 low div high low low up upb dn dnb sacpll_pfd",
              f"vhold div 0 dc {corner.vdd / 2:.4f} ac 0",
              "hsense sense 0 vhold 1",
              ".control", "set num_threads=1",
              "op", "echo drive = $&i(vhold)",
              f"noise v(sense) vhold {NOISE_SWEEP}", "setplot noise1",
              "echo frequency = $&frequency",
              "echo edge = $&onoise_spectrum", "destroy all",
              "alter @vhold[acmag]=1", "ac lin 1 1e9 1e9", "let y = -imag(i(vhold))",
              "echo admittance = $&y",
              ".endc", ".end"]
    output = sim.run("\n".join(lines), "divider_noise")
    frequencies = noise_frequencies(sim, output)
    psd = spectrum(sim, output, "edge", sweep_points())
    drive = abs(sim.figure(output, "drive"))
    capacitance = sim.figure(output, "admittance") / (2 * math.pi * 1e9)
    if capacitance <= 0 or drive <= 0:
        raise SimulationError(f"divider output reads {capacitance:.3g} F and {drive:.3g} A")
    white = float(np.exp(np.interp(math.log(1e9), np.log(frequencies), np.log(psd))))
    # The charging current is the held source's DC current, so the loaded slew is drive / C.
    single = noise.edge_jitter(white, capacitance, drive / capacitance, corner.vdd)
    return {"sigma": single * math.sqrt(DIVIDER_STAGES), "single": single, "psd": white,
            "capacitance": capacitance, "drive": drive}


def pump_on_time(corner, deck, sim, vlock, code):
    """Time both pump switches are on each cycle in lock: the PFD's reset overlap at zero phase error."""
    trim = " ".join(level(b) for b in bits(code, 7))
    period = 1.0 / FREF
    half = 0.5 * period - 100e-12
    source = f"pulse(0 {{vdd}} 2n 100p 100p {half:.4e} {period:.4e})"
    lines = deck.preamble("pump on-time in lock", ["sacpll_bias", "sacpll_pfd", "sacpll_cp"])
    lines += ["xbias vdd 0 low low c1 ibias_cp ibias_vco sacpll_bias",
              "rhold c1 0 1meg",
              "rvco ibias_vco 0 1k",
              f"vref ref_src 0 {source}", "rref ref_src ref 50",
              f"vdiv div_src 0 {source}", "rdiv div_src div 50",
              "xpfd vdd 0 ref div high low low up upb dn dnb sacpll_pfd",
              "cwire_up up 0 4f", "cwire_upb upb 0 4f", "cwire_dn dn 0 4f", "cwire_dnb dnb 0 4f",
              f"xcp vdd 0 up upb dn dnb {trim} ibias_cp cp sacpll_cp",
              f"vcp cp 0 dc {vlock:.5f}",
              ".options method=trap",
              ".control", "set num_threads=1",
              f"tran 5p {2e-9 + 3.5 * period:.4e} 0 50p"]
    for name in ("up", "dn"):
        lines += [f"meas tran {name}_width trig v({name}) val={corner.vdd / 2} rise=3 "
                  f"targ v({name}) val={corner.vdd / 2} fall=3",
                  f"echo {name}_on = $&{name}_width"]
    lines += [".endc", ".end"]
    output = sim.run("\n".join(lines), "pump_on_time")
    widths = [sim.figure(output, "up_on"), sim.figure(output, "dn_on")]
    if min(widths) <= 0 or max(widths) > 0.1 * period:
        raise SimulationError(f"reset pulse widths {widths} are out of reach")
    return float(np.mean(widths))


# Loop

def jitter_figures(corner, deck, sim, loop, band, vlock, code):
    """Random jitter from 10 kHz to 20 MHz at this corner, a model estimate, with its parts by source.

    code is the pump's trim code, the one that calibration chose for loop.

    Writes the phase noise by source to phase_noise.csv in the corner's folder.
    """
    start = sim.cpu_seconds
    f0 = loop.n * loop.fref

    # ring: ISF from the kicks, noise from the frozen cycle
    table, kicks = kick_transient(corner, deck, sim, loop, band, vlock)
    ring = ring_sensitivity(corner, table, kicks)
    ring_frequencies, spectra, capacitance, gains = ring_noise(corner, deck, sim, band, vlock, ring)
    node_capacitance = capacitance.mean(axis=0)
    q_max = node_capacitance * np.array(ring["swings"])
    kick_share = 2 * KICK_CHARGE / q_max.min()
    if kick_share > KICK_LIMIT:
        raise SimulationError(f"the large kick is {kick_share * 100:.1f} % of q_max, not small")
    gammas = np.array([noise.isf_figures(phases, values * q_max[index])
                       for index, (phases, values) in enumerate(ring["samples"])])
    weights = np.array([noise.periodic_resample(phases, values, ring["grid"])
                        for phases, values in ring["samples"]]).T
    weighted = np.array([noise.weighted_psd(matrix, w) for matrix, w in zip(spectra, weights)])
    white, flicker = noise.ring_rate_noise(weighted, ring_frequencies, f0)

    # The same weights applied to the frozen currents' response to vctrl must give the
    # ring's gain back. This checks the ISF, its sign and the frozen points together.
    kvco_isf = noise.frozen_gain(weights, gains)
    kvco_ratio = kvco_isf / loop.kvco
    if not KVCO_CHECK[0] < kvco_ratio < KVCO_CHECK[1]:
        raise SimulationError(f"the ISF and frozen cycle give Kvco {kvco_isf / 1e6:.0f} MHz/V against "
                              f"{loop.kvco / 1e6:.0f} MHz/V from the ring's curve")

    offsets = np.geomspace(OFFSET_LOW, OFFSET_HIGH, OFFSET_POINTS)
    ring_free = noise.ring_phase_noise(offsets, white, ring_frequencies, flicker)
    pn_1mhz = float(noise.dbc(noise.ring_phase_noise([PN_OFFSET], white, ring_frequencies, flicker))[0])
    fom = noise.figure_of_merit(pn_1mhz, 1.0 / ring["period"], PN_OFFSET, ring["power"])

    # pump, filter and divider
    pump_frequencies, idle, both_on = pump_noise(corner, deck, sim, vlock, code)
    on_time = pump_on_time(corner, deck, sim, vlock, code)
    # In lock both branches drive cp only during the reset overlap, so their noise
    # counts for that share of the reference period.
    duty = on_time * loop.fref
    pump_psd = noise.log_interp(offsets, pump_frequencies, idle + duty * both_on)
    filter_frequencies, vctrl_psd = filter_noise(corner, deck, sim)
    divider = divider_noise(corner, deck, sim, loop)

    # shaped by the sampled loop
    closed, error = noise.loop_responses(loop, offsets)
    parts = {"ring": noise.ring_in_loop(ring_free, error),
             "pump": noise.pump_in_loop(pump_psd, loop.icp, loop.n, closed),
             "filter": noise.vctrl_in_loop(noise.log_interp(offsets, filter_frequencies, vctrl_psd),
                                           loop.kvco, offsets, error),
             "divider": noise.divider_in_loop(divider["sigma"], loop.fref, f0, closed)}
    total = sum(parts.values())
    write_csv(corner.folder / CSV_NAME, offsets, ring_free, parts, total)

    jitter = {name: noise.rms_jitter(offsets, part, f0, OFFSET_LOW, OFFSET_HIGH) * 1e12
              for name, part in parts.items()}
    figures = {"jitter_ps": noise.rms_jitter(offsets, total, f0, OFFSET_LOW, OFFSET_HIGH) * 1e12,
               "jitter_ring_ps": jitter["ring"],
               "jitter_pump_ps": jitter["pump"],
               "jitter_filter_ps": jitter["filter"],
               "jitter_div_ps": jitter["divider"],
               "ring_pn_1mhz_dbc": pn_1mhz,
               "ring_fom_db": fom,
               "ring_power_mw": ring["power"] * 1e3,
               "ring_gamma_rms": float(gammas[:, 0].mean()),
               "ring_gamma_dc": float(gammas[:, 1].mean()),
               "isf_linearity_pct": ring["linearity"] * 100,
               "ring_kvco_isf_ratio": kvco_ratio,
               "pump_on_ps": on_time * 1e12,
               "pump_noise_code": float(code),
               "divider_edge_fs": divider["single"] * 1e15,
               "noise_cpu_s": sim.cpu_seconds - start}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite")
    sys.stderr.write("noise estimate: Gamma_rms " + " ".join(f"{g:.3f}" for g in gammas[:, 0])
                     + ", Gamma_dc " + " ".join(f"{g:.3f}" for g in gammas[:, 1])
                     + f", node C {' '.join(f'{c * 1e15:.1f}' for c in node_capacitance)} fF"
                     + f", edge fit residual {ring['residual'] * 1e15:.1f} fs"
                     + f", pump code {code}, divider C {divider['capacitance'] * 1e15:.1f} fF"
                     + f" drive {divider['drive'] * 1e6:.0f} uA\n")
    return figures


def write_csv(path, offsets, ring_free, parts, total):
    with open(path, "w", newline="") as handle:
        handle.write("# phase noise by source in dBc/Hz, a model estimate written by benches/pll_noise.py\n")
        writer = csv.writer(handle)
        names = list(parts)
        writer.writerow(["offset_hz", "ring_free"] + names + ["total"])
        for i, offset in enumerate(offsets):
            row = [ring_free[i]] + [parts[name][i] for name in names] + [total[i]]
            writer.writerow([f"{offset:.6e}"] + [f"{value:.3f}" for value in noise.dbc(row)])
