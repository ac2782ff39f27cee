# Whole loop on transistors

`make loop-full` closes the whole loop on transistors at the three corners,
side by side, with `python -m benches.pll_bench loop --full`. N = 25 and trim
code 30. The ring is started by en with vctrl, cp and c1 preset at the band's
lock point, and the reference comes 3 ns after the first divided edge. The run
is stepped in half microseconds until the 20-cycle mean phase error moves by
less than 2 ps over the last microsecond, or until 6 us. ngspice 45, trap,
20 ps step limit, one thread a corner.

## Run on commit e513a60

The three corners were started at 09:44 UTC on 2026-12-21 with `python -m
benches.pll_bench loop --full --run-folder build/work/coord/loop/spec/loop/CORNER
--out build/loop_full2/CORNER`, the second step of `make loop-full` on the
header and cells of a loop bench run of that design (`runs/loop.md`,
Results): the filter sized for the slow tail, the widened detector, and the
extracted pump with 6 and 4 um switches and 2 pF on idle (229 parasitic
capacitors, 3162 fF). A sign-off run and the mismatch sweep ran beside it at
a load of 12 to 15 on 8 cores. The typical and fast runs were stopped at
10:42 UTC, before they reached 6 us, to give the sign-off run their cores,
so they gave no figures. The slow run went on to the end.

| Corner | Band | vctrl preset (V) | Kvco (MHz/V) | Icp (uA) | locked | phase error (ps) | settled | drift, last 1 us (ps) | end (us) | step error (%) | power (mW) | duty (%) | time points | points per ns | ngspice CPU (s) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | 5 | 0.887 | 314 | 40.58 | 1 | 60.61 | yes | 1.89 | 6.0 | 6.10 | 4.25 | 47.9 | 305,920 | 51.0 | 4401 | 6002 |

The whole loop at slow settles at the 6 us cap, with 0.11 ps to spare on the
2 ps criterion, and reads the static phase error 3.0 ps under the settling
run of the loop bench (63.60 ps, drift 1.43 ps), much as the earlier design
did. Its 20-cycle means read 51.6, 56.8, 59.9 and 60.6 ps at 4, 4.5, 5.5 and
6 us. The step error is within 0.8 points of the settling run's (5.37 %).

## Run on commit b2e140e

The run below was started at 02:35 UTC on commit b2e140e with the working
tree's changes of that time. Those that reach the run are the drawn pump (a
`layout` and a `netlist` key on `sacpll_cp` in `signoff/sacpll.toml`), the
pump schematic without its four wire estimates, and the loop bench's netlist
check (`benches/netlist_check.py`, `benches/pll_bench.py`). The pump is
therefore extracted: every run folder's `cells.spice` includes Magic's
extraction with the fingers merged (`build/extracted/sacpll_cp.merged.spice`,
flat devices and 230 parasitic capacitors, 2892 fF), and every other block is
its schematic with estimated wire loads. The header and cells come from the
loop bench run recorded in `loop.md`, the first step of the same target,
which ended at 03:04 UTC. The machine ran other simulations at the same time
(load 7 to 17 on 8 cores).

| Corner | Band | vctrl preset (V) | Kvco (MHz/V) | Icp (uA) | locked | phase error (ps) | settled | drift, last 1 us (ps) | end (us) | step error (%) | power (mW) | duty (%) | time points | points per ns | ngspice CPU (s) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 4 | 0.771 | 458 | 38.41 | 1 | 26.56 | yes | 0.76 | 6.0 | 7.62 | 4.61 | 48.6 | 315,095 | 52.5 | 3667 | 4421 |
| slow | 5 | 0.887 | 314 | 40.61 | 1 | 70.64 | no | 2.65 | 6.0 | 10.10 | 4.24 | 47.5 | 305,974 | 51.0 | 3313 | 4049 |
| fast | 2 | 0.895 | 582 | 39.05 | 1 | 23.11 | yes | 1.89 | 4.5 | 8.71 | 5.36 | 49.4 | 240,833 | 53.5 | 3145 | 3883 |

The whole runs went from 03:04 to 04:13 UTC. Typical settled at the cap and
fast at 4.5 us. The slow run had not settled at 6 us, so its 70.64 ps is the
value at 6 us, and it drifted 2.65 ps over its last microsecond, much as the
settling run did (2.70 ps). This is the loop's own slow pole near 1/(R1 C1),
described with its fix under "Slow settling" in `loop.md`. Power and duty
cycle are taken over the last 20 cycles. The runs took 7 to 21 % more CPU
than this target's run on the schematic pump at 22:27 UTC (3040, 2880 and
2944 s) at the same number of time points a nanosecond. The load on the
machine differed between the two, so not all of that is the extracted pump.

Against the loop bench's settling run at the same corners and tree, with the
behavioural ring and divider, the whole loop reads the static phase error 2.9
to 3.4 ps lower (29.95, 73.51 and 26.17 ps there), settles at the same
corners, and its step errors are within 1.0 point of the settling run's
(6.67, 9.19 and 9.36 %). The transistor cycles give the same power within
0.01 mW.
