# Whole loop on transistors

`make loop-full` closes the whole loop on transistors at the three corners,
side by side, with `python -m benches.pll_bench loop --full`. Every analog
block is its schematic with estimated wire loads, N = 25 and trim code 30.
The ring is started by en with vctrl, cp and c1 preset at the band's lock
point, and the reference comes 3 ns after the first divided edge. The run is
stepped in half microseconds until the 20-cycle mean phase error moves by less
than 2 ps over the last microsecond, or until 6 us. ngspice 45, trap, 20 ps
step limit, one thread a corner.

The run below was made at 22:27 to 23:25 UTC on the working tree after the
ring repair (22:15), on the shared 8-core machine with other simulations
running. Its header and cells come from the loop bench run recorded in
`loop.md`, which is the first step of the same target.

| Corner | Band | vctrl preset (V) | Kvco (MHz/V) | Icp (uA) | locked | phase error (ps) | settled | drift, last 1 us (ps) | end (us) | step error (%) | power (mW) | duty (%) | time points | points per ns | ngspice CPU (s) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 4 | 0.771 | 458 | 38.41 | 1 | 29.9 | yes | 1.48 | 6.0 | 7.18 | 4.61 | 48.6 | 315,029 | 52.5 | 3040 | 3184 |
| slow | 5 | 0.887 | 314 | 40.61 | 1 | 70.7 | no | 2.53 | 6.0 | 9.67 | 4.24 | 47.5 | 305,967 | 51.0 | 2880 | 3031 |
| fast | 2 | 0.895 | 582 | 39.05 | 1 | 27.4 | yes | 0.86 | 5.0 | 8.17 | 5.36 | 49.4 | 267,565 | 53.5 | 2944 | 3082 |

Typical settled at the cap and fast at 5 us. The slow run had not settled at
6 us, so its 70.7 ps is the value at 6 us, still rising by about 1 ps a half
microsecond. Power and duty cycle are taken over the last 20 cycles.

Against the loop bench's two runs at the same corners and tree, the settling
run with the behavioural ring and divider reads the static phase error 2.6 to
3.5 ps higher (32.5, 74.2 and 30.7 ps), settles at the same corners, and its
step errors (6.36, 8.81 and 8.86 %) are within 0.9 points of these. The
transistor cycles give the same power within 0.01 mW.
