# Spur bench: reference ripple and dead zone

The spur bench (`benches/pll_spur.py`, run by signoff at every corner) gives
the reference spur and the detector and pump's gain near zero phase offset.
Both come from runs with the detector, pump, filter and bias on transistors.
In the runs below the pump is the layout's extracted netlist (Magic, each
device's fingers joined again, `build/extracted/sacpll_cp.merged.spice`, 229
parasitic capacitors). The other blocks are schematics with their estimated
wire loads.

## Spur

The bench first fits the ring and divider as the loop bench does: the curve
of the band the loop locks in, and the whole loop's start-up deck for the
ring's level and the divider's edges. Kvco is the curve's slope at the lock
point. The loop is then closed around the behavioural ring-and-divider block
of the settling run (`runs/loop.md`), whose div output drives the detector
through 50 Ohm. vctrl, cp and c1 start at the lock point, and the reference
is placed at the dead zone's zero-charge offset ahead of the first divided
edge, so that the loop starts close to its static phase error.

The first 8 cycles are skipped. The run then goes on in blocks of 8 cycles
until the ripple moves by under 0.35 % a cycle (or 5 nV a block) over two
successive pairs of blocks, and the figure is read over the last two blocks
(16 cycles). The second pair is needed because at slow the ripple swings
(7.650, 7.996, 7.646, 7.447 uV over four blocks), and one pair passed at
cycle 39. The run must settle within a cap of six of the model loop's
slowest closed-loop time constants at that corner, from the pump current,
filter and ring gain the bench has just measured, rounded up to whole
blocks (120 cycles at fast, 168 at typical and 232 at slow), or the bench
fails. Up to commit d0fffdb the criterion was two blocks within 3 % or
0.2 uV under a 64-cycle cap, and mismatch seeds 5 and 18 stopped on that
cap with the ripple still falling (`runs/sweep_mismatch.md`). vctrl is resampled
at 512 points a cycle and fitted by least squares with a cubic drift and the
first eight harmonics of 40 MHz. V1 is the fundamental's amplitude and

    spur_dbc = 20 log10(Kvco V1 / (2 fref))

which is the sideband of a ring frequency-modulated by V1.

A 0 V source meters the pump's current into the filter. Its fundamental,
times the filter's transimpedance at 40 MHz (an AC run of the filter with its
wire loads and the ring's input capacitance), must agree with V1 within 20 %,
or the bench fails. A ripple that the pump's current does not explain is
solver noise. The two agreed within 1.3 % at every corner.

| Corner | Band | vctrl at lock (V) | Kvco (MHz/V) | phase error (ps) | cycles read | V1 (uV) | V1 from the current (uV) | spur (dBc) |
|---|---|---|---|---|---|---|---|---|
| typical | 4 | 0.772 | 455.5 | -34.9 | 8 to 23 | 0.926 | 0.914 | -105.56 |
| slow | 5 | 0.887 | 313.7 | -65.8 | 8 to 23 | 3.224 | 3.213 | -97.96 |
| fast | 2 | 0.898 | 583.3 | -32.4 | 8 to 23 | 1.122 | 1.121 | -101.74 |

These figures come from `signoff sim signoff/sacpll.toml spur --corner
typical,slow,fast -j 2 --out build/work/deadzone/spur_final`, with the
detector and pump of the second attempt below. Every corner meets the
specification's -35 dBc and its stretch of -40 dBc by at least 57 dB. The
slow corner has the largest ripple. There the reference starts at the dead
zone's zero-charge offset, 9 ps from the phase error read in the window, and
vctrl fell 133 uV over the 16 cycles read. Such a ramp of steps has a 40 MHz
component of its own, so the slow figure holds part of the loop's settling.
Before the two attempts the bench read -90.4, -108.0 and -89.6 dBc.

### Sign-off run on e513a60

`.ci/run` on a clean clone of commit e513a60 (`runs/ci.md`) ran the bench
with the filter sized for the slow tail (C1 63.8 pF, C2 1.06 pF, R3 6 kOhm
at typical, `runs/loop.md`) and the detector and pump of the second attempt
below. The current check agreed within 1.6 % at every corner.

| Corner | phase error (ps) | cycles read | V1 (uV) | V1 from the current (uV) | transimpedance at 40 MHz (Ohm) | spur (dBc) | dead-zone ratio | narrow, wide gain (uA) | zero-charge offset (ps) |
|---|---|---|---|---|---|---|---|---|---|
| typical | -35.2 | 40 to 55 | 1.786 | 1.794 | 1324 | -99.85 | 1.051 | 41.25, 39.25 | -42.2 |
| slow | -67.1 | 24 to 39 | 7.539 | 7.558 | 1058 | -90.59 | 1.045 | 44.56, 42.65 | -57.4 |
| fast | -33.3 | 8 to 23 | 1.323 | 1.303 | 1609 | -100.31 | 1.083 | 41.53, 38.35 | -33.2 |

