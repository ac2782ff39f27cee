# Loop bench: settling run and transistor cycles

The loop bench (`benches/pll_bench.py loop`, run by signoff at every corner)
closes the loop twice, as the specification allows when the whole transistor
loop would take over 30 minutes a corner. Both runs use N = 25, trim code 30
and the corner's netlists: the pump's extracted netlist where
`signoff/sacpll.toml` gives it one, and every other block's schematic with its
estimated wire loads. signoff passes an extracted cell as an `.include` line,
which the bench follows. The bench refuses a pump that holds no parasitic
capacitors (plain C elements in `sacpll_cp`), since that is the schematic,
whose wire loads were dropped when the pump was drawn
(`benches/netlist_check.py`). It prints their count and sum
(`pump_parasitic_count`, `pump_parasitic_ff`).

The settling run has the detector, pump, filter and bias on transistors. The
ring and divider are one behavioural block (`benches/behavioural/sacpll_ring_div.spice`)
that makes only the divided edges, so the run steps at the reference rate. The
run starts with vctrl, cp and c1 at the block's lock point and the reference
3 ns behind the first divided edge, and it is stepped in half microseconds
until the 20-cycle mean phase error moves by less than 2 ps over the last
microsecond, or until 6 us.

The transistor cycles then run every block on transistors for ten reference
cycles, twice. Both start from the settling run's end state (vctrl, cp and c1
sampled 1 ns before its last reference edge), once with the reference 200 ps
ahead of the first divided edge and once 200 ps behind it. The bench counts
the ring edges between successive divided edges in every cycle.

| Figure | Run | Meaning |
|---|---|---|
| `phase_error_ps` | settling | mean phase error of the last 20 cycles, as a magnitude, printed only once the run has met the 2 ps settling criterion (an unsettled tail approaches from below and would read low) |
| `step_error_pct` | settling | largest model error over the first 3 us, as a share of the first error |
| `power_mw`, `duty_pct` | transistor cycles | supply power and output duty cycle over cycles 3 to 10, mean of the two runs |
| `locked` | both | settling run locked, every cycle counted exactly 25 ring edges, and both corrections right |
| `settling_*` | settling | drift, end time, time points, CPU |
| `transistor_*` | transistor cycles | counts, first and last errors, vctrl step over the first cycle |

A correction is right when vctrl moves over the first cycle the way that the
first error asks for (up when the divided edge is late), taken from the
settling run's static error, and when the difference between the two runs'
errors is smaller after ten cycles than at the start. The difference is used
because any offset between the transistor ring and its fitted curve moves both
runs alike. The bench also prints whether each run's own error ends nearer the
settled value (`transistor_lead_shrinks`, `transistor_lag_shrinks`).

## The ring and divider block

The block is an XSPICE `d_osc` at f(vctrl)/N, a `d_buffer` that carries the
divider's delay, and a `dac_bridge` that drives `div` with the divider's own
edge times. Every part is fitted in the same bench run, at the same corner.

| Part | Taken from |
|---|---|
| band | each band's ring counted at vmid over the logic's 16-cycle band window, as the logic's counter would read it, and the band that `calibration.band_search` keeps at N = 25; the bench fails where calibration would set cal_error (the spur bench picks its band the same way) |
| f(vctrl) | the chosen band's ten points from 0.45 to 1.35 V, measured with the divider's input buffer, the clock buffer and 0.5 pF as the ring's load, joined by a monotone cubic (PCHIP) and tabulated every 10 mV |
| level of f(vctrl) | the whole loop's ring at the lock point, from its eighth rising edge to the first divided edge with the reference held low; the curve is scaled to it (by -0.05 to 0 % here) |
| divider delay | the same start-up deck, traced from a ring edge through clk0, clk1, div4 and clk3 to the div edge that it causes |
| div edges and duty | the same deck, 10 to 90 % times of `div` at its own load (detector and wire) |
| load on vctrl | a capacitor equal to the ring's control input, from an AC analysis at 1 MHz with the ring stopped by en (33 to 35 fF, against C3 of 0.9 to 1.1 pF) |
| load on `ibias_vco` | a copy of the ring's input diode |

