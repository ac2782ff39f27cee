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
| `phase_error_ps` | settling | mean phase error of the last 20 cycles, as a magnitude |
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

Run of `signoff sim signoff/sacpll.toml loop --corner typical,slow,fast -j 3`,
as the first step of `make loop-full`, from 02:35 to 03:04 UTC on commit
b2e140e with the working tree's changes (the pump drawn and extracted, its
schematic without wire loads, and this bench's netlist check). The pump is
Magic's extraction with the fingers merged
(`build/extracted/sacpll_cp.merged.spice`, 230 parasitic capacitors,
2892 fF). The three corners ran side by side on the shared 8-core machine at a
load of 12 to 17.

| Corner | Band | vctrl at lock (V) | Kvco (MHz/V) | Icp (uA) | divider delay (ps) | phase error (ps) | settled | drift, last 1 us (ps) | settling end (us) | step error (%) | locked |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 4 | 0.772 | 456 | 38.40 | 699 | 29.95 | yes | 1.13 | 6.0 | 6.67 | 1 |
| slow | 5 | 0.887 | 314 | 40.60 | 909 | 73.51 | no | 2.70 | 6.0 | 9.19 | 1 |
| fast | 2 | 0.897 | 584 | 39.05 | 558 | 26.17 | yes | 1.13 | 4.5 | 9.36 | 1 |

| Corner | ring cycles a divided cycle | lead: first, last error (ps) | lead: vctrl step (mV) | lag: first, last error (ps) | lag: vctrl step (mV) | spread: first, last (ps) | power (mW) | duty (%) |
|---|---|---|---|---|---|---|---|---|
| typical | 25 in all 20 | 200.0, -68.1 | +1.66 | -200.1, 2.3 | -1.43 | -400.1, 70.5 | 4.61 | 49.1 |
| slow | 25 in all 20 | 199.7, -157.7 | +2.87 | -200.1, -55.2 | -1.14 | -399.8, 102.5 | 4.24 | 47.9 |
| fast | 25 in all 20 | 198.5, -57.5 | +1.60 | -200.1, -9.1 | -1.22 | -398.6, 48.4 | 5.37 | 50.8 |

At slow the settling run still misses the 2 ps criterion at the 6 us cap, so
its 73.51 ps is the value at 6 us. The loop is locked there by the bench's
rule (inside 1 ns, moving less than 100 ps a microsecond). Against the
schematic pump with its wire estimates (01:52 UTC, same commit), the static
phase error fell by 2.5 ps at typical and 4.5 ps at fast and by 0.6 ps at
slow, and the slow drift moved from 2.76 to 2.70 ps. The next section gives
the cause of the slow tail.

## Slow settling

At slow the settling run had not met the 2 ps criterion at the 6 us cap. Run
`signoff sim signoff/sacpll.toml loop --corner slow` (01:52 UTC, commit
b2e140e, schematic pump with its wire estimates) drifted 2.76 ps over its last
microsecond and read 74.15 ps. To find the node that was still moving, that
run's own settling deck was run whole to 6 us in one transient, with every
internal node of the pump, the bias block's nodes and the filter saved. Each
node below is sampled 1 ns before every reference edge and averaged over 20
cycles.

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
step. The z-domain model, with each corner's code-30 loop and a -3 ns step,
gives drifts of 1.77, 4.79 and 0.36 ps over 5 to 6 us at typical, slow and
fast. It misses at slow too, by more than the transistors do.

A smaller C1 moves the zero up and speeds the pole. The same slow deck with C1
in 37 units of the present size (66.9 pF at typical) and C2 as two units of
20.26 um (1.66 pF), the other filter parts unchanged, drifted 1.63 ps over 5
to 6 us and read 74.1 ps, against 2.92 ps and 72.4 ps for the present filter
in the same whole-transient form. On the extracted pump (the settling deck of
the 02:35 UTC run) the same change gave 1.58 ps and 73.3 ps, against 3.08 ps
and 71.5 ps. The whole loop on transistors shows the same tail at slow
(2.65 ps, `loop_full.md`). Since R1 is unchanged, the trim codes do not
move. The model, after trim and with the pump and ring of the sign-off run in
`ci.md`, puts the cost in peaking:

| Filter | bandwidth (MHz) typical, slow, fast | peaking (dB) typical, slow, fast | model drift over 5 to 6 us at code 30 (ps) typical, slow, fast |
|---|---|---|---|
| present (46 units, C2 2.08 pF) | 1.96, 2.00, 1.82 | 0.91, 0.79, 1.14 | 1.77, 4.79, 0.36 |
| C1 37 units, C2 1.66 pF | 1.95, 2.01, 1.83 | 1.08, 0.91, 1.35 | 0.61, 2.60, 0.06 |

The margins are thin at both ends: the slow run settles at the cap with
0.4 ps to spare, and fast peaking comes within 0.15 dB of the 1.5 dB limit.
The static phase error at slow (74 ps) does not come from this mode; it comes
from the pump's switching (below).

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

The run of 02:35 UTC in the results above, at a load of 12 to 17 on 8 cores:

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