The smaller filter raises the ripple's transimpedance, and the slow corner's
ripple grew fourfold, still 55 dB inside the limit. At typical the ripple
fell from block to block until cycle 55 (2.12, 1.86 and 1.72 uV), so the
figure holds part of the loop's settling tail there too.

## Dead zone

ref comes from the reference's pulse source (100 ps ramps) and div from a PWL
source with the corner's own divider edges (the start-up deck's 10 to 90 %
times, 212 to 284 ps rising), both through 50 Ohm into the detector. The
detector drives the pump, and the pump drives the filter through the meter,
with c1, cp and vctrl starting at vmid. The offset is the time from ref's
vdd/2 crossing to div's, at the sources. Two warm-up cycles at -100 ps come
first, then each offset is held for two cycles, and the charge is taken over
the second, one period from 5 ns before the reference edge. The narrow gain is
the least-squares slope of the five points within +-10 ps, and the wide gain
the chord from -100 to +100 ps. The row asks for a ratio of 0.9 to 1.1.

| Offset (ps) | -100 | -50 | -20 | -10 | -5 | 0 | 5 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, charge (fC) | -2.309 | -0.379 | 0.944 | 1.418 | 1.642 | 1.854 | 2.068 | 2.282 | 2.693 | 3.867 | 5.802 |
| slow, charge (fC) | -1.857 | 0.282 | 1.697 | 2.221 | 2.475 | 2.705 | 2.931 | 3.154 | 3.590 | 4.840 | 6.896 |
| fast, charge (fC) | -2.623 | -0.766 | 0.495 | 0.952 | 1.167 | 1.382 | 1.601 | 1.822 | 2.246 | 3.435 | 5.392 |

| Corner | narrow gain (uA) | wide gain (uA) | ratio | up less dn width, narrow and wide slope | zero-charge offset (ps) |
|---|---|---|---|---|---|
| typical | 43.08 | 40.56 | 1.062 | 1.060, 1.028 | -41.4 |
| slow | 46.47 | 43.76 | 1.062 | 1.059, 1.038 | -56.6 |
| fast | 43.49 | 40.07 | 1.085 | 1.049, 1.015 | -31.8 |

The row is met at every corner (same run as the spur table). What is left of
the excess gain comes from both blocks. The difference of the up and dn
widths grows 1.05 to 1.06 ps per picosecond of offset within +-10 ps, against
1.015 to 1.04 over +-100 ps, and the pump gives 3 to 5 % more charge per
picosecond of that difference near zero.

Two attempts are recorded. Before them the row read 1.257 (typical), 1.160
(slow) and 1.330 (fast), with the up less dn width growing 1.46 to 1.48 ps
per picosecond near zero and the pump giving 11 to 13 % more charge per
picosecond of width there.

### First attempt: the detector

This attempt was made on copies of the cells, with the dead-zone run of
`benches/pll_spur.py` and `benches/digital.sp` on the copied detector, and the
whole spur bench on the best version at each corner (about 50 minutes of CPU
from 03:30 UTC, extracted pump). The detector in `circuits/` was not changed
by it.

The detector's part comes from its output drive. The drive's gate node is
pulled down by two 1.1 um nfets in series into about 12 um of gate, a time
constant near 75 ps, so it reaches only 0.12 to 0.2 V during a 200 to 250 ps
pulse. The shorter the pulse, the less it settles and the earlier the output
turns off (252 ps from state to output fall for the short pulse, 284 ps for
the long one, typical). The flops' clock-to-state delay stays within 1.4 ps
over +-100 ps, so the slow div edge gives a fixed offset, not a slope.

Widening the flop and drive stages four to five times (best version: xpa1,
xpa2 and xna 1.26 um, xpb 3.78, xnb1 and xnb2 2.52, xnx1 and xnx2 2.1, xpx1
and xpx2 6.3, xng1 to xng3 3.3, xpg2 and xpg3 7.8, reset delay lengths 0.25
and 0.35 um) brought the width slope to 1.04 to 1.05 near zero and 1.01 to
1.03 over +-100 ps.

| Version | ratio typical / slow / fast | pfd_reset typical / slow / fast (ps) | spur typical / slow / fast (dBc) |
|---|---|---|---|
| detector before the attempts | 1.257 / 1.160 / 1.330 | 199 / 252 / 163 | -90.4 / -108.0 / -89.6 |
| widened stages | 1.118 / 1.114 / 1.125 | 231 / 292.5 / 188 | -88.6 / -99.0 / -90.4 |
| widened stages, original reset inverter (dead-zone run only) | 1.093 / 1.087 / 1.107 | 262 / 344 / 207 | |

