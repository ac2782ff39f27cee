# Ring jitter attempts

The random jitter row asks for at most 15 ps from 10 kHz to 20 MHz (stretch
10 ps). Every figure below is a model estimate from schematic simulations. The
model bench takes the ring's impulse sensitivity from small charge kicks in a
transient, the device noise from .noise at frozen points of the cycle, and the
pump, filter and divider noise from their own .noise runs, and shapes them
with the trimmed loop. Nothing is extracted. The runs date from 2026-12-20
22:28 UTC to 2026-12-21 00:14 UTC, on the uncommitted work tree above commit
2c22a39.

Almost all of the jitter comes from flicker noise in the ring's bias chain.
It moves every stage together, like noise on vctrl, and the loop cannot
remove it between the filter zero near 110 kHz and the 2 MHz bandwidth.

## Results

| Attempt | Ring | Run | jitter_ps (ring, pump, filter, divider) | ring_pn_1mhz_dbc | ring_fom_db | ring power (mW) | band_drift_margin_v |
|---|---|---|---|---|---|---|---|
| 0 | ring as of 22:28 | model bench at each corner | 79.1 (79.1, 0.93, 1.42, 0.21) at slow | -72.0 | 131.1 | 1.25 | tt +0.128, ss +0.051, ff -0.014 |
| 1 | 1:2 starving mirror from parallel copies | model bench script, slow, design copy of the netlist | 68.4 (68.4, 0.93, 1.42, 0.21) | -73.3 | 131.4 | 1.53 | ss +0.052 |
| final | ring of attempt 0, run again | model bench at each corner, 00:00 to 00:14 UTC | 79.1 (79.1, 0.93, 1.42, 0.21) at slow | -72.0 | 131.1 | 1.25 | tt +0.128, ss +0.051, ff -0.014 |

Attempt 0 is the ring after its last redesign, with the figures of the model
bench at each corner (`signoff sim signoff/sacpll.toml model --corner C`).
The ring of attempt 0 is the one kept, because attempt 1 misses the drift
row at fast. The final row comes from these runs on the kept ring:

```
signoff sim signoff/sacpll.toml model --corner slow
signoff sim signoff/sacpll.toml model --corner fast
signoff sim signoff/sacpll.toml model --corner typical --out build/work/ringnoise/sim_typical
```

The bench prints jitter at slow only, where the row applies.

## Attempt 1: lower flicker noise in the starving bias

Attempt 1 runs the starving mirror at 1:2 instead of 1:4. xpmir, xnbias,
xnpb and xppb each become two parallel copies of their former device, so the
diodes carry twice the current at the same current density and the stage
current stays as it was. The diodes' noise reaches the starving devices
multiplied by the mirror ratio, so halving the ratio halves the noise power
from the diodes. The ring's power at typical rose by 0.3 mW, to 1.74 mW in
band 0 and 1.80 mW in band 7 (vco bench).

The model bench script ran at slow on a design copy of the netlist with the
slow corner's header (`python -m benches.pll_bench model` with the SIGNOFF
variables set by hand, 23:44 to 23:51 UTC, 411 s of ngspice CPU). It locked
N = 25 in band 5 at 0.885 V as before and left the margins as they were (lock margin
0.128 V, band-drift margin 0.052 V, no band calibration errors). The vco
bench at all three corners met its rows (vco_low 0.630 GHz at fast, vco_high
1.262 GHz and vco_overlap 52.2 % at slow), but the vco_drift bench did not:

| vco_drift, drift_ppm | typical | slow | fast |
|---|---|---|---|
| attempt 1 | 10.7 | 21.6 | 61.1 |
| attempt 0 (final run) | 14.5 | 3.5 | 15.3 |

The fast reading is band 7, where every bank switch is open, and the slow one
is band 4. We did not find out in the time available why the stronger diodes
change the drift after enable. vco_top was stopped when the drift row
failed, and the model bench at fast was not run on attempt 1.

### Steps that were not kept

We first compared netlists in a design deck that reuses the unchanged ring's
impulse sensitivity (band 5, vctrl 0.886 V, slow) and reruns only the ring's
.noise. It reads 79.0 ps for the unchanged ring and is optimistic for
changed rings, since it keeps the old cycle. Rings that looked useful there
then went through the vco deck or the model bench script
(`python -m benches.pll_bench model` on a design copy of the netlist with the
slow corner's header).

| Change | Design deck, ring part (ps) | Full run |
|---|---|---|
| RC low-pass on xnfloor's gate (res_high_po 0.35/1000 um, ten 29.92 um MIM squares, about 18 pF), xnib and xnfloor at twice W and L | 67.7 | not run alone |
| as above, with xnbias, xnpb, xppb and the six starving devices at twice W and L | 48.9 | model bench failed: no ring edges in band 0's first window |
| twice W and L for the diodes and starving devices, no filter | 61.2 | vco deck at slow and fast: small-swing mode at 1.9 to 4 GHz, 5 and 25 failed measures |
| three times W and L, no filter | 55.5 | not run |
| diodes, xnib and xnfloor at twice W and L, starving devices unchanged | not run | stage current 27 % low at slow (design deck) |
| source resistors under the diodes and starving devices (about 1.6 kOhm for a diode, a quarter of it for a starving device) | 14.9, not meaningful since the deck keeps the old cycle | vco deck at slow: 1.50 to 2.06 GHz, 103 MHz/V in band 5, the ring no longer starved; model bench failed on a non-monotonic curve |
| 1:2 mirror with single 9.6 um diodes, xnib and xnfloor at twice W and L | 61.0 | model bench, slow: 71.7 ps (71.7, 0.98, 1.51, 0.21), -72.8 dBc/Hz, 131.3 dB, 1.40 mW, band-drift margin -0.486 V at N = 27 |
| 1:2 mirror from parallel copies (attempt 1) | 65.0 | model bench, slow: 68.4 ps, see above |
| 1:1.33 and 1:1 mirrors from parallel copies | 59.6 and 56.7 | not run, about 0.55 and 0.82 mW more |

The filter was dropped for two reasons. With the larger starving devices the
ring broke regardless, and a corner near 9 kHz settles over about 90 us after
power-up, while band search starts after a 2 us wait. It would need a bypass
switch that the sequencer closes during the start-up wait, which the ring's
ports do not offer.

The single wider diodes shifted the stage current by -3 % at slow and +2 % at
fast. The slow curves moved by 1.6 %, N = 27 then picked band 7 hot, and band
7 at -40 C and 1.89 V could not come down to 1.08 GHz. Parallel copies of the
old devices keep the current to 0.01 % at all three corners (design deck).

Even attempt 1 leaves the ring's part at 68 ps at slow, against 15 ps.
In the .noise of one stage's pull-down current at a frozen point (design
deck), the two xnbias copies still give 45 %, the starving device's own
flicker 22 %, xnib 19 % and the bias block's xmn1 5 %. Reaching 15 ps
needs about 13 dB less ring flicker noise. Larger starving devices need a ring that
tolerates their drain capacitance, and a floor filter needs a start-up
bypass.

## ff band drift

No change was tried for the ff band-drift margin. The final model bench at
fast reads -0.014 V at N = 20, the same as attempt 0, with one band
calibration error case, so the band_drift row stays missed at fast.
