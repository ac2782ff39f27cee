# Mismatch sweep

`make sweep-mismatch` varies the kit's device mismatch over fixed seeds at the
typical corner, in three parts. The pump bench runs through signoff with 100
samples (`--samples 100`), where sample k is the typical corner with the
kit's mismatch switched on and ngspice seed k. The loop bench and the spur
bench have no sampled row, so `python -m benches.sweeps seeds` gives each seed
a run folder with the typical run's cells and its header changed in exactly
those two lines, as signoff writes a sample's header, and runs the bench's
command on it with signoff's ngspice init. The loop part takes five seeds and
the spur part twenty.

All runs below were made on 2026-12-21 (UTC) on the working tree at commit
b2e140e with uncommitted changes in progress, on the shared 8-core machine
with other simulations running. The pump in every part is its extracted
layout: each run folder's cells include
`build/extracted/sacpll_cp.merged.spice` (Magic, 230 parasitic capacitors,
2.89 pF in all), and signoff lists only the other blocks as schematics. The
extraction holds capacitance only, so the pump's DC currents are those of its
schematic devices.

## Pump

`make sweep-mismatch-pump SWEEP_JOBS=1` ran at 02:47 to 02:53 and took 350 s
of CPU (user and system, signoff and ngspice). The figure is the largest
up/down mismatch over cp from 0.5 to 1.2 V at codes 16, 30 and 127, against
the specification's 3 % at most.

| Run | Mismatch (%) |
|---|---|
| Nominal, no mismatch | 0.139 |
| 100 seeds, least | 0.116 |
| 100 seeds, median | 0.393 |
| 100 seeds, mean | 0.505 |
| 100 seeds, standard deviation | 0.328 |
| 100 seeds, largest (seed 96) | 1.646 |
| Seeds 1 to 20, largest (the sign-off row's samples) | 1.087 |

Every seed meets the limit. The five largest are seeds 96 (1.646 %), 88
(1.480 %), 34 (1.431 %), 38 (1.264 %) and 73 (1.259 %), and nine seeds of the
100 read over 1 %.

## Loop

The loop part ran at 03:22 to 04:31 with `python -m benches.sweeps seeds
--run-folder build/sweep_n/bench/spec/model/typical --out
build/sweep_mismatch/loop --seeds 1-3 --jobs 1 --figure phase_error_ps --
.venv/bin/python -m benches.pll_bench loop`, and the same for seeds 4 and 5.
It took the header and cells of the N sweep's typical model bench run, which
are the typical corner's and hold every block, in place of the target's own
nominal loop bench run, to save that run's CPU. The figure is the settling
run's static phase error (behavioural ring and divider fitted at the corner,
detector, pump, filter and bias on transistors), against the specification's
80 ps at most. The nominal loop bench reads 32.5 ps (`runs/loop.md`).

| Seed | Result | Static phase error (ps) | ngspice CPU (s) |
|---|---|---|---|
| 1 | stopped: the whole loop's ring runs +5.30 % off its curve | | |
| 2 | stopped: ring +3.79 % off its curve | | |
| 3 | stopped: ring -5.62 % off its curve | | |
| 4 | locked, settled at 5.5 us; ring +1.97 % off its curve, step error 6.75 %, power 4.61 mW | 38.8 | 2358 |
| 5 | stopped: ring +2.40 % off its curve | | |

Seeds 1 to 3 took 661 s of CPU together and seeds 4 and 5 took 2584 s (user
and system, the runner and its benches). Four of the five seeds gave no phase
error. Seeds 1, 2, 3 and 5 stop on
the bench's own check that the whole loop's ring runs within 2 % of the curve
that the ring deck measured. Under mismatch that check compares two
different draws. Every ngspice run draws the kit's mismatch afresh for each
device in netlist order, so the ring in the curve deck and the ring in the
whole loop's start-up deck are different samples, which here differ by 2 to
6 %. The one seed that passed (seed 4) reads 38.8 ps, 6.3 ps above the
nominal run and well inside the limit. A first pass at 02:53, run without
signoff's ngspice init, stopped on the same check at seeds 1 and 2 (-2.50 and
+2.65 %) and was discarded. The loop bench with the extracted pump took 2358 s of
ngspice CPU for that seed, five times its schematic-pump figure in
`runs/ci.md`.

## Spur

The spur bench (`benches/pll_spur.py`) was listed in `signoff/sacpll.toml` by
02:46. Its part ran at 03:34 to 04:33 in the same way, on the same run
folder, with seeds 1 to 10 and 11 to 20 in two runners of one job each. The
spur bench fits the ring and divider with the loop bench's decks and stops
on the same 2 % check, and a seed draws the same mismatch in those decks as
in the loop part. The figure is the reference spur in the loop closed around
the behavioural ring and divider (detector, pump, filter and bias on
transistors), against the specification's -35 dBc at most.

| Seed | Result | Spur (dBc) |
|---|---|---|
| 1 | stopped: ring +5.30 % off its curve | |
| 2 | stopped: ring +3.79 % off its curve | |
| 3 | stopped: ring -5.62 % off its curve | |
| 4 | ran; ring +1.97 % off its curve, dead-zone gain ratio 1.159 | -88.7 |
| 5 | stopped: ring +2.40 % off its curve | |
| 6 | stopped: ring -2.80 % off its curve | |
| 7 | stopped: ring +4.10 % off its curve | |
| 8 | stopped: ring -5.00 % off its curve | |
| 9 | stopped: ring +7.60 % off its curve | |
| 10 | not finished, stopped at 04:33 | |
| 11 | stopped: ring +4.38 % off its curve | |
| 12 | stopped: ring -6.40 % off its curve | |
| 13 | stopped: ring -5.82 % off its curve | |
| 14 | stopped: ring -4.14 % off its curve | |
| 15 | stopped: ring +4.67 % off its curve | |
| 16 | stopped: ring -3.10 % off its curve | |
| 17 | stopped: ring +6.06 % off its curve | |
| 18 | stopped: ring -3.82 % off its curve | |
| 19 | not finished, stopped at 04:33 | |
| 20 | not finished, stopped at 04:33 | |

Only seed 4 gave a spur figure, -88.7 dBc, far inside the limit (992 s of
ngspice CPU). The same run printed the dead-zone gain ratio at 1.159, outside
the dead_zone row's 0.9 to 1.1. This sweep made no nominal spur run to set
it against. Every other seed that finished stopped on the ring check, with the same
ring scale as the loop part at seeds 1 to 5. Seeds 10, 19 and 20 were still
in their ring decks when the runs were stopped at 04:33. The runner of seeds
1 to 10 took 3120 s of CPU (user and system).

## What is not done

The loop part has one figure of five seeds and the spur part one of the
seventeen seeds that finished.
Both benches need their ring decks and their loop decks to see the same
mismatch draw before a seed count means anything, for example by building
every deck of a seed from the same full netlist in the same order, or by
fitting the ring in the loop deck itself.
