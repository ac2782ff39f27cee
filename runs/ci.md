# Sign-off run and bench CPU

`.ci/run` ran on a clean clone of commit fb169a4 on 2026-12-21 (UTC), with an
empty HOME and CI=true, on the 8-core machine with nothing else running. It
exited 0 after 797 s: the Python environment, `make lint`, pytest (226
passed), then `signoff run` on both configurations. `signoff/sacpll.toml`
ended SIGNOFF OPEN (spec 33 of 41 items passed in 618 s, every failure on the
pending list; lock passed; the logic fault was caught, 108 s), and
`signoff/sacpll_cp.toml` ended SIGNOFF OPEN (the pump is not drawn yet).

The CPU below was read while the run went on, by sampling every process's
user and system time in /proc every 2 s and summing by the run folder the
process worked in. A process that lived under 2 s is missed, so the pump's
short runs read low. Python's own time in the command benches is included.

| Bench | typical (s) | slow (s) | fast (s) | sum (s) | limit a run (min) |
|---|---|---|---|---|---|
| vco | 73 | 67 | 85 | 224 | 30 |
| vco_drift | 151 | 132 | 141 | 423 | 30 |
| vco_top | 91 | 95 | 69 | 255 | 30 |
| pump, three corners and 20 samples | 0.3 | 2 | 2 | 27 | 30 |
| bias, with the 125 C and 1.71 V run of each corner | 7 | 7 | 8 | 22 | 30 |
| digital | 19 | 20 | 22 | 61 | 15 |
| divider | 50 | 52 | 52 | 154 | 10 |
| loop | 475 | 462 | 535 | 1472 | 45 |
| model (jitter at slow) | 212 | 287 | 206 | 705 | 30 |
| logic (one run) | 140 | | | 140 | 12 |
| reset (one run) | under 2 | | | under 2 | 30 |
| pump, `signoff/sacpll_cp.toml` | 1.4 | 1.3 | 1.3 | 4 | 30 |
| logic fault, in a copy | 106 | | | 106 | 12 |

The benches take 3,488 s of CPU (58 minutes), and 59.9 minutes with the
fault, against the 90-minute budget. On a 2-core machine twice as slow, with
one bench a core, that is about 60 minutes of wall time for the sign-off. The
longest single run is the loop bench at fast (535 s), and every bench's limit
is at least three times its longest run here.

A second `.ci/run`, on a clean clone of commit c88debd (only the README and
these records changed since fb169a4), exited 0 after 997 s with the same
verdicts and the same figures; its spec check took 793 s.

