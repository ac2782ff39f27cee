# Ring jitter attempts

The random jitter row asks for at most 15 ps from 10 kHz to 20 MHz (stretch
10 ps). Every figure below is a model estimate from schematic simulations. The
model bench takes the ring's impulse sensitivity from small charge kicks in a
transient, the device noise from .noise at frozen points of the cycle, and the
pump, filter and divider noise from their own .noise runs, and shapes them
with the trimmed loop. Nothing is extracted. Attempts 0 and 1 ran from
2026-12-20 22:28 UTC to 2026-12-21 00:14 UTC, on the uncommitted work tree
above commit 2c22a39. Attempts 2 and 3 ran from 2026-12-21 02:10 to 03:30 UTC,
each on a copy of the tree at commit b2e140e in which only
`circuits/sacpll_vco.spice` was changed. `circuits/sacpll_vco.spice` itself
still holds the ring of attempt 0.

Almost all of the jitter comes from flicker noise in the ring's bias chain.
It moves every stage together, like noise on vctrl, and the loop cannot
remove it between the filter zero near 110 kHz and the 2 MHz bandwidth. In
the ring of attempt 0, 71 % of the ring's part lies between 300 kHz and 3 MHz
(phase noise by source from the model bench at slow).

## Results

| Attempt | Ring | Run | jitter_ps (ring, pump, filter, divider) | ring_pn_1mhz_dbc | ring_fom_db | ring power (mW) | band_drift_margin_v |
|---|---|---|---|---|---|---|---|
| 0 | ring as of 22:28 | model bench at each corner | 79.1 (79.1, 0.93, 1.42, 0.21) at slow | -72.0 | 131.1 | 1.25 | tt +0.128, ss +0.051, ff -0.014 |
| 1 | 1:2 starving mirror from parallel copies | model bench script, slow, design copy of the netlist | 68.4 (68.4, 0.93, 1.42, 0.21) | -73.3 | 131.4 | 1.53 | ss +0.052 |
| 2 | degenerated nfet starving mirror | model bench at slow, tree copy | none, the estimate stopped at its Kvco check | | | 1.22 (vco bench at slow, band 4) | ss -5.26 |
| 3 | 1:1 starving mirrors from parallel copies, degenerated floor mirror | model bench at each corner, tree copy | 47.5 (47.5, 0.91, 1.36, 0.21) at slow | -76.2 | 133.0 | 2.09 | tt +0.116, ss +0.035, ff -0.043 |
| final | ring of attempt 0, run again | model bench at each corner, 00:00 to 00:14 UTC | 79.1 (79.1, 0.93, 1.42, 0.21) at slow | -72.0 | 131.1 | 1.25 | tt +0.128, ss +0.051, ff -0.014 |

The ring of attempt 0 stays in `circuits/sacpll_vco.spice`. Attempt 3 is
the lowest jitter, but it moves the fast corner's band-drift margin from
-0.014 to -0.043 V and its calibration errors over temperature from one N to
two. A band choice that still holds at the other end of the temperature
range is weighed above a jitter figure that neither ring meets, so the row
stays pending with 47.5 ps as its best attempt and 79.1 ps as the design's
figure.

Attempt 0 is the ring after its last redesign, with the figures of the model
bench at each corner (`signoff sim signoff/sacpll.toml model --corner C`).
The ring power is the model bench's, taken in the kick transient at slow in
the band that N = 25 locks in (band 5). The final row comes from these runs
on the ring of attempt 0:

```
signoff sim signoff/sacpll.toml model --corner slow
signoff sim signoff/sacpll.toml model --corner fast
signoff sim signoff/sacpll.toml model --corner typical --out build/work/ringnoise/sim_typical
```

The bench prints jitter at slow only, where the row applies. Attempts 2 and 3
were run from the root of their tree copy with
`signoff sim signoff/sacpll.toml BENCH --corner C --out DIR` for the vco,
vco_drift and vco_top benches at all three corners and the model bench at
slow (attempt 3 also at typical and fast), two runs at a time.