`d_osc` ignores its own rise and fall delays, which is why the delay sits in
the buffer.

The settling run is limited to 500 ps steps. At typical, with the cells of
the working tree at 21:15 UTC (ring repair under way) and an earlier form of
the block (polynomial curve, divider delay lost in `d_osc`), the static phase
error read 36.68, 36.28 and 36.61 ps and the step error 6.50, 6.54 and 6.66 %
with 100 ps, 500 ps and 1 ns steps, at 202, 134 and 116 s of ngspice CPU.

## Results

Run of `signoff sim signoff/sacpll.toml loop --corner slow,typical,fast -j 3
--out build/work/coord/loop` from 09:24 to 09:38 UTC on commit 12839b6, whose
circuits and loop bench decks are those of e513a60: the filter sized for the
slow tail (below), the widened detector with its input buffers, and the pump
with 6 and 4 um switches and 2 pF on idle. The pump is Magic's extraction
with the fingers merged (`build/extracted/sacpll_cp.merged.spice`, 229
parasitic capacitors, 3162 fF). The three corners ran side by side with
other simulations on the shared 8-core machine.

| Corner | Band | vctrl at lock (V) | Kvco (MHz/V) | Icp (uA) | divider delay (ps) | phase error (ps) | settled | drift, last 1 us (ps) | settling end (us) | step error (%) | locked |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 4 | 0.772 | 456 | 38.39 | 703 | 34.46 | yes | 1.73 | 5.0 | 5.64 | 1 |
| slow | 5 | 0.887 | 314 | 40.58 | 913 | 63.60 | yes | 1.43 | 6.0 | 5.37 | 1 |
| fast | 2 | 0.898 | 583 | 39.04 | 562 | 32.80 | yes | 0.53 | 4.5 | 6.25 | 1 |

| Corner | ring cycles a divided cycle | lead: first, last error (ps) | lead: vctrl step (mV) | lag: first, last error (ps) | lag: vctrl step (mV) | spread: first, last (ps) | power (mW) | duty (%) |
|---|---|---|---|---|---|---|---|---|
| typical | 25 in all 20 | 200.1, -53.9 | +1.70 | -200.2, -36.0 | -1.19 | -400.3, 17.9 | 4.63 | 49.1 |
| slow | 25 in all 20 | 199.5, -78.1 | +2.28 | -200.2, -60.8 | -1.18 | -399.7, 17.3 | 4.25 | 47.9 |
| fast | 25 in all 20 | 199.2, -49.8 | +1.50 | -200.2, -19.9 | -1.01 | -399.4, 29.9 | 5.39 | 50.8 |

Every corner now settles inside the 6 us cap, slow at the cap with 1.43 ps
of drift over its last microsecond. The static phase error at slow fell from
73.51 ps (not settled) to 63.60 ps and rose at typical and fast by 4.5 and
6.6 ps. The detector's changes move it, not the filter's: with the first
detector and pump and the sized filter the slow run read 76.37 ps (below).

The run of 02:35 UTC on commit b2e140e with the first filter, detector and
pump read:

| Corner | phase error (ps) | settled | drift, last 1 us (ps) | settling end (us) | step error (%) |
|---|---|---|---|---|---|
| typical | 29.95 | yes | 1.13 | 6.0 | 6.67 |
| slow | 73.51 | no | 2.70 | 6.0 | 9.19 |
| fast | 26.17 | yes | 1.13 | 4.5 | 9.36 |

## Slow settling