The last version misses pfd_reset at slow. The reset pulse reads about 1.6
times longer at slow than at fast, so the detector alone cannot give the fast
corner a longer overlap without passing 300 ps at slow.

The pump's part remains. With the detector's slope near 1, the pump still
gives 8 to 10 % more charge per picosecond of width near zero, for up and
down alike, and only about 6 % less of it with a 315 ps overlap. Most of it
goes through the shared idle node. In the dead-zone run (an experiment only,
not a design), holding idle with an ideal source took typical from 1.131 to
1.071, and 2 pF from idle to vss gave 1.087 fast, 1.088 typical and 1.099
slow with the widened detector. The second attempt, below, takes up a
stiffer idle node in the drawn pump, with the widened detector and equal input
buffers on ref and div.

### Second attempt: input buffers, idle capacitor and narrower switches

The second attempt started from the widened detector of the first, added an
input buffer of two inverters on each of ref and div inside the detector, and
gave the pump's idle node a kit MIM capacitor. Most of the runs were the
dead-zone run of `benches/pll_spur.py` alone, on a copy of the corner's run
folder from `signoff sim` with the detector and pump netlists swapped and the
divider's edges of that run. Up to the row marked "drawn", the pump was the
extracted netlist of the earlier layout with its switches resized in the
netlist and the capacitor added as a kit device. Each run took about 65 s of
CPU, 35 runs in all.

| Version | ratio typical / slow / fast |
|---|---|
| widened stages, input buffers, 0.6 um reset inverter, 2 pF on idle | 1.075 / / |
| widened stages, input buffers, reset inverter of 0.25 and 0.35 um, 2 pF on idle | 1.095 / 1.091 / 1.099 |
| the same, 4 pF on idle | 1.096 / 1.096 / |
| the same with 2 pF, complement's first inverter 1.5 and 3.4 um (detector A) | 1.091 / / |
| detector A, up switches 24 um (from 12) | 1.120 / / |
| detector A, down switches 20 um (from 10) | 1.092 / / |
| detector A, up 8 um | 1.081 / / |
| detector A, down 6 um | 1.087 / / |
| detector A, up 8, down 6 um | 1.076 / / |
| detector A, up 6, down 6 um | 1.069 / 1.072 / 1.083 |
| detector A, up 6, down 6 um, no capacitor on idle | / / 1.177 |
| detector A, up 4.2, down 4 um | 1.054 / 1.062 / 1.067 |
| detector A, up 6, down 4 um (pump B) | 1.061 / 1.067 / 1.077 |
| detector A, pump B drawn and extracted | 1.059 / 1.063 / 1.074 |
| the same, whole spur bench | 1.057 / 1.063 / 1.073 |
| detector A with the reset driver xpn1 at 2.52 um (kept), drawn pump B | 1.064 / 1.062 / 1.084 |
| the same, down switches 3 um | / / 1.080 |
| the same, up switches 5 um | / / 1.080 |
| kept detector, gate stage 1.5 times wider | / / 1.104 |
| kept detector, pass gate and complement's first inverter 1.5 times wider | / / 1.079 |
| the same, gate stage two thirds as wide | / / 1.082 |
| the same, output inverters 1.5 times wider | / / 1.085 |
| kept detector and drawn pump B, whole spur bench (the tables above) | 1.062 / 1.062 / 1.085 |

The first row misses pfd_reset, at 370 ps at slow (digital bench), so the
reset inverter went back to the first attempt's 0.25 um NMOS and 0.35 um
PMOS. The capacitor on idle matters most. Without it the fast corner read
1.177, and 4 pF did no better than 2 pF. The switches come next, as the
pump gave less excess charge with every step down in their width. The up
switches stop at 6 um because 4.2 um read 2.3 % mismatch at code 127 with cp
at 1.2 V at slow (pump bench, schematic), against 0.40 % at 6 um.

Detector A with the drawn pump met every row at the three corners (1.057 to
1.073, pfd_reset 188 to 293 ps), but with slow transistors at -40 C and
1.71 V its reset pulse read 309.9 ps (digital bench with `--at temp=-40`).
The reset driver xpn1 now has twice the width, to drive the widened flops'
reset gates, which shortens the pulse by 16 to 29 ps and costs about 0.01 of
ratio at fast. Other changes to the drive gained under 0.006 at fast, and
the one that gained most raised pfd_skew to 17.5 ps at that crossing, so none
was kept. Narrower switches still gained about 0.005 at fast, too little for
the headroom they cost. The input buffers were not tried apart from the rest. The width
slope near zero with them (1.05 to 1.06) is about what the first attempt's
detector gave without them. They stay, because the flops are now clocked
alike whatever edges ref and div bring.