## Where the noise comes from

Two design decks guided the attempts. The first holds x1 at mid-swing with
its stage pulling down or up (slow, band 5, vctrl 0.886 V) and lists every
device's part of the noise in that current. The second reruns the model
bench's frozen-cycle .noise of a changed ring against the ISF of attempt 0 and
gives the ring's part of the jitter at slow. It read 79.0 ps for attempt 0 and
flatters rings that change their cycle. For the ring of attempt 0 the first
deck gives:

| Device | Pull-down current, 100 kHz | Pull-up current, 100 kHz |
|---|---|---|
| xnbias (nfet diode, 5/0.3 um) | 62 % | 40 % |
| xnpb (nfet copy of xnbias) | | 44 % |
| xns1 (nfet starving device, 20/0.3 um) | 15 % | |
| xnib (ibias diode) | 13 % | 8.5 % |
| bias block (xmn1, xmn2, xmp2 and others) | 6 % | 3.5 % |
| xnfloor | 2.6 % | 1.7 % |
| every pfet of the ring together | under 2 % | under 2 % |

The short nfets of the starving mirror carry most of it. The diodes have a
quarter of the starving devices' area, and the 1:4 mirror passes their
relative noise on unchanged, so they give four times as much as the starving
devices themselves. The kit's pfets are far quieter.

## Attempt 2: degenerated nfet starving mirror

Each nfet of the starving mirror got a res_high_po degeneration unit in its
source (w 0.69 um, l 4 um, about 2.4 kOhm at typical): one under xnbias and
one under xnpb, and four in parallel under each of xns1 to xns3, so the ratio
stays 1:4. xpmir went from 24 to 25.6 um to give back the 5 % of stage current
that the lower drain voltage of xpmir and the smaller channel-length
modulation of the starving devices took away. At the frozen point the stage
currents then stayed within 2.5 % of attempt 0 at the three corners and at
-40 C with 1.89 V and 125 C with 1.71 V, for vctrl 0.5, 0.8 and 1.2 V.

Estimate before the run: with about 0.2 V across each unit, gm R of the
nfets is about 1.5, so their flicker noise falls by a factor of about 6 in
power. The nfet mirror's 77 % (pull-down) and 84 % (pull-up) would become
13 to 14 %, and the ring's part about 79 ps times the square root of 0.35,
45 ps. The design deck read 37 ps.

The ring did not keep its cycle. A starving device's source rests at vss
while its stage is idle, so each transition starts with the whole gate
overdrive until the device's own source capacitance charges through about
600 Ohm. The ring ran faster and less starved:

| Attempt 2 | typical | slow | fast |
|---|---|---|---|
| vco_low (GHz, at most 0.8) | 0.711 | 0.637 | 0.807, missed |
| vco_high (GHz, at least 1.08) | 1.902 | 1.427 | 2.663 |
| vco_overlap (%, at least 10) | 35.8 | 24.6 | 47.4 |
| vco_drift (ppm, at most 50) | 10.6 | 4.0 | 12.9 |
| vco_top, div_top_error (at most 0.01) | 0, top 2.04 GHz | 0, top 1.49 GHz | 0, top 2.86 GHz |
| ring power in band 4 (mW, vco bench) | 1.52 | 1.22 | 2.03 |

At fast, band 5 read -810 MHz/V, so its curve is not monotonic. The model
bench at slow found a band-drift margin of -5.26 V at N = 27, and its noise
estimate stopped at the check of the frozen cycle against the ring's curve
(351 against 233 MHz/V). The frozen points hold each source node at its DC
level, which the switched stage never reaches, so the estimate does not apply
to this ring. Attempt 2 was withdrawn.

## Attempt 3: 1:1 starving mirrors and a degenerated floor mirror

Attempt 3 leaves the switched path as it was and works on the devices that
carry DC only:

