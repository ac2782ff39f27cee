# N sweep

The model bench calibrates and models the loop at N = 25 only. `make sweep-n`
repeats its calibration for every N from 20 to 27 on the blocks of one model
bench run a corner. It first runs the model bench at the three corners
(`signoff sim signoff/sacpll.toml model --corner typical,slow,fast`), then
`python -m benches.sweeps n` on each corner's run folder. The sweep reads the
ring's curves at the corner and at the four temperature and supply extremes
from that run's data files, which are most of the bench's cost. It simulates the
short block runs again (filter devices, hold levels, bias points and the
start-up) and, for each N, the refined band points around that N's lock point
and the pump currents at its trim code, exactly as the bench does at N = 25
(`benches/pll_model.py`, `calibrate`). Every ngspice run uses the header,
cells and ngspice init of the signoff run. So at N = 25 the sweep gives the
model bench's own figures.

For each N the table gives the band that the logic's search picks, the trim
code, the lock point and the ring's gain there, the pump current at the trim
code, the trimmed loop's bandwidth and peaking, and the model's cold-start
lock time (start-up wait, band search, counts and the slowest of eight
acquisitions). The lock margin is the lock point's distance from the pump's
0.5 to 1.2 V. The band-drift margin is the same distance when the band is
picked at one of the four extremes (-40 C and 125 C, 1.71 V and 1.89 V) and
used at any other, the worst of the twelve ways. The last column lists what
misses the limits (bandwidth 1.5 to 2.5 MHz, peaking at most 1.5 dB, lock
time at most 15 us, lock margin at least 0 V, band-drift margin at least
0.1 V, the band_drift row's). The runs before commit 20b0503 paired only two
extremes and held the band drift to 0 V.

## Run on the redone ring and filter

`make sweep-n SWEEP_JOBS=2` ran on the tree of commit ca72e77 (the redone
ring and bias block, R1 9.05 kOhm and C1 90.2 pF) from 20:53 to 21:30 UTC on
2026-12-21, beside a `.ci/run`. Its model bench runs are in
`build/sweep_n/bench`. The per-N part then ran again on those runs with the
gain fit of commit 4005df0 (`python -m benches.sweeps n --run-folder
build/sweep_n/bench/spec/model/CORNER --out build/sweep_n2/CORNER`, 222, 165
and 352 s of ngspice CPU), because the first pass read fast N = 23's gain as
1148 MHz/V from two refined points 0.7 mV apart and its bandwidth as
2.76 MHz (doc/design_failures.rst). The table is that second pass.

| Corner | N | Band | Trim code | vctrl at lock (V) | Kvco (MHz/V) | Icp (uA) | Bandwidth (MHz) | Peaking (dB) | Lock time (us) | Lock margin (V) | Band-drift margin (V) | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 20 | 1 | 25 | 0.8023 | 565.1 | 32.039 | 1.8524 | 0.994 | 13.875 | 0.3033 | 0.1052 | none |
| typical | 21 | 1 | 27 | 0.8727 | 561.5 | 34.563 | 1.8954 | 0.979 | 13.2 | 0.3262 | 0.2039 | none |
| typical | 22 | 2 | 26 | 0.8027 | 603.0 | 33.308 | 1.87 | 0.988 | 13.2 | 0.3038 | 0.2144 | none |
| typical | 23 | 2 | 27 | 0.8688 | 598.2 | 34.564 | 1.8382 | 0.999 | 13.2 | 0.3302 | 0.2385 | none |
| typical | 24 | 3 | 27 | 0.8014 | 636.1 | 34.578 | 1.8779 | 0.985 | 13.2 | 0.3026 | 0.2337 | none |
| typical | 25 | 3 | 28 | 0.8639 | 632.6 | 35.829 | 1.8556 | 0.993 | 13.2 | 0.3347 | 0.2448 | none |
| typical | 26 | 4 | 27 | 0.8008 | 665.1 | 34.578 | 1.8059 | 1.01 | 13.2 | 0.3021 | 0.2069 | none |
| typical | 27 | 4 | 30 | 0.8604 | 658.2 | 38.364 | 1.9207 | 0.971 | 13.2 | 0.3382 | 0.2033 | none |
| slow | 20 | 3 | 28 | 0.7756 | 403.2 | 37.928 | 1.9151 | 0.804 | 13.2 | 0.2776 | 0.1711 | none |
| slow | 21 | 4 | 27 | 0.7337 | 422.8 | 36.582 | 1.8356 | 0.825 | 13.2 | 0.236 | 0.2211 | none |
| slow | 22 | 4 | 31 | 0.8288 | 414.5 | 41.923 | 1.9868 | 0.786 | 13.2 | 0.3312 | 0.2037 | none |
| slow | 23 | 5 | 28 | 0.7019 | 457.0 | 37.944 | 1.8847 | 0.812 | 13.2 | 0.2048 | 0.178 | none |
| slow | 24 | 5 | 29 | 0.7896 | 451.4 | 39.258 | 1.8411 | 0.823 | 13.2 | 0.2919 | 0.1704 | none |
| slow | 25 | 6 | 30 | 0.7248 | 479.3 | 40.619 | 1.9552 | 0.794 | 13.2 | 0.2279 | 0.0646 | band drift +0.065 V |
| slow | 26 | 6 | 32 | 0.8076 | 472.8 | 43.252 | 1.9772 | 0.788 | 13.2 | 0.3105 | 0.2129 | none |
| slow | 27 | 7 | 30 | 0.7582 | 494.0 | 40.611 | 1.8542 | 0.82 | 13.2 | 0.2614 | 0.1341 | none |
| fast | 20 | 0 | 22 | 0.8265 | 735.1 | 28.705 | 1.7974 | 1.254 | 13.875 | 0.3269 | 0.0915 | band drift +0.091 V |
| fast | 21 | 0 | 23 | 0.8806 | 739.6 | 30.008 | 1.8005 | 1.253 | 13.875 | 0.319 | 0.166 | none |
| fast | 22 | 0 | 25 | 0.9344 | 744.3 | 32.538 | 1.8786 | 1.217 | 13.875 | 0.2653 | 0.2388 | none |
| fast | 23 | 1 | 24 | 0.7848 | 802.2 | 31.255 | 1.8596 | 1.225 | 13.875 | 0.2854 | 0.1391 | none |
| fast | 24 | 1 | 25 | 0.8342 | 805.6 | 32.557 | 1.8645 | 1.223 | 13.875 | 0.3347 | 0.1575 | none |
| fast | 25 | 1 | 26 | 0.8836 | 804.7 | 33.834 | 1.8577 | 1.226 | 13.2 | 0.3158 | 0.2863 | none |
| fast | 26 | 1 | 27 | 0.9333 | 805.7 | 35.131 | 1.8569 | 1.226 | 13.2 | 0.2662 | 0.2354 | none |
| fast | 27 | 2 | 26 | 0.8627 | 864.9 | 33.838 | 1.8487 | 1.23 | 13.2 | 0.3368 | 0.307 | none |

Every N locks at every corner with bandwidth 1.80 to 1.98 MHz, peaking 0.79
to 1.25 dB and a lock time of 13.2 to 13.9 us, and trim codes 22 to 32. The
least peaking margin is at fast, N = 20 to 23 (1.25 dB). Two cases miss the
band-drift margin, slow N = 25 (+0.065 V) and fast N = 20 (+0.091 V), which
are the band_drift row's pending figures.

## Run on commit e513a60

`make sweep-n SWEEP_JOBS=3` ran on commit e513a60 (the filter sized for the
slow tail, the widened detector, the pump with 6 and 4 um switches and 2 pF on
idle, and the 128-cycle lock detector) from 10:35 to 10:58 UTC on 2026-12-21,
beside a sign-off run and other simulations on the 8-core machine. The model
bench took 259, 371 and 284 s of ngspice CPU at typical, slow and fast (387,
544 and 447 s of wall time), and the sweep's own ngspice runs 200, 149 and
324 s. The pump is its extracted layout (Magic, 229 parasitic capacitors);
every other block is its schematic with estimated wire loads. The figures are
from the model, fitted to those blocks.

| Corner | N | Band | Trim code | vctrl at lock (V) | Kvco (MHz/V) | Icp (uA) | Bandwidth (MHz) | Peaking (dB) | Lock time (us) | Lock margin (V) | Band-drift margin (V) | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 20 | 1 | 28 | 0.9119 | 384.4 | 35.819 | 1.9763 | 1.007 | 13.2 | 0.2881 | 0.2232 | none |
| typical | 21 | 2 | 27 | 0.8148 | 408.4 | 34.578 | 1.9258 | 1.023 | 13.2 | 0.3148 | 0.1284 | none |
| typical | 22 | 2 | 28 | 0.9125 | 410.8 | 35.819 | 1.9141 | 1.027 | 13.2 | 0.2876 | 0.2439 | none |
| typical | 23 | 3 | 27 | 0.8126 | 433.0 | 34.579 | 1.8582 | 1.046 | 13.2 | 0.3127 | 0.24 | none |
| typical | 24 | 3 | 30 | 0.9048 | 432.0 | 38.355 | 1.9823 | 1.005 | 13.2 | 0.2948 | 0.2707 | none |
| typical | 25 | 4 | 28 | 0.771 | 457.4 | 35.851 | 1.8736 | 1.041 | 13.2 | 0.2709 | 0.2226 | none |
| typical | 26 | 4 | 30 | 0.8579 | 466.8 | 38.368 | 1.9774 | 1.006 | 13.2 | 0.3421 | 0.3303 | none |
| typical | 27 | 4 | 31 | 0.945 | 457.6 | 39.607 | 1.9217 | 1.024 | 13.2 | 0.2549 | 0.2107 | none |
| slow | 20 | 3 | 30 | 0.8062 | 278.8 | 40.602 | 1.9753 | 0.836 | 13.2 | 0.3063 | 0.3063 | none |
| slow | 21 | 4 | 30 | 0.6876 | 287.9 | 40.629 | 1.9402 | 0.845 | 13.2 | 0.1878 | 0.2335 | none |
| slow | 22 | 4 | 31 | 0.8253 | 286.6 | 41.927 | 1.899 | 0.856 | 13.2 | 0.3254 | 0.3254 | none |
| slow | 23 | 5 | 29 | 0.6297 | 291.4 | 39.292 | 1.7141 | 0.91 | 13.2 | 0.1298 | 0.1219 | none |
| slow | 24 | 5 | 31 | 0.7586 | 313.7 | 41.946 | 1.9073 | 0.853 | 13.2 | 0.2587 | 0.0938 | none |
| slow | 25 | 5 | 33 | 0.8861 | 312.8 | 44.558 | 1.9427 | 0.844 | 13.2 | 0.314 | 0.3127 | none |
| slow | 26 | 6 | 32 | 0.7586 | 329.5 | 43.27 | 1.9077 | 0.853 | 13.2 | 0.2588 | 0.1401 | none |
| slow | 27 | 6 | 35 | 0.8801 | 327.5 | 47.23 | 2.0016 | 0.829 | 13.2 | 0.3199 | 0.0508 | none |
| fast | 20 | 0 | 24 | 0.8873 | 422.0 | 31.278 | 1.5643 | 1.448 | 13.875 | 0.3126 | -0.0144 | band drift -0.014 V |
| fast | 21 | 0 | 25 | 0.9669 | 504.0 | 32.57 | 1.8583 | 1.287 | 13.875 | 0.233 | 0.0958 | none |
| fast | 22 | 1 | 25 | 0.8489 | 538.4 | 32.596 | 1.8982 | 1.269 | 13.875 | 0.3489 | 0.0005 | none |
| fast | 23 | 1 | 26 | 0.9226 | 545.6 | 33.868 | 1.9126 | 1.263 | 13.2 | 0.2773 | 0.0747 | none |
| fast | 24 | 2 | 25 | 0.8275 | 574.3 | 32.599 | 1.8543 | 1.289 | 13.2 | 0.3273 | 0.0334 | none |
| fast | 25 | 2 | 26 | 0.8969 | 550.8 | 33.874 | 1.7714 | 1.329 | 13.2 | 0.3033 | 0.1302 | none |
| fast | 26 | 3 | 25 | 0.8096 | 618.3 | 32.602 | 1.8425 | 1.295 | 13.2 | 0.3093 | 0.0654 | none |
| fast | 27 | 3 | 26 | 0.8739 | 622.6 | 33.879 | 1.8571 | 1.288 | 13.2 | 0.326 | 0.1599 | none |

Every N meets bandwidth, peaking and lock time at every corner, and the only
miss is again the band-drift margin at fast for N = 20 (-0.014 V, pending).
The bandwidth stays within 1.56 to 2.00 MHz, the peaking within 0.83 to
1.45 dB and the lock time within 13.2 to 13.9 us. The margins are thin at
fast for N = 20, where the bandwidth is 0.06 MHz above its floor and the
peaking 0.05 dB under its limit. There the ring's gain at the lock point read
422 MHz/V and the trim code 24, against 478 MHz/V and code 25 in the earlier
run below at the same lock point (0.887 V in band 0), while the ring's gain at every
other N moved by under 1.5 %. The cause of that change has not been found. Lock takes
13.2 us at every N but the fast corner's three lowest, which take 13.875 us. Calibration sets no
cal_error at any point.

## Earlier run, commit b2e140e

The run was made on 2026-12-21 (UTC) on the working tree at commit b2e140e
with uncommitted changes in progress (among them the extracted pump), on the
shared 8-core machine with other simulations running. The model bench ran at
02:27 to 02:50 as the first step of `make sweep-n SWEEP_JOBS=2`. The sweep's
first pass ran without signoff's ngspice init and was stopped; the sweep was
then run again at 03:05 to 03:51 on the same three run folders with
`python -m benches.sweeps n --run-folder build/sweep_n/bench/spec/model/CORNER
--out build/sweep_n/CORNER`, the second step of the target. The pump is its
extracted layout (Magic, 230 parasitic capacitors); every other block is its
schematic with estimated wire loads. The figures are from the model, fitted
to those blocks.

| Step | typical (s) | slow (s) | fast (s) |
|---|---|---|---|
| Model bench, ngspice CPU (slow includes the jitter estimate, 243 s) | 495 | 616 | 445 |
| Sweep of eight N, CPU of the process and its ngspice runs | 879 | 696 | 1618 |

At N = 25 the sweep repeats the model bench's band, trim code, lock point,
ring gain, bandwidth, peaking and lock time at every corner.

### Results of the earlier run

| Corner | N | Band | Trim code | vctrl at lock (V) | Kvco (MHz/V) | Icp (uA) | Bandwidth (MHz) | Peaking (dB) | Lock time (us) | Lock margin (V) | Band-drift margin (V) | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 20 | 1 | 28 | 0.9119 | 384.3 | 35.835 | 2.0612 | 0.885 | 11.95 | 0.2881 | 0.2232 | none |
| typical | 21 | 2 | 27 | 0.8146 | 407.1 | 34.593 | 2.0033 | 0.899 | 11.6 | 0.3148 | 0.1284 | none |
| typical | 22 | 2 | 28 | 0.9125 | 410.4 | 35.835 | 1.9966 | 0.901 | 11.975 | 0.2876 | 0.2439 | none |
| typical | 23 | 3 | 27 | 0.8127 | 432.6 | 34.593 | 1.9394 | 0.915 | 11.6 | 0.3127 | 0.24 | none |
| typical | 24 | 3 | 30 | 0.9048 | 431.6 | 38.372 | 2.066 | 0.884 | 11.85 | 0.2948 | 0.2707 | none |
| typical | 25 | 4 | 28 | 0.771 | 457.3 | 35.867 | 1.9568 | 0.911 | 11.6 | 0.2709 | 0.2226 | none |
| typical | 26 | 4 | 30 | 0.8579 | 467.4 | 38.385 | 2.066 | 0.884 | 11.6 | 0.3421 | 0.3303 | none |
| typical | 27 | 4 | 30 | 0.9452 | 457.9 | 38.359 | 1.9388 | 0.915 | 12.15 | 0.2549 | 0.2107 | none |
| slow | 20 | 3 | 30 | 0.8062 | 278.8 | 40.658 | 2.0289 | 0.793 | 11.6 | 0.3063 | 0.3063 | none |
| slow | 21 | 4 | 30 | 0.6876 | 287.9 | 40.685 | 1.9972 | 0.794 | 12.125 | 0.1878 | 0.2335 | none |
| slow | 22 | 4 | 31 | 0.8253 | 286.6 | 41.999 | 1.9599 | 0.797 | 11.7 | 0.3254 | 0.3254 | none |
| slow | 23 | 5 | 29 | 0.6297 | 288.3 | 39.348 | 1.7662 | 0.825 | 12.675 | 0.1298 | 0.1219 | none |
| slow | 24 | 5 | 31 | 0.7586 | 313.7 | 42.017 | 1.9674 | 0.796 | 11.6 | 0.2587 | 0.0938 | none |
| slow | 25 | 5 | 33 | 0.8861 | 312.8 | 44.587 | 1.9978 | 0.794 | 12.35 | 0.314 | 0.3127 | none |
| slow | 26 | 6 | 32 | 0.7586 | 329.6 | 43.283 | 1.9659 | 0.796 | 11.6 | 0.2588 | 0.1401 | none |
| slow | 27 | 6 | 35 | 0.8801 | 327.4 | 47.275 | 2.0509 | 0.794 | 12.25 | 0.3199 | 0.0508 | none |
| fast | 20 | 0 | 25 | 0.8873 | 478.0 | 32.565 | 1.903 | 1.107 | 12.275 | 0.3126 | -0.0144 | band drift -0.014 V |
| fast | 21 | 0 | 26 | 0.967 | 505.1 | 33.837 | 1.9988 | 1.075 | 12.375 | 0.233 | 0.0958 | none |
| fast | 22 | 1 | 25 | 0.8489 | 537.5 | 32.572 | 1.9503 | 1.091 | 12.275 | 0.3489 | 0.0005 | none |
| fast | 23 | 1 | 26 | 0.9228 | 543.5 | 33.847 | 1.9612 | 1.087 | 11.6 | 0.2773 | 0.0747 | none |
| fast | 24 | 2 | 25 | 0.8272 | 574.5 | 32.576 | 1.9071 | 1.106 | 11.6 | 0.3273 | 0.0334 | none |
| fast | 25 | 2 | 26 | 0.8967 | 558.3 | 33.853 | 1.8435 | 1.129 | 11.6 | 0.3033 | 0.1302 | none |
| fast | 26 | 3 | 25 | 0.8098 | 617.4 | 32.579 | 1.8907 | 1.112 | 11.6 | 0.3093 | 0.0654 | none |
| fast | 27 | 3 | 26 | 0.874 | 626.2 | 33.857 | 1.9216 | 1.101 | 11.6 | 0.326 | 0.1599 | none |

Every N meets bandwidth, peaking and lock time at every corner, and every lock
point lies inside 0.5 to 1.2 V by at least 0.13 V. The one miss is the
band-drift margin at fast for N = 20 (-0.014 V), which is the model bench's
own band_drift figure at fast and already stands on the pending list. It is
not alone in being thin there: N = 22 at fast keeps 0.5 mV. Calibration sets
no cal_error at any point.

The bandwidth stays within 1.77 to 2.07 MHz and the peaking within 0.79 to
1.13 dB. The lowest bandwidth is at slow N = 23 (1.77 MHz), where the lock
point sits low on band 5 (0.63 V) and the trim lands on code 29. The trim codes run from 25 to 35, well clear
of the usable floor of 16, and the lock time from 11.6 to 12.7 us.

Each corner's run folder keeps its table (`table.md`), the rows as CSV
(`sweep_n.csv`) and each N's refined ring points and pump sweeps (`nNN/`)
under `build/sweep_n/`.
