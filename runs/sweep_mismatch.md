# Mismatch sweep

`make sweep-mismatch` varies the kit's device mismatch over fixed seeds at the
typical corner, in three parts. The pump bench runs through signoff with 100
samples (`--samples 100`), where sample k is the typical corner with the
kit's mismatch switched on and ngspice seed k. The loop bench and the spur
bench have no sampled row, so `python -m benches.sweeps seeds` gives each
seed a run folder laid out as signoff's, with the cells and init of a nominal
typical spur run and its header changed in exactly two lines
(`MC_MM_SWITCH=1` and `.option seed=k`), as signoff writes a sample's header,
and runs the bench's command on it. The loop part takes five seeds and the
spur part twenty. Every seed is a make target of its own, so that
`SWEEP_JOBS` seeds of both benches run at once, and each writes its exit code
and CPU time to `status` beside its figures and log.

## Sweep of commit 3a44ecd

`make -o .venv/stamp sweep-mismatch SWEEP_JOBS=6` ran in a clean worktree of
commit 3a44ecd (the two-stage idle follower and the redrawn pump, the spur
bench's cap from the loop's tail with its settled criterion, and the band
from calibration's band search in the loop and spur benches) on 2026-12-21.
The pump part ran from 15:23 to 15:26 UTC. The seeds part stopped at once,
because the sub-make wanted to rebuild the virtual environment that
`-o .venv/stamp` had left alone, and was started again as `make -o
.venv/stamp sweep-mismatch-seeds SWEEP_JOBS=6` after the stamp was touched.
It ran from 15:29 to 16:26 UTC, beside a sign-off run for most of that time,
at a load of 6 to 10 on 8 cores, and exited 0. The loop seeds took 4073 s
and the spur seeds 10305 s of CPU (each seed's `status`). The pump is
Magic's extraction with the fingers joined (241 parasitic capacitors,
3.51 pF). The nominal spur run that gives every seed its header and cells
read -100.73 dBc and a dead-zone ratio of 1.068 at typical, band 4, with the
ripple read at cycles 72 to 87, as the sign-off run of 0ed71e4 did.

| Part | Seeds | Least | Median | Largest | Limit | Nominal |
|---|---|---|---|---|---|---|
| Pump mismatch (%) | 100 | 0.105 | 0.453 | 1.277 (seed 77) | at most 3 | 0.122 |
| Static phase error (ps) | 5 | 9.93 | 32.74 | 53.49 (seed 5) | at most 80 | 26.66 |
| Spur (dBc) | 20 | -123.47 | -97.62 | -89.79 (seed 11) | at most -35 | -100.73 |
| Dead-zone gain ratio | 20 | 1.0556 | 1.0699 | 1.0889 (seed 19) | 0.9 to 1.1 | 1.068 |

The pump's 100 seeds have a mean of 0.485 % and a standard deviation of
0.291 %, six seeds read over 1 %, and seeds 1 to 20 are the sign-off row's
samples (1.12 % at most, seed 6). The loop's seeds:

| Seed | Band | vctrl at lock (V) | Kvco (MHz/V) | Ring off its curve (%) | Static phase error (ps) | Settled at (us) | Drift, last 1 us (ps) | Step error (%) | Locked, 25 ring cycles in all 20 | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 4 | 0.767 | 454 | -0.031 | 9.93 | 5.0 | 1.59 | 5.51 | yes | 4.636 | 827 |
| 2 | 3 | 0.896 | 433 | -0.025 | 32.74 | 5.0 | 1.72 | 5.38 | yes | 4.816 | 809 |
| 3 | 4 | 0.760 | 457 | -0.042 | 31.97 | 5.0 | 1.60 | 5.68 | yes | 4.648 | 842 |
| 4 | 4 | 0.738 | 446 | -0.035 | 33.51 | 5.0 | 1.23 | 5.97 | yes | 4.648 | 791 |
| 5 | 3 | 0.922 | 421 | -0.039 | 53.49 | 5.0 | 1.12 | 5.88 | yes | 4.814 | 804 |

Every loop seed locked, counted exactly 25 ring cycles in every divided cycle
of its transistor runs and settled by 5 us. The spur's seeds:

| Seed | Band | vctrl at lock (V) | Kvco (MHz/V) | Ring off its curve (%) | Spur (dBc) | Read at cycles | Dead-zone gain ratio | Phase error in the spur run (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 4 | 0.7670 | 454.0 | -0.031 | -96.89 | 64 to 79 | 1.0694 | -10.39 | 578 |
| 2 | 3 | 0.8965 | 433.0 | -0.025 | -99.53 | 72 to 87 | 1.0633 | -33.64 | 541 |
| 3 | 4 | 0.7601 | 457.1 | -0.042 | -99.27 | 80 to 95 | 1.0662 | -32.55 | 574 |
| 4 | 4 | 0.7379 | 445.7 | -0.035 | -97.07 | 56 to 71 | 1.0809 | -34.78 | 453 |
| 5 | 3 | 0.9219 | 421.3 | -0.039 | -94.85 | 72 to 87 | 1.0736 | -55.65 | 523 |
| 6 | 4 | 0.7526 | 466.1 | -0.039 | -97.18 | 64 to 79 | 1.0556 | -27.01 | 509 |
| 7 | 4 | 0.9221 | 455.4 | -0.026 | -93.49 | 72 to 87 | 1.0597 | -41.15 | 536 |
| 8 | 4 | 0.8328 | 462.0 | -0.021 | -100.80 | 16 to 31 | 1.0631 | -46.78 | 332 |
| 9 | 4 | 0.7491 | 450.3 | -0.039 | -100.71 | 72 to 87 | 1.0596 | -28.14 | 575 |
| 10 | 4 | 0.8041 | 454.7 | -0.029 | -115.80 | 96 to 111 | 1.0566 | -22.95 | 658 |
| 11 | 3 | 0.9426 | 424.6 | -0.040 | -89.79 | 64 to 79 | 1.0631 | -30.93 | 556 |
| 12 | 4 | 0.8368 | 455.1 | -0.026 | -123.47 | 112 to 127 | 1.0656 | -13.23 | 693 |
| 13 | 4 | 0.7961 | 458.1 | -0.037 | -100.12 | 48 to 63 | 1.0816 | -39.45 | 434 |
| 14 | 3 | 0.9254 | 421.6 | -0.040 | -94.26 | 72 to 87 | 1.0713 | -49.76 | 523 |
| 15 | 3 | 0.9199 | 431.3 | -0.037 | -93.34 | 64 to 79 | 1.0725 | -58.17 | 480 |
| 16 | 4 | 0.8623 | 465.4 | -0.032 | -99.65 | 48 to 63 | 1.0765 | -29.57 | 389 |
| 17 | 4 | 0.7289 | 461.8 | -0.036 | -93.52 | 64 to 79 | 1.0728 | -23.11 | 492 |
| 18 | 4 | 0.9256 | 455.3 | -0.030 | -91.65 | 64 to 79 | 1.0734 | -69.88 | 471 |
| 19 | 3 | 0.8842 | 431.3 | -0.038 | -98.05 | 56 to 71 | 1.0889 | -36.89 | 462 |
| 20 | 4 | 0.7521 | 445.7 | -0.034 | -99.48 | 80 to 95 | 1.0755 | -34.31 | 526 |

Every spur seed gave a figure this time, at least 54 dB inside the -35 dBc
limit, and every dead-zone ratio is inside 0.9 to 1.1. Note that seed k here
is not the chip of seed k in the sweep of e513a60: the redrawn pump has more
devices, and every device drawn after it (the filter, ring, buffer and
divider) takes other values from the same seed. Seeds 5 and 18 of that sweep,
which had stopped on the earlier 64-cycle cap, were therefore run again with
the new spur bench on a copy of the pump as drawn on e513a60
(`make -o .venv/stamp SWEEP_MISMATCH=... seed5/status seed18/status`, with a
nominal folder whose cells include that copy). Seed 5 repeated the earlier
record's falling blocks exactly (3.365 and 3.133 uV at cycles 48 to 63), so
it was the same chip, and went on to settle at cycle 87 at -96.16 dBc
(band 3). Seed 18 read -95.52 dBc, settled at cycle 87, in band 4, where its
vmid frequencies (951.23 and 1054.08 MHz) count 95 and 105 against a target
of 100 and the band search keeps band 4, while nearest-log frequency would
have picked band 3 as the earlier record most likely did. They took 407 and
404 s of CPU. Loop and spur seed k of this sweep lock in the same band at
the same vctrl and ring gain.

## Sweep of commit e513a60

`make -o .venv/stamp sweep-mismatch SWEEP_JOBS=3` ran in a clean worktree of
commit e513a60 (the filter sized for the slow tail, the widened detector, the
pump with 6 and 4 um switches and 2 pF on idle, the 128-cycle lock detector)
from 09:43 to 11:30 UTC on 2026-12-21, beside a sign-off run and the
whole loop on transistors, at a load of 12 to 15 on 8 cores. The loop seeds took 4186 s and the spur
seeds 8269 s of CPU (each seed's `status`), and the target exited 2 because
two spur seeds failed. The pump is Magic's extraction with the fingers joined
(229 parasitic capacitors, 3.16 pF). The nominal spur run that gives every
seed its header and cells read -99.85 dBc and a dead-zone ratio of 1.051 at
typical, as the sign-off run did.

| Part | Seeds | Least | Median | Largest | Limit | Nominal |
|---|---|---|---|---|---|---|
| Pump mismatch (%) | 100 | 0.138 | 0.460 | 1.423 (seed 7) | at most 3 | 0.122 |
| Static phase error (ps) | 5 | 23.59 | 40.84 | 55.72 (seed 5) | at most 80 | 34.46 |
| Spur (dBc) | 20 (18 gave a figure) | -118.01 | -98.49 | -90.67 (seed 8) | at most -35 | -99.85 |
| Dead-zone gain ratio | 20 (18 gave a figure) | 1.0409 | 1.0530 | 1.0642 | 0.9 to 1.1 | 1.051 |

The pump's 100 seeds have a mean of 0.540 % and a standard deviation of
0.312 %, and its seeds 1 to 20 are the sign-off row's samples (1.42 % at
most). The loop's seeds:

| Seed | Band | vctrl at lock (V) | Kvco (MHz/V) | Ring off its curve (%) | Static phase error (ps) | Settled at (us) | Drift, last 1 us (ps) | Step error (%) | Locked, 25 ring cycles in all 20 | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 3 | 0.899 | 433 | -0.042 | 34.25 | 5.0 | 1.61 | 5.43 | yes | 4.77 | 877 |
| 2 | 4 | 0.734 | 449 | -0.039 | 23.59 | 5.0 | 1.86 | 5.41 | yes | 4.62 | 846 |
| 3 | 4 | 0.806 | 474 | -0.031 | 40.84 | 5.5 | 0.79 | 5.86 | yes | 4.63 | 867 |
| 4 | 4 | 0.815 | 457 | -0.032 | 46.89 | 5.5 | 1.25 | 5.61 | yes | 4.64 | 797 |
| 5 | 3 | 0.915 | 428 | -0.040 | 55.72 | 5.0 | 1.58 | 5.74 | yes | 4.78 | 799 |

Every loop seed locked, counted exactly 25 ring cycles in every divided cycle
of its transistor runs and settled by the 6 us cap. Seeds 1 and 5 lock in
band 3 at 0.90 and 0.92 V, and seed 5 reads the largest error, 30 % inside
the limit. The spur's seeds:

| Seed | Band | vctrl at lock (V) | Kvco (MHz/V) | Ring off its curve (%) | Spur (dBc) | Dead-zone gain ratio | Phase error in the spur run (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | 3 | 0.8992 | 433.0 | -0.042 | -98.02 | 1.0538 | -35.40 | 494 |
| 2 | 4 | 0.7337 | 448.6 | -0.039 | -92.71 | 1.0525 | -23.64 | 489 |
| 3 | 4 | 0.8062 | 474.0 | -0.031 | -104.80 | 1.0495 | -40.75 | 328 |
| 4 | 4 | 0.8148 | 457.1 | -0.032 | -110.28 | 1.0614 | -46.81 | 356 |
| 5 | | | | | failed: the ripple still fell at the bench's 64-cycle cap | | | |
| 6 | 4 | 0.8576 | 465.0 | -0.041 | -97.52 | 1.0446 | -53.72 | 358 |
| 7 | 4 | 0.8144 | 457.8 | -0.046 | -118.01 | 1.0507 | -37.56 | 368 |
| 8 | 3 | 0.9296 | 426.3 | -0.040 | -90.67 | 1.0474 | -70.92 | 600 |
| 9 | 4 | 0.7433 | 455.5 | -0.036 | -99.67 | 1.0535 | -45.48 | 586 |
| 10 | 4 | 0.8043 | 464.9 | -0.038 | -102.31 | 1.0409 | -31.57 | 359 |
| 11 | 4 | 0.8341 | 467.0 | -0.025 | -100.25 | 1.0562 | -36.52 | 330 |
| 12 | 4 | 0.7842 | 460.9 | -0.037 | -98.96 | 1.0517 | -19.03 | 329 |
| 13 | 4 | 0.7659 | 456.0 | -0.039 | -95.54 | 1.0574 | -33.95 | 391 |
| 14 | 4 | 0.8679 | 459.4 | -0.028 | -96.47 | 1.0545 | -44.93 | 319 |
| 15 | 4 | 0.8021 | 462.5 | -0.035 | -106.96 | 1.0446 | -38.98 | 314 |
| 16 | 3 | 0.9003 | 429.1 | -0.033 | -94.67 | 1.0560 | -48.12 | 474 |
| 17 | 4 | 0.8557 | 464.4 | -0.039 | -102.49 | 1.0483 | -39.35 | 348 |
| 18 | | | | | failed: the ripple still fell at the bench's 64-cycle cap | | | |
| 19 | 4 | 0.7262 | 458.2 | -0.033 | -93.87 | 1.0575 | -23.07 | 429 |
| 20 | 3 | 0.8718 | 420.0 | -0.049 | -95.11 | 1.0642 | -58.40 | 377 |

Spur seeds 5 and 18 failed. The spur run reads the ripple once two blocks of
8 cycles agree within 3 % or 0.2 uV, and it stops at 64 cycles. At both
seeds the ripple was still falling there (3.37 to 3.13 uV at seed 5 and 5.67
to 5.38 uV at seed 18) while the phase error moved by 0.1 to 0.3 ps a
block. The smaller C1 of this design leaves a longer tail: the
nominal run at typical read its ripple at cycles 40 to 55, close to the
cap, against 16 to 31 with the first filter. The two seeds stay in the
record as failures, and the bench's cap is on the pending list
(`spur_settling_cap`). Every seed that gave a figure meets the -35 dBc limit
by 55 dB or more and the dead-zone row's 0.9 to 1.1. Loop and spur seed k
lock in the same band at the same vctrl and ring gain, as on the earlier
design.

## One chip per seed

The kit draws mismatch in `.param` and `.model` lines of its device
subcircuits with `AGAUSS`, and ngspice evaluates them once per device
instance, in the order of the flattened netlist, from the seed in the header.
Every deck starts again from that seed. Five small decks were run at seed 3,
each with three kit transistors probed at a fixed bias, to see what sets a
device's draw:

| Ahead of the probed transistors | Drain current of the first (uA) |
|---|---|
| three kit transistors | -2.63616 |
| the same three, and two more transistors after the probed ones | -2.63616 |
| the same three inside a subcircuit, defined ahead of its instance | -2.63616 |
| three transistors of the other polarity | -2.63616 |
| nothing | -4.27341 |

A device therefore gets the same draw in two decks when the devices ahead of
it draw alike, whatever they are and wherever they are defined. `reset` after
`alterparam` draws the same values again, so the band scan's eight runs in
one deck see one chip. A stand-in subcircuit with nothing but an unused
`AGAUSS` parameter draws nothing, and one that uses it draws a quarter of
what a kit transistor draws, so counting draws is not a safe way to fill a
gap.

The loop and spur benches built each deck with only the blocks it needs,
in an order of its own. The ring in the curve deck (bias, ring, divider
input, buffer) and the ring in the whole loop's start-up deck (bias,
detector, pump, filter, ring, divider, buffer) were two different samples,
and the benches' check that the whole loop's ring runs within 2 % of its
curve stopped most seeds. Under mismatch the benches now list their blocks
in one order in every deck: bias, detector, pump, filter, ring, buffer,
divider (`DRAW_ORDER` in `benches/pll_bench.py`). A block that a deck leaves
out ahead of one it uses is placed idle, every pin on ground, so that its
devices draw but do not move. The divider's input buffer in the curve decks is
the first four devices of the divider, which is last. Decks that already
follow the order, such as the settling run's (bias, detector, pump, filter,
then the behavioural block), are unchanged. With mismatch off nothing is
reordered. To show it, the benches were run with ngspice replaced by the
outputs of recorded runs (a replay script outside the project). On an
earlier nominal typical loop run, the loop bench of commit 050e5a1 and the
changed one built the same ten decks byte for byte and printed the same
figures. On the nominal spur run below, which the bench of 050e5a1 made, the
changed spur bench built exactly that run's seven decks and printed its
figures.

The whole loop's ring now runs within a few hundredths of a percent of its
curve at every seed, as it does nominally. The table gives the loop part's
seeds that stopped before (the earlier record of this sweep), and the spur
part's 20 seeds read 0.006 to 0.031 % under the curve.

| Seed | Ring off its curve, before (%) | Ring off its curve, now (%) |
|---|---|---|
| nominal, no mismatch | -0.027 | -0.027 |
| 1 | +5.30 | -0.021 |
| 2 | +3.79 | -0.022 |
| 3 | -5.62 | -0.019 |
| 5 | +2.40 | -0.008 |

## Earlier design, commit 050e5a1

The runs in this section were made on 2026-12-21 (UTC) on commit 050e5a1 with the
uncommitted changes to `benches/pll_bench.py`, `benches/pll_spur.py`,
`benches/sweeps.py`, `tests/test_sweeps.py` and the `Makefile` that this
record describes, on the shared 8-core machine with other simulations
running. That commit has the first filter, detector and pump, so these
figures are the earlier design's. The pump in every part is its extracted layout
(`build/extracted/sacpll_cp.merged.spice`, Magic, 230 parasitic capacitors,
2.89 pF in all). The extraction holds capacitance only, so the pump's DC
currents are those of its schematic devices.

The nominal spur run (`signoff sim signoff/sacpll.toml spur --corner typical
--out build/sweep_mismatch/spur/bench`, the rule for its `cells.spice`) ran at
07:12, before the changes, and gives the header and cells of every loop and
spur seed. Its decks are those that the changed bench builds. It read
-90.37 dBc, a ring 0.027 % under its curve and a dead-zone gain ratio of
1.2566, in 257 s of ngspice CPU. Then `make -o .venv/stamp sweep-mismatch
SWEEP_JOBS=3` ran from 07:20 to 08:32 and took 11139 s of CPU (user and
system, make and everything below it). `-o .venv/stamp` leaves the existing
virtual environment as it is. The loop part was then taken on to 20 seeds
(below), for 21342 s of CPU in all. After the runs, `in_draw_order` was
tidied (one expression and a blank line), and the changed benches, replayed
on seed 4's outputs, built that seed's seventeen decks of both parts byte for
byte again.

### Pump, commit 050e5a1

The figure is the largest up/down mismatch over cp from 0.5 to 1.2 V at codes
16, 30 and 127, against the specification's 3 % at most.

| Run | Mismatch (%) |
|---|---|
| Nominal, no mismatch | 0.139 |
| 100 seeds, least | 0.116 |
| 100 seeds, median | 0.393 |
| 100 seeds, mean | 0.505 |
| 100 seeds, standard deviation | 0.328 |
| 100 seeds, largest (seed 96) | 1.646 |
| Seeds 1 to 20, largest (the sign-off row's samples) | 1.087 |

Every seed meets the limit, and the figures repeat the earlier run of the
same bench exactly. The five largest are seeds 96 (1.646 %), 88 (1.480 %), 34
(1.431 %), 38 (1.264 %) and 73 (1.259 %), and nine seeds of the 100 read
over 1 %.

### Loop, commit 050e5a1

The figure is the settling run's static phase error (detector, pump, filter
and bias on transistors, ring and divider as the behavioural block fitted to
the seed's own ring), against the specification's 80 ps at most. Every seed
also ran the ten transistor cycles leading and lagging. The nominal loop
bench with the extracted pump read 29.95 ps at typical (`runs/loop.md`).

`make sweep-mismatch` ran seeds 1 to 5. Seed 4 came within 10 % of the
limit, so the part was taken on to 20 seeds with `make -o .venv/stamp
sweep-mismatch-loop LOOP_SEEDS=14 SWEEP_JOBS=3` (08:36 to 09:09, 5755 s of
CPU) and then `LOOP_SEEDS=20` (09:12 to 09:37, 4448 s of CPU). Both ran only
the seeds without a `status`, on the same code and nominal run. The CPU
column is the bench and its simulations, from each seed's `status`.

| Seed | Band | vctrl at lock (V) | Kvco (MHz/V) | Icp up, down (uA) | Ring off its curve (%) | Static phase error (ps) | Settled at (us) | Step error (%) | Locked, 25 ring cycles in all 20 | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 4 | 0.777 | 460 | 36.20, 36.48 | -0.021 | 14.27 | 6.0 | 6.61 | yes | 4.59 | 908 |
| 2 | 4 | 0.756 | 458 | 38.50, 38.39 | -0.022 | 43.02 | 5.5 | 7.73 | yes | 4.61 | 926 |
| 3 | 4 | 0.754 | 458 | 38.06, 38.21 | -0.019 | 8.88 | 5.5 | 5.53 | yes | 4.60 | 902 |
| 4 | 3 | 0.932 | 429 | 38.27, 38.43 | -0.031 | 72.36 | 6.0 | 10.69 | yes | 4.77 | 906 |
| 5 | 4 | 0.799 | 463 | 39.39, 39.56 | -0.008 | 8.08 | 5.5 | 6.26 | yes | 4.63 | 852 |
| 6 | 4 | 0.720 | 445 | 38.00, 38.05 | -0.024 | 21.35 | 5.5 | 5.94 | yes | 4.59 | 591 |
| 7 | 4 | 0.725 | 458 | 37.78, 37.82 | -0.010 | 19.74 | 5.5 | 5.73 | yes | 4.58 | 565 |
| 8 | 4 | 0.856 | 462 | 37.98, 37.74 | -0.018 | 41.32 | 5.5 | 8.48 | yes | 4.65 | 607 |
| 9 | 4 | 0.741 | 453 | 37.17, 37.20 | -0.021 | 23.49 | 5.5 | 5.72 | yes | 4.59 | 672 |
| 10 | 3 | 0.903 | 428 | 37.68, 37.71 | -0.027 | 41.15 | 6.0 | 8.62 | yes | 4.77 | 679 |
| 11 | 4 | 0.775 | 458 | 38.60, 38.57 | -0.011 | 19.19 | 5.5 | 6.39 | yes | 4.62 | 657 |
| 12 | 4 | 0.884 | 468 | 37.30, 37.60 | -0.015 | 32.98 | 5.5 | 8.08 | yes | 4.65 | 648 |
| 13 | 4 | 0.788 | 450 | 38.56, 38.57 | -0.021 | 27.38 | 5.5 | 7.11 | yes | 4.62 | 681 |
| 14 | 4 | 0.771 | 466 | 37.73, 37.76 | -0.019 | 34.85 | 5.5 | 6.99 | yes | 4.61 | 635 |
| 15 | 4 | 0.747 | 456 | 39.18, 39.10 | -0.020 | 10.57 | 5.5 | 5.57 | yes | 4.60 | 756 |
| 16 | 4 | 0.874 | 469 | 38.48, 38.40 | -0.009 | 48.45 | 5.5 | 8.76 | yes | 4.66 | 800 |
| 17 | 4 | 0.727 | 452 | 37.37, 37.53 | -0.016 | 0.71 | 5.5 | 4.84 | yes | 4.59 | 806 |
| 18 | 4 | 0.750 | 448 | 37.09, 37.17 | -0.021 | 15.02 | 6.0 | 5.85 | yes | 4.59 | 709 |
| 19 | 4 | 0.722 | 454 | 38.28, 38.37 | -0.027 | 27.60 | 5.5 | 6.08 | yes | 4.60 | 693 |
| 20 | 4 | 0.807 | 462 | 38.61, 38.76 | -0.006 | 12.03 | 5.5 | 5.68 | yes | 4.64 | 668 |

Every seed ran to the end, locked, counted exactly 25 ring cycles in every
divided cycle of its transistor runs, and settled within the 2 ps criterion
by the 6 us cap. Over the 20 seeds the static phase error is 0.71 ps at
least, 22.42 ps at the median and 72.36 ps at most (mean 26.1 ps, standard
deviation 17.2 ps), so every seed meets the 80 ps limit. Seeds 1 to 5 alone
give 8.08, 14.27 and 72.36 ps. The largest sits 10 % inside the limit and
the next, 48.45 ps at seed 16, 39 % inside. Seeds 4 and 10 are the two
whose rings need band 3, and they lock at 0.932 and 0.903 V against 0.72 to
0.88 V for the others, reading 72.36 and 41.15 ps. Seed 4 also has the
largest step error, 10.69 %. The step error
stays within 4.84 to 10.69 % against the model row's 20 %, the power within
4.58 to 4.77 mW and the duty cycle within 47.6 to 50.6 %.

### Spur, commit 050e5a1

The figure is the reference spur in the loop closed around the behavioural
ring and divider (detector, pump, filter and bias on transistors), against
the specification's -35 dBc at most. The same runs give the dead-zone gain
ratio (the dead_zone row, 0.9 to 1.1, unmet on that design) and the spur run's
mean phase error in lock, at the spur bench's tighter tolerances. The nominal
run read -90.37 dBc, 1.2566 and -28.91 ps, in band 4 at 0.772 V.

| Seed | Band | vctrl at lock (V) | Kvco (MHz/V) | Ring off its curve (%) | Spur (dBc) | Dead-zone gain ratio | Phase error in the spur run (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | 4 | 0.7774 | 459.9 | -0.021 | -88.35 | 1.2184 | -13.15 | 342 |
| 2 | 4 | 0.7560 | 457.9 | -0.022 | -90.87 | 1.2758 | -43.56 | 332 |
| 3 | 4 | 0.7544 | 458.4 | -0.019 | -88.13 | 1.2282 | -9.03 | 338 |
| 4 | 3 | 0.9318 | 429.2 | -0.031 | -101.21 | 1.1539 | -73.91 | 451 |
| 5 | 4 | 0.7992 | 462.9 | -0.008 | -90.77 | 1.3733 | -7.14 | 342 |
| 6 | 4 | 0.7202 | 445.0 | -0.024 | -89.75 | 1.2988 | -21.19 | 375 |
| 7 | 4 | 0.7246 | 458.2 | -0.010 | -89.05 | 1.3034 | -20.95 | 366 |
| 8 | 4 | 0.8556 | 461.8 | -0.018 | -93.32 | 1.2429 | -42.70 | 364 |
| 9 | 4 | 0.7406 | 453.4 | -0.021 | -89.29 | 1.2148 | -23.40 | 363 |
| 10 | 3 | 0.9034 | 428.5 | -0.027 | -94.75 | 1.2159 | -42.55 | 339 |
| 11 | 4 | 0.7754 | 457.8 | -0.011 | -89.54 | 1.2171 | -18.90 | 311 |
| 12 | 4 | 0.8839 | 467.8 | -0.015 | -94.03 | 1.2753 | -34.84 | 280 |
| 13 | 4 | 0.7876 | 450.0 | -0.021 | -91.16 | 1.3953 | -27.71 | 261 |
| 14 | 4 | 0.7711 | 465.8 | -0.019 | -91.99 | 1.3921 | -35.42 | 255 |
| 15 | 4 | 0.7466 | 456.5 | -0.020 | -88.23 | 1.2665 | -10.48 | 247 |
| 16 | 4 | 0.8739 | 469.3 | -0.009 | -94.33 | 1.2555 | -49.06 | 258 |
| 17 | 4 | 0.7266 | 451.7 | -0.016 | -88.11 | 1.2442 | -0.14 | 255 |
| 18 | 4 | 0.7502 | 447.8 | -0.021 | -89.24 | 1.2696 | -14.64 | 239 |
| 19 | 4 | 0.7222 | 453.7 | -0.027 | -89.74 | 1.2849 | -27.69 | 237 |
| 20 | 4 | 0.8070 | 461.8 | -0.006 | -88.58 | 1.3142 | -11.77 | 237 |

Every seed ran to the end. The spur is -101.21 dBc at least, -89.745 dBc at
the median and -88.11 dBc at most, so every seed meets the -35 dBc limit by
more than 50 dB, and the 20 seeds took 6192 s of CPU. The ring runs 0.006 to
0.031 % under its curve. The dead-zone gain ratio is 1.154 to 1.395 (median
1.268), outside 0.9 to 1.1 at every seed as it is nominally.

Seed k of both benches simulates the same chip. At every one of the 20
seeds band, lock voltage, ring gain and ring scale agree exactly between the
loop and spur parts, and the magnitude of the spur run's phase error agrees
with the loop's static phase error within 1.9 ps (-73.91 ps here and
72.36 ps there at seed 4).