- xpmir, xnbias, xnpb and xppb each became four parallel copies of the former
  device, so both mirrors are 1:1 and each diode has the area of one starving
  device. The copies of xpmir are 23.4 um wide rather than 24 um, to trim the
  stage current after the floor change below.
- xnib and xnfloor got res_high_po degeneration units (w 0.69 um, l 60 um,
  about 29 kOhm), one under xnib and six in parallel under xnfloor, with
  about 0.3 V across them. xnfloor went from 10 to 12 um. The floor then
  follows ibias by the resistor ratio.

At the frozen point the stage currents stayed within 1.7 % of attempt 0 at
the three corners and both extremes, for vctrl 0.5, 0.8 and 1.2 V.

Estimate before the run: the 1:1 mirrors divide the diodes' parts by four,
62 % to 15.5 % in the pull-down current and 84 % to 21 % in the pull-up
current. The degenerated floor mirror removes most of xnib's 13 % and 8.5 %.
That leaves about 38 % and 26 %, and a ring part of about 79 ps times the
square root of 0.32, 45 ps. The design deck read 47.3 ps. Attempt 1 drifted
by 61 ppm at fast with a 1:2 mirror of copies, so the drift was the row to
watch.

| Attempt 3 | typical | slow | fast |
|---|---|---|---|
| vco_low (GHz, at most 0.8) | 0.583 | 0.548 | 0.638 |
| vco_high (GHz, at least 1.08) | 1.524 | 1.256 | 1.787 |
| vco_overlap (%, at least 10) | 65.2 | 51.1 | 71.8 |
| vco_drift (ppm, at most 50) | 4.0 | 6.1 | 7.4 |
| vco_top, div_top_error (at most 0.01) | 0, top 1.73 GHz | 0, top 1.35 GHz | 0, top 2.15 GHz |
| ring power in band 4 (mW, vco bench) | 2.38 | 2.00 | 3.00 |
| model bench: bandwidth (MHz), peaking (dB), lock time (us) | 2.01, 0.90, 11.6 | 2.06, 0.79, 12.35 | 1.93, 1.10, 11.6 |
| band_drift_margin_v (at least 0) | +0.116 | +0.035 | -0.043, missed |

The vco, vco_drift and vco_top rows stay met at every corner, and the drift
of attempt 1 did not come back. The model bench at slow locked N = 25 in band
5 at 0.894 V with pump code 35 and gave 47.5 ps (47.5, 0.91, 1.36, 0.21),
-76.2 dBc/Hz at 1 MHz and a figure of merit of 133.0 dB. The ring's power
rose by about 0.9 mW at typical, so the whole loop in lock would take about
5.5 mW against 20 mW.

The band-drift margin moved the wrong way at slow and fast: +0.035 V at slow
(attempt 0: +0.051 V) and -0.043 V at fast (attempt 0: -0.014 V, with two
band calibration error cases instead of one). The degenerated floor follows
ibias by the resistor ratio of about 6 at every corner, where the
channel-length modulation of xnfloor gave 5.4 at fast, 5.6 at typical and
5.7 at slow (frozen point, vctrl 0.8 V). The ring at fast therefore runs
1.1 to 1.5 % faster than attempt 0 in band 0 (0.813 against 0.805 GHz at
0.5 V, 125 C and 1.71 V), and N = 20 picked cold locks at 0.457 V hot. The
same shift raises vco_low at the crossing with fast transistors at 125 C and
1.71 V from 0.804 to 0.812 GHz (vco bench with `--at temp=125 --at vdd=1.71`
on both rings, a miss that was already listed). At slow the ring is
0.3 % slower, and N = 27 picked cold locks at 1.165 V hot. No single trim of
the stage current helps both, since slow wants the ring faster and fast wants
it slower.

