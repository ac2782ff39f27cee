# Band-drift margin attempts

The band-drift row (`band_drift`, a row of the project's own) takes, for every
N from 20 to 27 at each process corner, the band that the logic's rule picks
from the ring's curves at one of the four temperature and supply extremes
(-40 C and 125 C, each with 1.71 V and 1.89 V) and the lock point of that band
at each of the other three. It prints the least distance of those lock points
from 0.5 or 1.2 V. The row was first set at 0 V with two extremes (-40 C with
1.89 V and 125 C with 1.71 V, attempts 0 to 2) and is now at least 0.1 V with
all four (attempts 3 to 6). The figures come from the model bench
(`signoff sim signoff/sacpll.toml model --corner C`), which simulates every
band's curve at the corner and at the extremes (schematic ring), and runs
`model/calibration.py`'s band rule on them. All runs are of 2026-12-20 and
2026-12-21 (UTC).

| Attempt | Ring | typical (V) | slow (V) | fast (V) | Worst case |
|---|---|---|---|---|---|
| 0 | ring kept, with held bank plates, saturated starving devices and the floor mostly from vdd through a resistor | +0.128 | +0.051 | -0.014 | fast, N = 20, band 0 picked cold, locks at 0.486 V hot |
| 1 | attempt 0 with a smaller ibias part of the floor (design decks only) | not recorded | below 0 | +0.10 to +0.13 | slow: band 7 at -40 C and 1.89 V no longer came down to 1.08 GHz |
| 2 | attempt 0 with band 0's own capacitor xcs1 enlarged from 3.0 to 3.8 um a side on both nodes | not run | not run | -0.114 | fast, N = 21, band 1 picked cold, locks at 0.386 V hot |
| 3 | low-Vt bias chain (xnbias, xnpb, xnib, xnfloor, xns1 to xns3), the V-to-I resistor xrv2i in n-diffusion at about 4.3 kOhm, and a floor of 3.5x ibias plus vdd through xnf2 and 30 kOhm | not run | +0.131 | +0.187 | the trim code fell below 16 at slow and fast, so calibration set cal_error |
| 4 | attempt 3 with xrv2i at about 6 kOhm, and a floor of 4x ibias plus vdd through 22 kOhm | +0.144 | +0.050 | +0.110 | slow, N = 20, band 2 picked at 125 C and 1.89 V, locks at 1.150 V at -40 C and 1.71 V |
| 5 | attempt 4 with no floor from vdd: 5x ibias plus a gate-source voltage over 11 kOhm (xnvgs, xnvgf, xrvgs, xcvgs), and band 0's own capacitor xcs1 enlarged from 3.0 to 4.4 um a side | +0.163 | +0.045 | +0.137 | slow, N = 25, band 4 picked at -40 C and 1.89 V, locks at 1.155 V at 125 C and 1.71 V |
| 6 | attempt 5 merged with the low-noise ring of runs/jitter_attempts.md (attempt 7 there): 1:1 low-Vt starving mirrors, long xnib and xnfloor with a low-pass on the floor's gate, floorplan wire loads | +0.105 | +0.065 | +0.092 | slow, N = 25, band 4 picked at -40 C and 1.89 V, locks at 1.135 V at 125 C and 1.71 V; fast, N = 20 sets cal_error in 6 of 24 cases |

Attempt 0 is the ring as it stood before attempt 3; its figures are those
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

## Attempts 3 to 5

Attempts 3 to 5 start from the ring of attempt 0 with the bias chain's
nfets (xnbias, xnpb, xnib, xnfloor, xns1 to xns3) changed to
`nfet_01v8_lvt` at the same sizes for flicker noise. That ring alone gave
-0.088 V at typical, -0.715 V at slow and -0.028 V at fast, with 12 lock
cases setting cal_error at fast. At slow, band 7 at -40 C ran 11 % faster at
1.89 V than at 1.71 V, and its curve was flat below 0.5 V where xnv2i was
still off, so N = 27 picked at 1.71 V extrapolated to a lock point of -0.215 V
at 1.89 V.

Design decks that held vctrl and read the summed current beside the ring's
frequency separated the causes. At a fixed current and supply, the ring at
125 C runs 3 to 5 % (band 0) to 15 to 19 % (band 7) slower than at -40 C, because the
upper bands' delay holds more of the stages' own switching. At a fixed
current, going from 1.71 to 1.89 V slows the fast ring by 9 %, as a starved
stage's delay goes as C vdd / I, but speeds the slow ring at -40 C up by 3 %.
The old floor rose 22 % from -40 to 125 C at fast, mostly through the copy of
ibias (ibias itself rises 47 %), and 11 to 12 % from 1.71 to 1.89 V through
xnf2. Band 0 at fast therefore ran 14 to 15 % fast when hot, and band 7 at slow
11 % fast at 1.89 V when cold.

Three changes followed. A larger share of the current from xnv2i raises the
ring's relative gain, so a given drift moves the lock point less. xrv2i in
n-diffusion (temperature coefficient 1.42e-3 per K against 0.51e-3 for
`res_high_po`) cancels the fall of xnv2i's threshold when hot, and held the
V-to-I current at 0.86 V within 1 % from -40 to 125 C at fast. The gain
cannot rise freely, though, because the trim code N x target / slope must
stay at 16 or more. In attempt 3 (about 2x the old gain) it fell below 16 at
slow and fast, calibration set cal_error, and the fast loop ran at the
nominal code with 4.66 MHz of bandwidth. Attempt 4 kept the gain at about
1.5x (trim code 19 to 21, bandwidth 1.86 to 1.94 MHz). It met at typical and
fast, but slow stayed at +0.050 V: the floor through xnf2 still made the slow
ring 9 % faster at 1.89 V when cold, and at 125 C and 1.89 V band 5 ran 14 %
above -40 C and 1.71 V at 0.62 V.

Attempt 5 takes no floor current from vdd. Besides the copy of ibias, xnvgs
(weak inversion on a 1/40 copy of the summed current) has its gate-source
voltage held across xrvgs by the follower xnvgf. That current falls with
temperature and is largest with slow transistors (44 uA at -40 C and
34 uA at 125 C at slow, operating points with the bias block), so it offsets the ibias copy's rise and keeps the
slow corner's low-supply, cold extreme from dropping behind. Without xcvgs
the loop rang near 135 MHz and spread the ring's periods by 45 % in a
design deck. A first version with 4x ibias and 9 kOhm gave +0.181 V at fast
but -0.023 V at slow, where the ring now ran 9 % faster at -40 C and 1.89 V
than at 125 C and 1.71 V. With 5x ibias and 11 kOhm the temperature balance
at slow is near its best (+0.101 V typical, +0.021 V slow, +0.111 V fast), but
at fast and 125 C band 0 read 10.9 % above the count of N = 20, so six lock
cases at fast, and N = 20 at the crossing of fast, 125 C and 1.71 V, set
cal_error. Enlarging xcs1 (band 0's capacitor alone, with its switch xss1
widened from 1.94 to 4.2 um to keep its time constant) lowered band 0 by 3 to
4 % and cleared those cases. It also moved bands 1 and 4 by about 1 %
through the open plates. The table gives this final version.

| Figure (attempt 5, final) | typical | slow | fast | fast, 125 C, 1.71 V |
|---|---|---|---|---|
| band_drift_margin_v (V) | +0.163 | +0.045 | +0.137 | +0.136 |
| band_cal_error_cases | 0 | 0 | 0 | 0 |
| trim code at N = 25 | 21 | 21 | 19 | 18 |
| bandwidth (MHz) | 1.92 | 1.90 | 1.85 | 1.89 |
| peaking (dB) | 1.03 | 0.86 | 1.29 | 1.20 |
| lock_time (us) | 13.2 | 13.2 | 13.2 | 13.2 |
| vco_low (GHz) | 0.531 | 0.513 | 0.570 | 0.712 |
| vco_high (GHz) | 1.608 | 1.287 | 1.923 | 1.660 |
| vco_overlap (%) | 72.4 | 67.6 | 73.6 | 75.8 |
| vco_drift (ppm) | 10.8 | 5.1 | 8.8 | not run |
| div_top_error | 0 | 0 | 0 | not run |
| ring power at typical, bands 0 to 7 (mW) | 1.52 to 1.57 | | | |

At slow the two cases under 0.1 V are N = 25 (band 4 picked at -40 C and
1.89 V, lock point 1.155 V at 125 C and 1.71 V) and N = 27 (band 7 picked at
125 C and 1.71 V, lock point 0.568 V at -40 C and 1.89 V). Both come from the
same pair of extremes, where the slow ring at 0.86 V spans 6.5 % in band 4
and 14.7 % in band 7. Two properties of the ring set this, and the floor can
only share them out. At a fixed current the upper bands lose 15 to 19 % from
-40 to 125 C and band 0 only 3 to 5 %, so one temperature coefficient of the
current leaves several percent between bands. And with slow transistors at
-40 C the stages switch slowly enough that the ring at a fixed current runs
about 3 % faster at 1.89 V than at 1.71 V, while with fast transistors a
starved stage runs 9 % slower at 1.89 V, so no single supply coefficient of
the floor suits both corners. Within the trim code's lower limit of 16 the
gain cannot grow enough to absorb that spread together with the band
search's error of up to half a band step (band 4 to 5 is 13 %).

The new floor adds little noise on its own. A `.noise` run at typical with
the ring stopped and vctrl at 0.846 V gave 21.4 nV/rtHz at 100 kHz on the
starving gate line nbias, against 20.8 nV/rtHz for the low-Vt ring before
attempt 3, and xrvgs with xnvgs carry about 1.3 % of that power (xnbias and
xnib carry over 60 %). The model bench's jitter estimate at slow read 42.3 ps
(band 6 locked at 0.72 V) against 35.4 ps before attempt 3 (band 5 at
0.88 V); both miss the 15 ps row. At slow, -40 C and 1.71 V, psum sits at
0.77 V under the follower's 1.29 V gate, so xnvgf runs in triode there. The
loop still holds the floor at 44 uA.

## Attempt 6: the merged ring

The floor of attempt 5 and the low-noise bias chain were designed side by
side on separate trees and merged into `circuits/sacpll_vco.spice`. The
merged ring is the one now committed. The model bench ran at the three
corners (`signoff sim signoff/sacpll.toml model --corner typical,slow,fast
-j 3 --out build/work/me/m4_model`, 2026-12-21 20:28 to 20:35 UTC, 270, 332
and 263 s of ngspice CPU):

| Figure | typical | slow | fast |
|---|---|---|---|
| band_drift_margin_v (V) | +0.105 | +0.065 | +0.092 |
| worst case | N = 20, band 0 picked at 125 C and 1.89 V, 1.095 V at -40 C and 1.71 V | N = 25, band 4 picked at -40 C and 1.89 V, 1.135 V at 125 C and 1.71 V | N = 20, band 0 picked at -40 C and 1.71 V, 0.592 V at 125 C and 1.71 V |
| band_cal_error_cases | 0 | 0 | 6 |
| trim code at N = 25 | 21 | 21 | 19 |
| Kvco at lock (MHz/V) | 638.8 | 489.6 | 845.5 |
| bandwidth (MHz), peaking (dB) | 1.98, 1.01 | 1.95, 0.84 | 2.00, 1.23 |
| ring_window_drift_pct | 0.27 | 1.18 | 0.22 |

The wire loads of the floorplan and the 1:1 mirrors, whose current was set to
keep band 5 at 1.0 GHz at slow, leave band 0 a few percent faster than in
attempt 5 against the other bands, because its bank holds most of its node
capacitance. At fast, 125 C, band 0 then reads 14 % above N = 20's 0.8 GHz
at vmid, so the six cases picked at 125 C set cal_error. Enlarging xcs1 from
4.4 to 5.2 um a side was tried (`build/work/me/m2_model`, fast and typical)
and left band 0 at 125 C within 0.3 % of where it was: its current returns
through xsk, so more capacitance behind com hardly loads the node, while the
larger plate and switch slowed band 7 by 2 % at slow (vco_high 1.258 against
1.285 GHz). It was withdrawn.

The window drift of 1.18 % at slow is in band 0 at -40 C and 1.89 V, in the
first window (0.35 V), which also holds the ring's start, so it is the floor
still settling after the ring starts. Every later window of that run stays
under 0.15 %, and every other band's windows under 0.3 %.

The row stays pending at +0.065 V (slow), with the analysis of attempts 3 to
5 above, and band_cal_error_hot stays open with the fast, 125 C cases.