A third `.ci/run`, on a clean clone of commit fc69a9b (the jitter estimate
takes calibration's pump code), exited 0 after 1173 s with the same verdicts;
jitter at slow read 79.123 ps again, and the spec check took 947 s.

## Run on commit 29dddf6: drawn pump, spur, flow and faults

`.ci/run` ran on a clean clone of commit 29dddf6 on 2026-12-21 from 04:31
UTC, with an empty HOME and CI=true, on the 8-core machine. Two simulations
of the mismatch sweep were still running beside it for its first minutes. It
exited 0 after 27 min 25 s (120 min of user CPU in all): the Python
environment, `make lint`, pytest (329 passed), `make layout-netlist`, then
`signoff run` on both configurations. `signoff/sacpll.toml` ended SIGNOFF
OPEN (spec 39 of 42 items passed in 954 s, every failure on the pending list;
the three faults were caught in 517 s), and `signoff/sacpll_cp.toml` ended
SIGNOFF PASS (drc, lvs, pex, the pump row with its samples, and the layout
fault).

CPU was sampled as before, every 2 s from /proc, summed by run folder. The
flow's figure is the sum of the CPU times that its own logs print.

| Bench | typical (s) | slow (s) | fast (s) | sum (s) | limit a run (min) |
|---|---|---|---|---|---|
| vco | 82 | 76 | 104 | 262 | 30 |
| vco_drift | 158 | 149 | 180 | 487 | 30 |
| vco_top | 100 | 90 | 104 | 294 | 30 |
| pump, three corners and 20 samples | | | | 53 | 30 |
| bias, with the 125 C and 1.71 V run of each corner | | | | 31 | 30 |
| digital | 38 | 35 | 40 | 113 | 15 |
| divider | 81 | 75 | 84 | 240 | 10 |
| loop | 719 | 664 | 703 | 2061 (with signoff's share) | 60 |
| model (jitter at slow) | 232 | 288 | 223 | 743 | 30 |
| spur | 213 | 247 | 214 | 674 | 20 |
| logic (one run) | 129 | | | 129 | 12 |
| reset (one run) | under 2 | | | under 2 | 30 |
| flow (one run) | 631 | | | 631 | 50 |
| `signoff/sacpll_cp.toml`: pump, DRC, extraction and LVS | | | | 201 | 30 |
| fault c1_units_short, model bench at three corners | | | | 761 | 30 |
| fault hold_tail_width, bias bench at three corners | | | | 15 | 30 |
| fault lock_difference_cleared, logic bench (not sampled, about one logic run) | about 130 | | | about 130 | 12 |
| layout fault replica_switch_width, LVS | | | | 8 | 30 |

The benches take 5,920 s of CPU (99 minutes) and about 6,830 s (114 minutes)
with the four faults, over the 90-minute budget. The spur bench (674 s), the
flow (631 s) and the model fault (761 s) are new. Against the run on fb169a4
the loop bench grew by 590 s, but not because of the extracted pump. Its
decks from this run were run again alone, one ngspice process each, with the
extracted pump, with the pump's schematic, and with the extraction's small
and supply capacitors dropped or lumped (typical, lead cycles and settling
run, 05:08 to 05:45 UTC). The extracted and schematic pumps needed the same
time points and Newton iterations to within 0.3 %, and side by side their CPU
differed by 1 to 7 % in the transistor cycles and 11 to 15 % in the settling
run. The same deck with the same work read 201 to 239 s from run to run.
Benches with no pump in them grew as well (divider 154 to 240 s, vco_drift
423 to 487 s), so most of the growth is the CPU that this virtual machine
charges for the same work when all eight cores are busy. Dropping or lumping
the small coupling capacitors saved nothing in the transistor cycles and
about 11 % in the settling run, so the extraction is simulated whole. On a
2-core machine twice as slow, with one bench a core, the sign-off would take
about 115 minutes of wall time, inside the 120 minutes that CI must pass in
but with no margin. The longest single run was the loop bench at typical
(726 s of wall time), and every bench's limit is at least three times its
longest run here. The budget stays on the pending list (`bench_cpu`).

## Run on commit a6ebb66

`.ci/run` ran again on a clean clone of commit a6ebb66 (the shared ring
removal, waveform check and netlist reader, the corrected records, and the
spur bench's missing import of the top level, which had stopped it at every
corner in a run of f1f79c5 that was then cut short). It exited 0 after
31 min 47 s. pytest passed 329 tests. `signoff/sacpll.toml` ended SIGNOFF
OPEN (spec 39 of 42 items passed in 1,126 s, every failure on the pending
list; the three faults were caught in 559 s), and `signoff/sacpll_cp.toml`
ended SIGNOFF PASS. The figures are those of the run on 29dddf6. With every
core busy the sampled CPU read higher again (loop 2,282 s, model 983 s, spur
875 s, model fault 496 s), so this run gives no new budget figure.

## Run on commit e513a60: filter, detector and lock detector

`.ci/run` ran on a clean clone of commit e513a60 on 2026-12-21 from 09:43
UTC, with an empty HOME and CI=true, on the 8-core machine. Six other
simulations ran beside it the whole time (the whole loop on transistors at
three corners for `loop_full.md`, and three jobs of the mismatch sweep), so
the load stayed at 12 to 14. It exited 0 after 2810 s (46 min 50 s): the
Python environment, `make lint`, pytest (364 passed), `make layout-netlist`,
then `signoff run` on both configurations. `signoff/sacpll.toml` ended
SIGNOFF OPEN (spec 40 of 42 items passed in 1863 s, the two failures, jitter
and band drift, on the pending list; the three faults were caught in 640 s),
and `signoff/sacpll_cp.toml` ended SIGNOFF PASS (drc, lvs, pex, the pump row
with its samples, and the layout fault).

CPU was sampled as before. The flow's figure is the sum of the CPU times that
its own logs print (user and system). The logic bench, the reset test and the
lint ran in `build/logic` and are given together; the logic fault's copy was
not sampled.

| Bench | typical (s) | slow (s) | fast (s) | sum (s) | longest wall (s) | limit a run (min) |
|---|---|---|---|---|---|---|
| vco | 121 | 113 | 132 | 366 | | 30 |
| vco_drift | 187 | 173 | 191 | 550 | | 30 |
| vco_top | 116 | 106 | 119 | 341 | | 30 |
| pump, three corners and 20 samples | | | | 84 | | 30 |
| bias, with the 125 C and 1.71 V run of each corner | | | | 35 | | 30 |
| digital | 48 | 47 | 51 | 146 | | 15 |
| divider | 97 | 88 | 100 | 285 | | 10 |
| loop | 839 | 813 | 850 | 2502 | 1351 (typical) | 70 |
| model (jitter at slow) | 315 | 422 | 288 | 1025 | 693 (slow) | 35 |
| spur | 486 | 410 | 369 | 1265 | 768 (typical) | 40 |
| logic, reset and lint (one run each) | | | | 191 | 329 (logic) | 20 |
| flow (one run) | | | | 790 | 1204 | 65 |
| `signoff/sacpll_cp.toml`: pump, DRC, extraction and LVS | | | | about 190 | | 30 |
| fault c1_units_short, model bench at three corners | | | | 880 | 435 | 35 |
| fault hold_tail_width, bias bench at three corners | | | | 18 | | 30 |
| layout fault replica_switch_width, LVS | | | | 8 | | 30 |

The benches took about 7,770 s of CPU (130 minutes), and about 8,680 s
(145 minutes) with the faults, against the 90-minute budget, in a run with
six other simulations beside it. The loop, model, spur, logic and flow
benches read 1.6 to 2.2 times the wall time of the run on 29dddf6, so their
limits were raised after this run to at least three times the longest wall
time here (loop 60 to 70, model 30 to 35, spur 20 to 40, logic 12 to 20 and
flow 50 to 65 minutes); every bench finished inside its old limit. The
spur bench also does more work than before: at typical the smaller C1 leaves
a longer settling tail, and the run read its ripple at 56 cycles against 16
to 31 before. The budget stays on the pending list (`bench_cpu`).

A second `.ci/run`, on a clean clone of commit 5495a7a (these limits, a log
reader shared by the filter sizing and the change note, and records), ran
from 10:42 UTC beside the mismatch sweep and the whole loop at slow. It
exited 0 after 2666 s (44 min 26 s) with the same verdicts and figures:
pytest passed 364 tests, `signoff/sacpll.toml` ended SIGNOFF OPEN (spec 40 of
42 in 1886 s, jitter and band drift pending; the three faults caught in
533 s), and `signoff/sacpll_cp.toml` ended SIGNOFF PASS.


## Runs on commits 0ed71e4 and d562bd8: bench repairs, idle follower, divider

`.ci/run` ran on a clean clone of commit 0ed71e4 on 2026-12-21 from 15:24
UTC, with an empty HOME and CI=true, on the 8-core machine, beside the
mismatch sweep of 3a44ecd (six jobs, load 6 to 14). `.ci/run` now calls only
`make test` and `make signoff`, and `make signoff` draws and extracts the pump
itself. It exited 0 after 2193 s (36 min 33 s): pytest passed 406 tests,
`signoff/sacpll.toml` ended SIGNOFF OPEN (spec 42 of 44 items passed in
1392 s, the two failures, jitter and band drift, on the pending list; the
three faults, lock_difference_cleared, c1_units_short and
startup_injector_removed, were caught in 550 s), and `signoff/sacpll_cp.toml`
ended SIGNOFF PASS (drc, lvs, pex, the pump row and the layout fault). The
README's and the datasheet's figures are this run's.

A second `.ci/run`, on a clean clone of commit d562bd8 (records only since
0ed71e4), ran from 16:25 UTC on a quiet machine. It exited 0 after 1438 s
(24 min) with the same verdicts and a values.csv identical to the first run's
for both configurations: spec 42 of 44 in 853 s, the three faults in 397 s,
and `signoff/sacpll_cp.toml` in about 140 s. `make signoff` took about
23 minutes of it.

CPU was sampled in this second run every 2 s from /proc, summing each
process's user and system time by its SIGNOFF_DIR, or by its working folder
where it had none. A process that lived under 2 s is missed, so the pump's and
the bias bench's short runs read low. Python's own time in the command
benches and OpenROAD's in the flow are included.

| Bench | typical (s) | slow (s) | fast (s) | sum (s) | limit a run (min) |
|---|---|---|---|---|---|
| vco | 90 | 68 | 108 | 266 | 30 |
| vco_drift | 117 | 107 | 130 | 354 | 30 |
| vco_top | 74 | 71 | 86 | 231 | 30 |
| pump, three corners and 20 samples | 2 | 4 | 4 | 67 | 30 |
| bias, with the 125 C and 1.71 V run of each corner | 5 | 5 | 7 | 17 | 30 |
| digital | 30 | 27 | 32 | 89 | 15 |
| divider, both decks | 151 | 152 | 172 | 475 | 20 |
| loop | 483 | 493 | 509 | 1485 | 70 |
| model (jitter at slow) | 228 | 261 | 208 | 697 | 35 |
| spur | 413 | 327 | 340 | 1080 | 40 |
| logic (one run) | 124 | | | 124 | 20 |
| reset (one run) | under 2 | | | under 2 | 30 |
| flow (one run) | 499 | | | 499 | 65 |
| `signoff/sacpll_cp.toml`: pump, DRC, extraction and LVS | | | | 230 | 30 |
| fault c1_units_short, model bench at three corners | | | | 609 | 35 |
| fault startup_injector_removed, bias bench at three corners | | | | 8 | 30 |
| fault lock_difference_cleared, logic bench | | | | 116 | 20 |
| layout fault replica_switch_width, LVS | | | | 6 | 30 |

The benches took 5,614 s of CPU (94 minutes), and 6,353 s (106 minutes) with
the faults, against the 90-minute budget, so `bench_cpu` stays on the
pending list. Against the quiet run of 29dddf6 (99 and 114 minutes, every
core busy) the divider bench takes 235 s more over the three corners, because
it now counts every divided cycle at sixteen ratio and speed settings where
it averaged two ratios before, and the spur bench 406 s more, because it now
runs on until the ripple has settled (cycles 72 to 87 at typical, against 56
before). Every bench's limit is at least three times its longest run here.

## Run of commit 4a02f87: the redone ring, bias block and filter

`.ci/run` ran on a clean clone of commit 4a02f87 (empty HOME, CI=true) from
22:18 UTC on 2026-12-21, beside a `make flow` of the same tree for its first
12 minutes. It exited 0 after 1841 s (30 min 41 s): pytest passed 465 tests,
`signoff/sacpll.toml` ended SIGNOFF OPEN (spec 44 of 45 items in 1036 s, the
band-drift row on the pending list; the three faults caught in 594 s), and
`signoff/sacpll_cp.toml` ended SIGNOFF PASS. `runs/signoff_values.md` holds
its values. Two earlier runs of that evening did not finish clean: on
ca72e77 the logic bench's acquisition-error case locked at -2 % (fixed in the
lock detector, 2257d79), and on 2257d79 the flow's router held 32 violations
at the die's right edge and was stopped (fixed by the flow's utilisation,
4a02f87; `runs/flow.md`).

