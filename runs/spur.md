# Spur bench: reference ripple and dead zone

The spur bench (`benches/pll_spur.py`, run by signoff at every corner) gives
the reference spur and the detector and pump's gain near zero phase offset.
Both come from runs with the detector, pump, filter and bias on transistors.
In the runs below the pump is the layout's extracted netlist (Magic, each
device's fingers joined again, `build/extracted/sacpll_cp.merged.spice`, 230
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
until two successive blocks read a ripple within 3 % or 0.2 uV of each other,
and the figure is read over those two blocks (16 cycles). vctrl is resampled
at 512 points a cycle and fitted by least squares with a cubic drift and the
first eight harmonics of 40 MHz. V1 is the fundamental's amplitude and

    spur_dbc = 20 log10(Kvco V1 / (2 fref))

which is the sideband of a ring frequency-modulated by V1.

A 0 V source meters the pump's current into the filter. Its fundamental,
times the filter's transimpedance at 40 MHz (an AC run of the filter with its
wire loads and the ring's input capacitance), must agree with V1 within 20 %,
or the bench fails. A ripple that the pump's current does not explain is
solver noise. The two agreed within 0.3 % at every corner.

| Corner | Band | vctrl at lock (V) | Kvco (MHz/V) | phase error (ps) | cycles read | V1 (uV) | V1 from the current (uV) | spur (dBc) |
|---|---|---|---|---|---|---|---|---|
| typical | 4 | 0.772 | 455.5 | -28.9 | 16 to 31 | 5.324 | 5.338 | -90.37 |
| slow | 5 | 0.887 | 313.7 | -77.9 | 32 to 47 | 1.015 | 1.012 | -108.00 |
| fast | 2 | 0.897 | 583.5 | -27.8 | 8 to 23 | 4.529 | 4.537 | -89.62 |

Every corner meets the specification's -35 dBc and its stretch of -40 dBc
by at least 49 dB. At slow the ripple is about five times smaller than at the
other corners and was still falling from block to block (1.44, 1.11 and
0.93 uV) as the loop settled. vctrl still drifted 4.2 uV over the 16 cycles
read, about 0.02 fC a cycle on C1, and such a staircase has a 40 MHz component
of its own. The run stopped on the 0.2 uV rule at 48 cycles, so the slow
figure holds that settling tail.

## Dead zone

ref comes from the reference's pulse source (100 ps ramps) and div from a PWL
source with the corner's own divider edges (the start-up deck's 10 to 90 %
times, 205 to 275 ps rising), both through 50 Ohm into the detector. The
detector drives the pump, and the pump drives the filter through the meter,
with c1, cp and vctrl starting at vmid. The offset is the time from ref's
vdd/2 crossing to div's, at the sources. Two warm-up cycles at -100 ps come
first, then each offset is held for two cycles, and the charge is taken over
the second, one period from 5 ns before the reference edge. The narrow gain is
the least-squares slope of the five points within +-10 ps, and the wide gain
the chord from -100 to +100 ps. The row asks for a ratio of 0.9 to 1.1.

| Offset (ps) | -100 | -50 | -20 | -10 | -5 | 0 | 5 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, charge (fC) | -3.322 | -0.744 | 1.729 | 2.621 | 3.031 | 3.394 | 3.744 | 4.083 | 4.699 | 6.236 | 8.261 |
| slow, charge (fC) | -2.498 | 1.000 | 3.644 | 4.598 | 5.045 | 5.440 | 5.811 | 6.176 | 6.846 | 8.594 | 11.021 |
| fast, charge (fC) | -3.825 | -1.550 | 0.570 | 1.413 | 1.789 | 2.142 | 2.480 | 2.802 | 3.398 | 4.818 | 6.615 |

| Corner | narrow gain (uA) | wide gain (uA) | ratio | up less dn width, narrow and wide slope | zero-charge offset (ps) |
|---|---|---|---|---|---|
| typical | 72.78 | 57.92 | 1.257 (unmet) | 1.476, 1.331 | -41.0 |
| slow | 78.42 | 67.59 | 1.160 (unmet) | 1.461, 1.411 | -64.3 |
| fast | 69.41 | 52.20 | 1.330 (unmet) | 1.475, 1.236 | -28.1 |

The row fails at every corner, but not for a dead zone. The gain near zero is
higher than over +-100 ps. Two parts add up. The difference of the up and dn
pulse widths at the detector's outputs grows 1.46 to 1.48 ps per picosecond of
offset within +-10 ps, against 1.24 to 1.41 over +-100 ps, and the pump
delivers 11 to 13 % more charge per picosecond of that difference near zero
(49.3 against 43.5 uA at typical).

### Attempt on the detector

One attempt was made on copies of the cells, with the dead-zone run of
`benches/pll_spur.py` and `benches/digital.sp` on the copied detector, and the
whole spur bench on the best version at each corner (about 50 minutes of CPU
from 03:30 UTC, extracted pump). The shared detector was not changed.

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
| detector in circuits/ | 1.257 / 1.160 / 1.330 | 199 / 252 / 163 | -90.4 / -108.0 / -89.6 |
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
slow with the widened detector. A stiffer idle buffer in the drawn pump,
with the widened detector and equal input buffers on ref and div, is the
next attempt. The row stays pending until then.

The zero-charge offsets, taken at cp = vmid, lie 0.3 ps (fast), 12 ps
(typical) and 14 ps (slow) from the closed loop's static phase error. The gap
grows with the lock point's distance from vmid (9, 74 and 83 mV), so the
detector and pump's balance moves with cp.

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

Runs of `signoff sim signoff/sacpll.toml spur --corner CORNER --out
build/work/spur/NAME`, two corners side by side, typical and slow from 03:04
UTC and fast from 03:12 UTC, on the working tree of those times. The bench
has since changed only in printing the two blocks' ripple on two lines, and a
rerun at typical at 03:21 UTC (`--out build/work/spur/t_final`) gave the same
figures to the last digit in 246 s of CPU and 256 s of wall time. The
machine's load was 8 to 12 on 8 cores throughout.

| Corner | ring curve, start-up, input (s) | dead zone (s) | spur run and AC (s) | ngspice CPU (s) | wall (s) | time points a cycle |
|---|---|---|---|---|---|---|
| typical | 119 | 50 | 101 | 271 | 332 | 752 |
| slow | 118 | 46 | 156 | 321 | 378 | 760 |
| fast | 141 | 42 | 71 | 254 | 256 | 779 |

The bench takes 4 to 5.5 minutes of CPU a corner, over its 3-minute aim. The
ring curve and the start-up deck that it shares with the loop bench take 2
minutes, and at slow the settling tail takes 48 cycles. The bench's limit in
`signoff/sacpll.toml` is 20 minutes, over three times the longest wall time (378 s, slow). With
the extraction's fingers left apart (423 devices in the pump) the same bench
took 703 s of CPU at typical.
