# Band-drift margin attempts

The band-drift row (`band_drift`, a row of the project's own, at least 0 V)
takes, for every N from 20 to 27 at each process corner, the band that the
logic's rule picks from the ring's curves at one end of the temperature and
supply range (-40 C with 1.89 V, or 125 C with 1.71 V) and the lock point of
that band at the other end. It prints the least distance of that lock point
from 0.5 or 1.2 V. The figures come from the model bench
(`signoff sim signoff/sacpll.toml model --corner C`), which simulates every
band's curve at the corner and at both extremes (schematic ring), and runs
`model/calibration.py`'s band rule on them. All runs are of 2026-12-20 and
2026-12-21 (UTC).

| Attempt | Ring | typical (V) | slow (V) | fast (V) | Worst case |
|---|---|---|---|---|---|
| 0 | ring kept, with held bank plates, saturated starving devices and the floor mostly from vdd through a resistor | +0.128 | +0.051 | -0.014 | fast, N = 20, band 0 picked cold, locks at 0.486 V hot |
| 1 | attempt 0 with a smaller ibias part of the floor (design decks only) | not recorded | below 0 | +0.10 to +0.13 | slow: band 7 at -40 C and 1.89 V no longer came down to 1.08 GHz |
| 2 | attempt 0 with band 0's own capacitor xcs1 enlarged from 3.0 to 3.8 um a side on both nodes | not run | not run | -0.114 | fast, N = 21, band 1 picked cold, locks at 0.386 V hot |

Attempt 0 is the ring in `circuits/sacpll_vco.spice`; its figures are those
of the sign-off run recorded in `runs/ci.md`. Attempt 1 was tried in design
decks with the ring's own margin script before the ring was settled, and
withdrawn. Attempt 2 was run on a clone of the tree at commit fb169a4 with
only the two capacitors and their switches changed. It lowered the ring's
lowest frequency at fast from 0.628 to 0.602 GHz and its highest at slow from
1.262 to 1.239 GHz (vco bench), and left bandwidth, peaking and lock time met
at fast (1.87 MHz, 1.12 dB, 11.6 us). With band 0 lower, N = 21 picks band 1
at -40 C and 1.89 V, and band 1 is as much too fast at 125 C and 1.71 V as
band 0 was, so the margin fell to -0.114 V. The attempt was withdrawn.

Both failing cases come from the low bands at fast transistors running 15 to
28 % faster at 125 C and 1.71 V than at -40 C and 1.89 V, against band steps
of 7 to 13 %. Moving one band cannot fix that. The ring's temperature
coefficient at fast must come down, which needs a current floor tied neither
to vdd nor to the beta multiplier's rise with temperature.