With the first filter (C1 of 83.2 pF in 46 units, C2 of 2.08 pF and R3 of
10 kOhm at typical) the slow settling run had not met the 2 ps criterion at
the 6 us cap. Run `signoff sim signoff/sacpll.toml loop --corner slow`
(01:52 UTC, commit b2e140e, schematic pump with its wire estimates) drifted
2.76 ps over its last microsecond and read 74.15 ps. To find the node that
was still moving, that run's own settling deck was run whole to 6 us in one
transient, with every internal node of the pump, the bias block's nodes and
the filter saved. Each node below is sampled 1 ns before every reference edge
and averaged over 20 cycles.

| Node | at t = 0 (V) | at 6 us (V) | change over the last 1 us (mV) |
|---|---|---|---|
| c1 | 0.88664 | 0.88653 | +0.115 |
| cp | 0.88664 | 0.88662 | +0.021 |
| vctrl | 0.88664 | 0.88664 | 0.000 |
| replica (3.2 pF) | 0.86498 | 0.86498 | -0.008 |
| idle | 0.88896 | 0.88896 | -0.005 |
| vbn | 0.63245 | 0.63245 | 0.000 |
| amp_load, amp_tail, cp_sense, buf_load, buf_tail, pdrain, ndrain, rep_pdrain, rep_ndrain | | within 0.01 mV of t = 0 | under 0.01 |
| vbp, vtail, ibias_cp, ibias_vco, and the bias block's nbias, pbias, vmid | | within 0.01 mV of t = 0 | under 0.01 |

Every internal node of the pump and the bias block starts at the value that it
has in lock, so the operating point with cp, c1 and vctrl preset does not
start them away from it. The node that is still moving is c1. The 3 ns step
pulls it 6.5 mV down by 0.35 us, and it comes back through R1 as a clean
exponential with a time constant of 1.33 us (-4.58, -2.11, -1.00, -0.47,
-0.22 and -0.105 mV at 1 to 6 us). At 6 us, 93.3 pF times 0.115 mV/us is 11 nA
of mean pump current, which at 40.6 uA is 6.6 ps of each 25 ns cycle. The
bench's own 20-cycle means (70.8, 72.4 and 73.5 ps at 5, 5.5 and 6 us) fall
off geometrically toward about 76 ps.

This is the loop's own slow pole near 1/(R1 C1), which a real loop shows
after any phase step, so it is a property of the filter and not of the bench.
At slow R1 and C1 are both high (14.9 kOhm and 93.3 pF, so R1 C1 = 1.39 us
against 1.04 us at typical and 0.77 us at fast), and code 30 gives 0.73 of
typical's loop gain, so the pole is slow and carries a large share of the
step. The same slow deck with C1 in 37 units and C2 at 1.66 pF, run outside
the repository, settled (1.58 ps on the extracted pump), but with 1.35 dB of
peaking at fast after trim in the model and 0.4 ps to spare at slow.

### Filter sized for the slow tail

`python -m model.design --corners` now sizes C1, C2 and R3 from the model
bench's figures at each corner, with R1 held at 12.46 kOhm because the pump
trim is built on it (`model/calibration.py`). The settling criterion is the
z-domain model's response to the bench's 3 ns step at slow with the pump at
code 30: the 20-cycle mean phase error must move by under 2.2 ps over the
last microsecond before 6 us. The model's tail had read 1.65 to 1.77 times
the transistors' (4.79 against 2.70 ps for the first filter, 2.60 against
1.58 ps for the 37-unit one), so 2.2 ps there leaves about a third of the
bench's 2 ps in reserve. For each C1/C2 of 40, 50 and 60 and R3 of 10, 7.5
and 6 kOhm (C3 stays 1 pF), the script takes the largest C1 that meets the
criterion, because a smaller one only adds peaking, and then picks the
candidate with the lowest peaking after trim at the worst corner. C1 comes
out near 63.8 pF for every candidate, and the shunt and third pole decide the
peaking:

