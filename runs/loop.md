# Loop bench: settling run and transistor cycles

The loop bench (`benches/pll_bench.py loop`, run by signoff at every corner)
closes the loop twice, as the specification allows when the whole transistor
loop would take over 30 minutes a corner. Both runs use N = 25, trim code 30
and the corner's schematic netlists with their estimated wire loads. Nothing
is extracted.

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

Run of `signoff sim signoff/sacpll.toml loop --corner typical,slow,fast`, as
the first step of `make loop-full`, on the working tree after the ring repair
(22:15 UTC), three corners side by side on the shared 8-core machine.

| Corner | Band | vctrl at lock (V) | Kvco (MHz/V) | Icp (uA) | divider delay (ps) | phase error (ps) | settled | drift, last 1 us (ps) | settling end (us) | step error (%) | locked |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 4 | 0.772 | 456 | 38.40 | 699 | 32.5 | yes | 1.88 | 5.5 | 6.36 | 1 |
| slow | 5 | 0.887 | 314 | 40.60 | 909 | 74.2 | no | 2.76 | 6.0 | 8.81 | 1 |
| fast | 2 | 0.897 | 583 | 39.05 | 558 | 30.7 | yes | 1.53 | 5.0 | 8.86 | 1 |

| Corner | ring cycles a divided cycle | lead: first, last error (ps) | lead: vctrl step (mV) | lag: first, last error (ps) | lag: vctrl step (mV) | spread: first, last (ps) | power (mW) | duty (%) |
|---|---|---|---|---|---|---|---|---|
| typical | 25 in all 20 | 199.9, -68.1 | +1.65 | -200.1, -2.6 | -1.41 | -400.0, 65.5 | 4.61 | 49.1 |
| slow | 25 in all 20 | 199.7, -151.9 | +2.75 | -200.1, -57.2 | -1.11 | -399.8, 94.7 | 4.24 | 47.9 |
| fast | 25 in all 20 | 198.5, -57.5 | +1.60 | -200.1, -7.6 | -1.19 | -398.6, 49.9 | 5.37 | 50.8 |

At slow the settling run had not met the 2 ps criterion at the 6 us cap, so
its 74.2 ps is the value at 6 us. The 20-cycle mean was still moving away from
zero by 1.6 and then 1.1 ps a half microsecond. If it goes on decaying at that
rate, it settles near 77 ps. The loop is locked there by the bench's rule
(inside 1 ns, moving less than 100 ps a microsecond). At slow the loop gain
before trim is 0.73 of typical (Kvco 314 against 456 MHz/V, Icp 40.6 against
38.4 uA), and the tail of the 3 ns step decays more slowly.

## Where the static phase error comes from

The static error at slow (74 ps) is more than twice that at typical (32 ps),
so we split the charge that the detector and pump deliver in a cycle. A design
deck kept outside the repository holds cp and c1 with voltage sources at the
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

| Corner | ring curve, pump, filter, start-up, input (s) | settling run (s) | transistor cycles with their first-edge deck (s) | ngspice CPU (s) | wall (s) | settling time points per ns |
|---|---|---|---|---|---|---|
| typical | 105 | 96 | 436 | 637 | 660 | 5.7 |
| slow | 75 | 105 | 412 | 592 | 615 | 5.4 |
| fast | 97 | 98 | 471 | 666 | 688 | 5.9 |

The bench takes 10 to 11 minutes of ngspice CPU a corner, twice the 5-minute
target. The machine ran other simulations at the same time (load 5 to 9 on 8
cores), which inflates the CPU figures. The transistor cycles take two thirds
of the time: one of their decks (typical, cells of 21:50 UTC) ran 160 s of
CPU for 280 ns and 14,700 time points (11 ms a point) on its own, against 10 s
for its operating point. A 40 or 50 ps step limit saved only 10 to 17 % of a
60 ns deck, and the KLU solver 5 %, so neither is used.
The bench's limit in `signoff/sacpll.toml` is 45 minutes, three times the
longest wall time of an earlier run of the same bench (896 s, fast).