The kept version was checked with `signoff sim signoff/sacpll.toml digital
--corner typical,slow,fast -j 2 --out build/work/deadzone/digital_final`,
with the drawn pump as load.

| Corner | pfd_reset (ps) | pfd_skew (ps) |
|---|---|---|
| typical | 214.1 | 6.3 |
| slow | 271.7 | 9.9 |
| fast | 171.7 | 5.3 |
| slow transistors, -40 C, 1.71 V | 281.4 | 14.4 |

The faster complement inverter of detector A brought the skew at slow down
from 17.9 ps to 9.9 ps.

The loop bench was run on the kept version at slow and typical (`signoff sim
signoff/sacpll.toml loop --corner slow` and `--corner typical`, one process
each, side by side, 570 and 609 s of CPU), and not at fast. Both corners lock
and count right on transistors, leading and lagging.

| Corner | static phase error (ps) | drift over the last microsecond (ps) | step agreement (%) | before the attempts: phase error, step agreement |
|---|---|---|---|---|
| typical | 33.9 | 1.71 (settled) | 3.98 | 29.95 ps, 6.67 % |
| slow | 60.8 | 3.87 (not settled at the 6 us cap) | 3.78 | 73.51 ps (not settled), 9.19 % |

The zero-charge offsets, taken at cp = vmid, lie 7.5 ps (typical) and 4.2 ps
(slow) from the settling run's static phase error. At fast the spur run read
-32.4 ps over its window, against -27.8 ps before.

## Tolerances

ngspice's defaults (reltol 1e-3, vntol 1 uV, chgtol 1e-14) give wrong charges:
in an earlier form of the dead-zone run (div with the reference's 100 ps ramp,
schematic pump, typical) the charge changed sign three times over the offsets.
The bench uses reltol 1e-4, vntol 0.1 uV, abstol 0.1 pA and chgtol 1e-16 C,
with steps of at most 200 ps, which divides the reference period.

| Run (typical) | reltol, vntol | V1 (uV) | ratio | CPU (s) |
|---|---|---|---|---|
| spur, div with 100 ps ramps | defaults (1e-3, 1 uV) | 6.640 | | 21 |
| spur, div with 100 ps ramps | 1e-4, 0.1 uV | 6.607 | | 58 |
| spur, div with 100 ps ramps | 1e-5, 10 nV | 6.607 | | 109 |
| spur, div with 100 ps ramps | 1e-6, 10 nV | 6.607 | | 211 |
| dead zone, div with 100 ps ramps | 1e-4, 1e-5, 1e-6 as above | | 1.430, 1.428, 1.427 | 38, 70, 116 |
| whole bench, divider's edges | 1e-3, 0.1 uV | 6.433 | 1.331 | 168 |
| whole bench, divider's edges | 1e-4, 0.1 uV, 100 ps steps | 6.166 | 1.171 | 225 |
| whole bench, divider's edges | 1e-4, 0.1 uV, 200 ps steps | 6.166 | 1.172 | 222 |
| whole bench, three cycles an offset | 1e-4, 0.1 uV, 100 ps steps | 6.181 | 1.162 | 250 |

The first five rows come from the spur and dead-zone runs alone, with 100 ps
steps and the tighter abstol and chgtol of the bench (the defaults' row
excepted).

These runs used the schematic pump of 01:52 UTC through `--run-folder`. With
that pump the bench read -89.05 dBc and a ratio of 1.171 at typical.

## Run time

Runs of `signoff sim signoff/sacpll.toml spur --corner typical,slow,fast -j 2
--out build/work/deadzone/spur_final` from 08:25 UTC, the run of the tables
above, with other runs on the machine's remaining cores.

| Corner | ring curve, start-up, input (s) | dead zone (s) | spur run and AC (s) | ngspice CPU (s) | wall (s) | time points a cycle |
|---|---|---|---|---|---|---|
| typical | 93 | 52 | 85 | 230 | 231 | 1032 |
| slow | 88 | 47 | 83 | 218 | 219 | 1072 |
| fast | 122 | 55 | 104 | 280 | 282 | 1096 |

The bench takes 3.5 to 5 minutes of CPU a corner, over its 3-minute aim. The
ring curve and the start-up deck that it shares with the loop bench take 1.5
to 2 minutes. An earlier run from 07:44 UTC, on detector A and with a busier
machine, took 307 to 344 s of CPU a corner. The bench's limit in
`signoff/sacpll.toml` is 20 minutes, more than four times the longest wall
time. With the extraction's fingers left apart (423 devices in the pump of
the earlier layout) the same bench took 703 s of CPU at typical.