CPU was sampled as before, every 2 s from /proc, summed by run folder.

| Bench | typical (s) | slow (s) | fast (s) | sum (s) | limit a run (min) |
|---|---|---|---|---|---|
| vco | 128 | 119 | 140 | 387 | 30 |
| vco_drift (10 ps step) | 184 | 162 | 185 | 531 | 30 |
| vco_top | 57 | 52 | 64 | 174 | 30 |
| pump, three corners and 20 samples | | | | 113 | 30 |
| bias, with the 125 C and 1.71 V run of each corner | 8 | 6 | 7 | 21 | 30 |
| digital | 25 | 24 | 27 | 76 | 15 |
| divider, both decks | 128 | 128 | 142 | 397 | 20 |
| loop | 544 | 514 | 426 | 1484 | 70 |
| model (four extremes, jitter at slow) | 421 | 491 | 383 | 1296 | 35 |
| spur | 485 | 632 | 433 | 1550 | 40 |
| logic (one run) | 113 | | | 113 | 20 |
| reset (one run) | under 2 | | | under 2 | 30 |
| flow (one run) | 402 | | | 402 | 65 |
| `signoff/sacpll_cp.toml`: pump, DRC, extraction and LVS | | | | 200 | 30 |
| fault c1_units_short, model bench at three corners | | | | 904 | 35 |
| fault startup_injector_removed, bias bench at three corners | | | | 13 | 30 |
| fault lock_difference_cleared, logic bench | | | | 117 | 20 |