The 1:1 copies alone, with xpmir back at 24 um and the floor as in attempt 0,
ran through the same benches except vco_top. They gave 59.1 ps (59.1, 0.93,
1.43, 0.20) at slow, -74.6 dBc/Hz and 131.4 dB at the same ring power, and
band-drift margins of +0.049 V at slow and -0.029 V at fast (two band
calibration error cases). The vco rows read within 0.4 % of attempt 0 at
every corner (0.548, 1.261 GHz and 52.1 % at slow, 0.576, 1.523 GHz and
66.4 % at typical, 0.626, 1.782 GHz and 72.8 % at fast), and vco_drift read
1.1, 4.0 and 9.2 ppm at slow, typical and fast. Even so, band 0 at fast,
125 C and 1.71 V runs 0.6 % faster (0.809 against 0.805 GHz at 0.5 V), so
the fast margin is sensitive to the bias lines' loading as well.

In the first design deck the pull-down current of attempt 3 is 4 dB quieter
at 300 kHz than that of attempt 0. Its noise is now the starving device's own
flicker (37 %), the four diodes (37 %) and the bias block (18 %). The
pull-up current's noise is the diodes and their copies (74 %) and the bias
block (16 %).

### Steps that were not kept

These ran in the design deck only, ring part at slow against the ISF of
attempt 0.

| Change | Design deck (ps) | Why it was dropped |
|---|---|---|
| pfet starving devices mirror psum directly (psum diode at 16.7/0.35 um, xpmir at 0.35 um, xnpb and xppb removed) | 57.2 | xpmir at 0.35 um copies psum with a drain 0.3 to 0.4 V lower, and the pull-down current moved by +5 to +14 % at fast, by a different amount at every vctrl |
| the same with the degenerated nfet mirror | 38.1 | as above, and the switched degeneration of attempt 2 |
| the same with 1:1 nfet copies and the degenerated floor mirror | 38.7 | pull-down current off by -6 to +13 % over corners and vctrl, also with a level-shift resistor under xpmir |
| degenerated floor mirror alone | 72.4 | kept as part of attempt 3 |
| 1:2 copies with the degenerated floor mirror | 57.0 | 1:1 gives 10 ps less for 0.6 mW more |

## How far 15 ps is

Reaching 15 ps needs the ring's part at 14.9 ps, 14.5 dB below attempt 0 and
10 dB below attempt 3. The second design deck shows where the rest sits:

| Ring in the design deck | Ring part (ps) |
|---|---|
| attempt 3 | 47.3 |
| attempt 3, starving nfets and diodes at four times the area (40/0.6 um and 10/0.6 um) | 38.6 |
| attempt 3, bias block replaced by a noiseless 10.3 uA source (analysis only) | 39.5 |
| both | 27.7 |
| both, starving nfets and diodes at nine times the area (60/0.9 um and 15/0.9 um) | 23.4 |

Even the last ring, which has no bias noise from outside and starving
devices that the ring cannot carry, stays at 23 ps. In it the starving nfet's
own flicker is still 39 % of the pull-down noise and the diodes another
39 %, so their noise fell far less than their area grew. The ring cannot
take larger starving devices, since at twice W and L it fell into a
small-swing mode at 1.9 to 4 GHz (attempt 1's steps), and it cannot take
degeneration in the switched path (attempt 2). A low-pass on the floor needs
a bypass held closed until the bias has settled, for example by the PFD's en,
which is not a port of the ring. ring_en rises as the sequencer leaves idle,
before the bias has started. A low-pass on the whole starving bias would
filter vctrl as well.

Power is not the limit either: attempt 3 spends 0.9 mW more, and the power
row leaves about 14 mW. So 15 ps is out of reach for this current-starved
ring stage. The best figure is 47.5 ps at slow, from attempt 3, and the
jitter row stays pending with it. Going lower needs a different stage, one in
which the frequency does not follow a DC current set by short nfets (for
example starving on the pfet side only, or a cascode that isolates the
starving device from the switching node), with the band plan done again.
