# Loop run on transistors

The loop bench (`model/loop_bench.py`) at each corner, N = 25, trim code 30,
from `signoff run signoff/sacpll.toml` on a clean clone (`.ci/run`), with the
three corners running side by side on an 8-core machine. Every analog block
is its transistor schematic with estimated wire loads; nothing is extracted.
ngspice 45, trap, 20 ps step limit, one thread.

| Corner | Band | vctrl preset (V) | Kvco at lock (MHz/V) | Icp (uA) | locked | phase error (ps) | drift over last 1 us (ps) | settled | step error (%) | power (mW) | duty (%) | run length (us) | time points per ns | ngspice CPU (s) | bench wall time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 4 | 0.806 | 427 | 38.40 | 1 | 46.2 | 3.7 | no | 9.96 | 4.70 | 48.9 | 6.0 | 52.4 | 1422 | 1432 |
| slow | 6 | 0.570 | 226 | 40.67 | 1 | 81.3 | 27.7 | no | 24.6 | 4.15 | 47.9 | 6.0 | 51.0 | 1274 | 1284 |
| fast | 2 | 0.963 | 608 | 39.03 | 1 | 41.5 | 0.9 | yes | 10.3 | 5.48 | 49.8 | 5.0 | 53.5 | 1329 | 1336 |

The final `.ci/run` on a clean clone gave the same figures at every corner,
with more load on the machine: 1801 s (1761 s of ngspice CPU) at typical,
1647 s at slow and 1697 s at fast.

An earlier run of the same bench at typical alone (`signoff sim signoff/sacpll.toml
loop --corner typical`, with an earlier revision of the detector's output
stage) took 1770 s of ngspice CPU and 1784 s in all for 314,602 time points
over 6 us, and read 37.3 ps, drift 2.2 ps over the last microsecond, 9.3 %
step error and 4.70 mW. Both typical runs are within a few minutes of the
25-minute mark and one passes it, so the specification's two-run form is
planned for the next step (`loop_two_run` in `signoff/pending`).

"settled" is the specification's criterion, a drift of the 20-cycle mean
phase error under 2 ps over the last microsecond. Neither the typical nor the
slow run met it within the 6 us cap. At typical, vctrl creeps down by about
4 mV over 5 us while the loop stays locked, because the ring itself speeds up
by about 0.16 % over its first 3 us at a fixed vctrl (a design deck of the
ring alone, band 4); the phase error falls with it, and the printed figure is
the value at 6 us. At
slow, the loop gain before trim is half of typical (Kvco 226 MHz/V), and the
phase error was still falling 28 ps a microsecond at 6 us.

"locked" means that over the whole run every reference edge has a divided
edge within half a period, the mean phase error of the last 20 cycles is
inside 1 ns, and it drifts by less than 100 ps over the last microsecond (a
frequency error under 100 ppm).