| C1/C2, R3 | C2 (pF) | peaking after trim (dB) typical, slow, fast | filter transimpedance at 40 MHz (Ohm) |
|---|---|---|---|
| 40, 10 kOhm | 1.60 | 1.12, 0.94, 1.40 | 791 |
| 50, 7.5 kOhm | 1.28 | 1.07, 0.88, 1.36 | 1118 |
| 60, 6 kOhm (picked) | 1.06 | 1.04, 0.84, 1.33 | 1395 |

Smaller C2 and R3 pay for the peaking in ripple. The candidates stop at
C1/C2 = 60 and 6 kOhm to keep C2 at 1 pF or more and the 40 MHz ripple within
7 dB of the first filter's, whose spur read -90 dBc. The filter is now C1 of
36 units (63.8 pF), C2 of one unit (1.06 pF), R1 unchanged, R3 of 6.0 kOhm
and C3 of 1 pF. The trim codes do not move (28, 33 and 26).

### Runs of the sized filter

Runs from 07:16 to 07:51 UTC on the working tree of commit 050e5a1 with the
new filter and the extracted pump, at most three benches at a time beside
other work on the 8-core machine: `signoff sim signoff/sacpll.toml model
--corner typical,slow,fast -j 3`, `signoff sim signoff/sacpll.toml loop
--corner slow`, `signoff sim signoff/sacpll.toml loop --corner typical,fast
-j 2` and `signoff sim signoff/sacpll.toml spur --corner typical`. The first
filter's model figures come from the same model command on the unchanged
tree (07:08 UTC), and its loop and spur figures from the runs in the tables
above and in `spur.md`.

| Figure (source) | typical, first filter | typical, sized | slow, first filter | slow, sized | fast, first filter | fast, sized |
|---|---|---|---|---|---|---|
| bandwidth after trim, MHz (model) | 1.957 | 1.874 | 1.998 | 1.944 | 1.818 | 1.771 |
| peaking after trim, dB (model) | 0.911 | 1.041 | 0.794 | 0.844 | 1.139 | 1.330 |
| drift over 5 to 6 us at code 30, ps (model) | 1.77 | 0.46 | 4.79 | 2.19 | 0.36 | 0.03 |
| lock time, us (model) | 11.60 | 11.60 | 12.35 | 11.95 | 11.60 | 11.60 |
| jitter, ps (model estimate) | | | 79.12 | 72.86 | | |
| settled, at (us) (settling run) | yes, 6.0 | yes, 5.0 | no, 6.0 | yes, 6.0 | yes, 4.5 | yes, 4.0 |
| drift, last 1 us, ps (settling run) | 1.13 | 1.70 | 2.70 | 1.11 | 1.13 | 0.69 |
| phase error, ps (settling run) | 29.95 | 29.13 | 73.51 | 76.37 | 26.17 | 26.68 |
| step error, % (settling run) | 6.67 | 8.15 | 9.19 | 10.71 | 9.36 | 10.87 |
| locked (both runs) | 1 | 1 | 1 | 1 | 1 | 1 |
| spur, dBc (transistors, spur bench) | -90.37 | -83.88 | | | | |

The slow run now settles at the cap, with 1.11 ps against the model's
2.19 ps. Its 20-cycle means read 61.0, 68.0, 71.7, 73.8, 75.3, 76.1 and
76.4 ps at 3 to 6 us, so the static phase error at slow is about 76 ps with
either filter (the first filter's run was cut off at 73.5 ps while still
rising). That leaves under 4 ps to the specification's 80 ps, and the margin
is set by the pump's switching (below), not by the filter. The typical and
fast runs settle 1 and 0.5 us sooner. In the transistor cycles every cycle
counted 25 ring edges at all three corners, and the spread between the lead
and lag runs fell from -400.1 to 50.8 ps (typical), -399.8 to 71.3 ps (slow)
and -399.4 to 38.8 ps (fast). The ripple rose by 6.5 dB at typical
(V1 11.23 uV), as the transimpedance at 40 MHz predicts, and stays 49 dB
inside the spur limit.