The benches took 6,546 s of CPU (109 minutes), and 7,580 s (126 minutes)
with the faults, against the 90-minute budget, so `bench_cpu` stays on the
pending list. Against the run of d562bd8 the model bench takes 600 s more,
because it simulates the ring's curves at four extremes instead of two and
adds the stationary noise estimate, the spur bench 470 s more, because the
larger C1 lengthens the filter's tail that it waits out (cycles 120 to 135 at
slow, against 48 to 63), and vco_drift 177 s more at its finer time step.
Every bench's limit is at least three times its longest run here.

## Run of commit 31c3aae: bias dip repair, power-down, lock detector

`.ci/run` ran on a clean clone of commit 31c3aae (empty HOME, CI=true) from
03:50 UTC on 2026-12-22, on the 8-core machine with nothing else running.
The clone had no `../shared` beside it, so signoff's lock check read N/A
there. It exited 0 after 1905 s (31 min 45 s): pytest passed 518 tests,
`signoff/sacpll.toml` ended SIGNOFF OPEN (spec 52 of 53 items in 1068 s,
the band-drift row on the pending list; the three faults caught in 649 s),
and `signoff/sacpll_cp.toml` ended SIGNOFF PASS. `runs/signoff_values.md`
holds its values.

CPU was sampled as before, every 2 s from /proc, summed by each process's
SIGNOFF_DIR. A bench's corner column includes the runs that its rows' `at`
adds at that corner (the bias bench's runs at 125 C and at -40 C, and the
power-down bench's run at 125 C).

| Bench | typical (s) | slow (s) | fast (s) | sum (s) | limit a run (min) |
|---|---|---|---|---|---|
| vco | 120 | 110 | 120 | 349 | 30 |
| vco_drift | 259 | 249 | 277 | 786 | 30 |
| vco_top | 91 | 82 | 113 | 286 | 30 |
| pump, three corners and 20 samples | | | | 84 | 30 |
| bias, with the runs of its rows at 125 C and -40 C | 23 | 32 | 19 | 74 | 30 |
| powerdown, with its run at 125 C (new) | 10 | 3 | 17 | 29 | 2 |
| digital | 32 | 33 | 37 | 102 | 15 |
| divider, both decks | 178 | 203 | 206 | 587 | 20 |
| loop | 642 | 633 | 697 | 1972 | 70 |
| model (four extremes, jitter at slow) | 386 | 547 | 382 | 1315 | 35 |
| spur | 463 | 557 | 301 | 1320 | 40 |
| logic (one run) | 151 | | | 151 | 20 |
| flow (one run) | 517 | | | 517 | 65 |
| `signoff/sacpll_cp.toml`: pump, DRC, extraction and LVS | | | | 232 | 30 |
| the three faults of `signoff/sacpll.toml` | | | | 1152 | |

The benches took 7,573 s of CPU (126 minutes), and 8,725 s (145 minutes)
with the faults, against the 90-minute budget, so `bench_cpu` stays on the
pending list. The parts that this commit added are the bias bench's three
new runs and its rows at 125 C and -40 C (74 s against 21 s), the power-down
bench (29 s) and the logic bench's three new cases (151 s against 113 s),
about 120 s together. Most other benches read 20 to 60 % more than in the
run of 4a02f87: the loop bench at typical and fast, which settle before 6 us
and so are not lengthened by the settling run's new 7 us cap, vco_drift and
the divider bench, whose blocks gained the ring's power-down devices and the
divider's holds. No run was made side by side to tell how much of that is
the new devices and how much the machine, so the split is not known. The
longest single run is the loop bench at fast (697 s), and every bench's
limit is at least three times its longest run here.

Outside CI on the same day: `make crossings` took 2,383 s of CPU
(runs/crossings.md), `make antenna` 393 s, `make pump-output` 27 s, and
`make flow` with `make leakage` about 570 s (runs/logic_leakage.md).

After that run, `make ring-tables` wrote the logic bench's ring tables again
from the vco bench on the present ring (commit c1c3c56), and `make
logic-bench` on them gave 0 failures in 901 checks for 171 s of CPU, beside a
second `.ci/run`. pytest passed 518 tests on them.

A second `.ci/run`, on a clean clone of commit 432b5df (records, documents,
the pending list and the ring tables changed since 31c3aae), ran from 04:41
UTC and exited 0 after 2205 s (36 min 45 s) with the same verdicts:
pytest passed 518 tests, `signoff/sacpll.toml` ended SIGNOFF OPEN (spec 52
of 53 in 1233 s, band_drift pending; the three faults caught in 771 s) and
`signoff/sacpll_cp.toml` SIGNOFF PASS. Its CPU was not sampled.

A third `.ci/run`, on a clean clone of commit a66ab8d (documents and one
comment of the bias netlist changed since 432b5df), ran from 22:37 UTC on
2026-12-22 with an empty HOME and CI=true and exited 0 after 1045 s (17 min
25 s) with the same verdicts: pytest passed 518 tests, `signoff/sacpll.toml`
ended SIGNOFF OPEN (spec 52 of 53 in 541 s, band_drift pending; the three
faults caught in 405 s) and `signoff/sacpll_cp.toml` SIGNOFF PASS. The shell's
`time` read 4,596 s of user CPU for the whole run, set-up and tests included.
The benches' CPU was not sampled, so `bench_cpu` keeps the figures of the run
of 31c3aae.