The whole loop on transistors at slow (`python -m benches.pll_bench loop
--full --run-folder` on the slow run folder above, 07:58 to 09:08 UTC, 3672 s
of ngspice CPU) settled at 6.0 us as well, with a drift of 1.58 ps against
2.65 ps for the first filter (`loop_full.md`), a phase error of 75.85 ps, a
step error of 11.04 %, 4.24 mW and 47.9 % duty. Its 20-cycle means read
61.0, 66.6, 70.1, 72.7, 74.3, 75.2 and 75.9 ps at 3 to 6 us, so its tail is
slower than the settling run's and leaves 0.4 ps of the 2 ps criterion.

With the fault patch `tests/faults/c1_units_short.patch` (C1 in 12 of the
36 units) applied to a copy, the model bench at fast read 3.43 dB of peaking
and 2.13 MHz, so the peaking row fails there.

## Where the static phase error comes from

The static error at slow (74 ps) is more than twice that at typical (32 ps),
so we split the charge that the detector and pump deliver in a cycle, on the
schematic pump with its wire estimates (runs of 22:15 UTC). A design deck kept
outside the repository holds cp and c1 with voltage sources at the
settling run's end values and drives the transistor detector, pump and bias
with the reference and a div pulse that has the divider's own edge times
(through 50 Ohm each), at -100, 0 and +100 ps between their vdd/2 crossings.

| Corner | idle leakage into cp, c1 (nA) | charge a cycle at -100, 0, +100 ps (fC) | up, dn pulse at 0 ps (ps) | zero-charge error (ps) | settling run (ps) |
|---|---|---|---|---|---|
| typical | 0.000, 0.001 | -3.80, 2.13, 6.71 | 238, 195 | -36 | -32.5 |
| slow | 0.09, 0.22 | -1.80, 6.16, 11.81 | 301, 244 | -77 | -74.2 |

The zero-charge error, interpolated between -100 and 0 ps, agrees with the
settling runs within 4 ps. Leakage is worth 0.2 ps at slow. The error comes
from the switching: with both inputs crossing together, the up pulse is 43 ps
(typical) and 57 ps (slow) longer than the down pulse, which accounts for 1.65
and 2.3 fC. The rest, about 0.5 and 3.9 fC, comes with the pump's switching.
Both parts grow at slow, at 125 C and 1.71 V.

## Run time

The run of 09:24 UTC in the results above took 785, 744 and 827 s of ngspice
CPU at typical, slow and fast (settling run 145, 171 and 138 s, transistor
cycles 531, 467 and 548 s) in 801, 763 and 843 s of wall time. The run of
02:35 UTC on commit b2e140e, at a load of 12 to 17 on 8 cores:

| Corner | ring curve, pump, filter, start-up, input (s) | settling run (s) | transistor cycles with their first-edge deck (s) | ngspice CPU (s) | wall (s) | settling time points per ns |
|---|---|---|---|---|---|---|
| typical | 140 | 170 | 570 | 880 | 1413 | 5.7 |
| slow | 137 | 162 | 510 | 809 | 1316 | 5.4 |
| fast | 173 | 131 | 596 | 900 | 1438 | 5.9 |

The bench took 13.5 to 15 minutes of ngspice CPU a corner. An earlier run of
the schematic pump at a load of 5 to 9 took 10 to 11 minutes (592 to 666 s),
so much of the rise is the load. The transistor cycles take two thirds of the
time: one of their decks (typical, cells of 21:50 UTC) ran 160 s of CPU for
280 ns and 14,700 time points (11 ms a point) on its own, against 10 s for its
operating point. A 40 or 50 ps step limit saved only 10 to 17 % of a 60 ns
deck, and the KLU solver 5 %, so neither is used. The bench's limit in
`signoff/sacpll.toml` is 45 minutes, 1.9 times the longest wall time of this
run (1438 s, fast).
