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
`circuits/sacpll_vco.spice` was changed. Attempts 4 to 6 ran on 2026-12-21
from 18:22 to 19:45 UTC in the work tree itself, and
`circuits/sacpll_vco.spice` now holds the ring of attempt 7, attempt 6 merged with the band-drift floor.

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
| 4 | low-Vt DC nfets and starving nfets, 1:1 starving mirrors, long floor mirror | design deck at slow (bias chain only) | 21.6 (bias chain) | -82.0 (free running) | 138.9 | 2.06 | |
| 5 | attempt 4 with the current restored and the floorplan's wire loads | model bench at slow, vco benches at each corner | 16.3 (16.2, 1.00, 1.24, 0.21); bias chain 10.5 in the deck | -85.2 | 141.6 | 2.27 | ss -0.451 (attempt 0 on the same bench: -0.881) |
| 6 | attempt 5 with a low-pass on the floor's gate | model bench at slow, vco benches at each corner | 11.0 (10.9, 1.00, 1.24, 0.21); bias chain 9.2 in the deck | -88.4 | 144.8 | 2.27 | ss -0.448 |
| 7 | attempt 6 merged with the floor of runs/band_drift.md attempt 5 (no floor from vdd, gate-source floor, n-diffusion V-to-I resistor), on the filtered bias block | model bench at each corner, vco benches at each corner | 12.5 (12.3, 1.33, 1.93, 0.21); DC devices 10.6, switched 6.2, bias block 3.3, floor 6.7 | -87.3 | 144.0 | 2.15 | tt +0.105, ss +0.065, ff +0.092 |
| final | ring of attempt 0, run again | model bench at each corner, 00:00 to 00:14 UTC | 79.1 (79.1, 0.93, 1.42, 0.21) at slow | -72.0 | 131.1 | 1.25 | tt +0.128, ss +0.051, ff -0.014 |

Until attempt 6 the ring of attempt 0 stayed in `circuits/sacpll_vco.spice`,
for the reasons below. Attempt 3 is the lowest jitter of the first four, but it moves the fast corner's band-drift margin from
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

## Bias block

The ring's floor copies ibias_vco, so every part of its noise from 10 kHz to
20 MHz becomes ring phase noise, and ibias_cp sets the pump current. We now
feed both outputs from a filtered copy of pbias. Six res_high_po units
(9 MOhm in all) and a 5 pF pfet_01v8_lvt gate capacitor make a low-pass at
2.6 to 3.5 kHz between pbias and the gates of xmpc and xmpv (pgate). A transmission
gate (xmbn, xmbp) shorts the resistor from power-up, and from every pd, until
a timer runs out. The timer is a 1 pF MIM capacitor charged through three long
pfets from the moment pd is low, and it opens the bypass 2.0 us (fast), 3.3 us
(typical) and 5.1 us (slow) after the supply comes up. With the bypass closed
the outputs follow pbias, and the start-up only waits for the core to charge
the 5 pF. When the bypass opens the core has settled to within 0.1 %, so the
filter is left with only that residue. xmp1, xmp2, xmpc and xmpv
went from 8/4 to 16/8 um (same W/L, four times the area) and xrs from 18.4 to
18.3 um, which gives back the 0.5 % of current that the longer pfets took.

The figures come from a design deck (build/work/bias/noise/, not committed)
that loads ibias_vco with a diode like xnib (nfet_01v8_lvt, 2/1 um) and
ibias_cp with a copy of the pump's input diode, reads the current through each
diode by .noise with the bypass open, and lists every device's share. The
diode's own noise stays inside it and is not counted. The runs were made on
2026-12-21 from 18:23 to 19:18 UTC on the working tree above commit 5f38dec,
except the model bench runs below.

| ibias_vco noise at slow (dB re I^2 per Hz) | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|
| before | -119.1 | -124.8 | -127.3 |
| after | -124.9 | -139.6 | -141.2 |
| change | -5.8 | -14.8 | -13.9 |
| after, typical (before) | -123.6 (-117.8) | -139.6 (-124.1) | -141.6 (-127.1) |
| after, fast (before) | -122.5 (-116.8) | -139.8 (-123.7) | -142.3 (-127.4) |

ibias_cp reads within 0.1 dB of ibias_vco at every point. The shares at slow
are:

| Device | before 10 kHz | before 100 kHz | before 1 MHz | after 10 kHz | after 100 kHz | after 1 MHz |
|---|---|---|---|---|---|---|
| xmn1 | 68.1 % | 52.1 % | 37.4 % | 16.6 % | 1.0 % | 0 |
| xmn2 | 20.8 % | 20.7 % | 20.5 % | 5.1 % | 0.4 % | 0 |
| xrs | 3.1 % | 11.6 % | 19.3 % | 0.8 % | 0.2 % | 0 |
| xmp2 | 5.2 % | 10.2 % | 14.9 % | 0.7 % | 0.2 % | 0 |
| xmp1 | 1.4 % | 2.6 % | 3.8 % | 0.2 % | under 0.1 % | 0 |
| xmpv | 1.4 % | 2.7 % | 4.1 % | 3.0 % | 71.6 % | 98.9 % |
| xrf1 to xrf6 | | | | 73.6 % | 26.5 % | 1.1 % |

Above 100 kHz the output device's own channel noise is now most of what is
left. At 10 kHz the filter resistor's thermal noise leads, and a larger
capacitor would lower it at the cost of a slower start-up through the bypass.

### Attempts

| Attempt | Change | Design deck at slow, 100 kHz and 1 MHz (dB) | Kept |
|---|---|---|---|
| 1 | xmn1 and xmn2 as nfet_01v8_lvt, nothing else | -127.5, -128.1 | no |
| 2 | gate line low-pass with res_xhigh_po (1220 um) and 5 pF, bypass of 4 um switches, timer of one long pfet, pfets at 16/8 um | -140.9, -141.2 | no |
| 3 | res_high_po (6 x 1500 um) in its place, smaller bypass switches, timer of three long pfets, xrs 18.3 um | -139.6, -141.2 | yes |

Attempt 1 gained only 2.7 dB at 100 kHz. The core sits near weak inversion,
so above 100 kHz its devices' white noise, raised by the loop, matters as
much as the nfet flicker. The lower nbias would also have needed a copy of
the old nbias for the hold buffer and the start-up. Attempt 2 read better than
attempt 3, but the kit describes the body of res_xhigh_po as a
voltage-dependent resistor, which has no noise in ngspice, so that figure
left out the resistor's thermal noise. With a timer of two long pfets, its
4 um switches moved ibias by 0.12 % as the bypass opened at typical, and at
fast the timer opened it at 1.4 us with the core still 0.7 % off. Other steps on the way were dropped. A timer
current copied from pbias fired during the start-up overshoot. A 17 pF
capacitor slowed the core's settling through the bypass past 1 us. Core nfets
at twice W and L (24/4 and 96/4 um) gained 3 dB at 10 kHz but left ibias 4 %
(typical) and 14 % (fast) off when the bypass opened. An nfet-only bypass
could not pull pgate down from near vdd at slow, and the start-up took
1.31 us.

### Bench figures

`signoff sim signoff/sacpll.toml bias --corner C --out build/work/bias/a2_after_bias_C`
and `pump` the same way (a2_before_* on the block as it was). The pump bench
drives the pump from its own 10 uA source, so its rows do not see this block.

| Row | before typical, slow, fast | after typical, slow, fast |
|---|---|---|
| bias_startup (us) | 0.184, 0.187, 0.170 | 0.201, 0.617, 0.226 |
| bias_startup_high (us) | 0.103, 0.113, 0.088 | 0.118, 0.516, 0.234 |
| hold_current_up (uA) | 1981, 1491, 2786 | 1992, 1496, 2805 |
| hold_current_down (uA) | 1099, 799, 1655 | 1127, 827, 1689 |
| hold_slew_up (us) | 0.402, 0.511, 0.318 | 0.402, 0.511, 0.319 |
| hold_slew_down (us) | 0.254, 0.221, 0.238 | 0.247, 0.210, 0.236 |
| hold_error (mV) | 1.73, 1.75, 1.91 | 1.73, 1.75, 1.91 |
| hold_error_hot_low (mV) | 1.73, 1.75, 1.19 | 1.73, 1.75, 1.19 |
| pump_mismatch (%) | 0.122, 0.401, 0.146 | 0.122, 0.401, 0.146 |
| pump_mismatch_samples (%) | 1.12, 0.87, 1.38 | 1.12, 0.87, 1.38 |
| pump_idle_offset (mV) | 4.52, 7.01, 3.62 | 4.52, 7.01, 3.62 |

Start-up is slowest hot, where the core's last approach through the 5 pF
takes longest (0.575 us at typical and 0.586 us at fast with 125 C and
1.71 V). The bench's second run starts the new nodes at 0 V, since its .ic
does not name them. With them set as power-down leaves them (pgate and the
resistor taps at vdd, tmr at 0 V, byp at vdd, bypb at 0 V) in a copy of the
bench, bias_startup_high read 0.152, 0.725 and 0.175 us. At 2.9 us ibias is
within 0.2 % of its started value in both runs at every corner.

With tests/faults/startup_injector_removed.patch applied to a copy of the
cell (patch -p1, one line of fuzz), the bias bench at typical read 2.899 us
for both start-up rows, so the fault is still caught.

ibias in uA (ibias_vco, the same diode load as above; ibias_cp reads 0.1 to
0.3 % higher):

| Condition | before | after |
|---|---|---|
| typical | 9.984 | 9.997 |
| slow | 10.476 | 10.495 |
| fast | 10.180 | 10.178 |
| tt, -40 C, 1.71 V | 8.260 | 8.288 |
| tt, -40 C, 1.89 V | 8.483 | 8.484 |
| tt, 125 C, 1.71 V | 12.113 | 12.122 |
| tt, 125 C, 1.89 V | 12.323 | 12.301 |
| ss, -40 C, 1.71 V | 7.138 | 7.170 |
| ff, 125 C, 1.71 V | 14.575 | 14.571 |

### Jitter

The model bench at slow ran twice on copies of the tree at commit a22323e,
whose ring is the ring of attempt 0, once with the bias block of that commit
and once with this one (`signoff sim signoff/sacpll.toml model --corner slow`,
401 s and 449 s of wall time).

| Figure at slow | bias block of a22323e | filtered bias block |
|---|---|---|
| jitter_ps (ring, pump, filter, divider) | 51.66 (51.64, 1.00, 1.23, 0.21) | 47.77 (47.75, 0.99, 1.23, 0.21) |
| jitter_ring_dc_ps | 49.87 | 45.83 |
| ring_pn_1mhz_dbc | -75.0 | -75.8 |
| bandwidth (MHz), peaking (dB), lock_time (us) | 1.94, 0.84, 13.2 | 1.94, 0.85, 13.2 |
| band_drift_margin_v | -0.862 | -0.881 |

In this ring the nfet diodes of the starving mirrors still carry most of the
noise, so the bias block's part was about 16 % of the ring's DC jitter power
and the filter removes nearly all of it. The band-drift margin misses in both
runs, and the bias block moves it by 0.019 V. The ring sees only ibias,
which now reads up to 0.45 % higher at -40 C and within 0.2 % at 125 C.

## Stationary estimate of the DC devices

Attempts 4 to 6 were judged with a design deck (build/work/ring/stationary.py,
not committed) rather than the model bench's frozen-cycle estimate. The ring
and the bias block run at slow with en = 0, vctrl at the lock point
(0.886 V) and band 5, so every device that carries DC only sits at its
operating point. The op point's nbias and pbias agree with their means in the
running ring within 0.04 mV. The frequency's sensitivities to the starving
gates (kn for xns1 to xns3, kp for xps1 to xps3) come from +-2 mV sources in
series with those gate lines only, two transients each, 100 periods of x1 after
30 ns. One .noise run then reads kn v(nbias) + kp v(pbias) through a
behavioural source, so the output is frequency noise in Hz^2/Hz, and ngspice's
per-device outputs give every device's share. The PSD is shaped with the loop
of the sign-off model bench at slow (icp 44.55 uA, kvco 312.8 MHz/V,
r1 14.8728 kOhm, c1 71.555 pF, c2 1.1946 pF, r3 7.1465 kOhm, c3 1.1244 pF)
through `noise.vctrl_in_loop` and integrated from 10 kHz to 20 MHz. The
starving devices' own noise and the switched devices are not in this figure.
The model bench's ring estimate covers them.

On the ring of attempt 0 with the bias block as committed, the deck read
kn = +2.663 GHz/V, kp = -1.526 GHz/V, 49.97 ps and -75.3 dBc/Hz at 1 MHz
(free running), with xnbias 62 %, xnpb 14 % and xnib 13 % of the PSD at
100 kHz. The bias block was redrawn with a filtered gate line while these
attempts ran (section "Bias block" above), and on that block the same ring
reads 45.8 ps. The table gives each device's part of the in-loop jitter power
at slow.

| Device | attempt 0, bias as committed | attempt 0, filtered bias | attempt 5 | attempt 6 |
|---|---|---|---|---|
| xnbias | 52.5 % | 62.5 % | 18.6 % | 24.2 % |
| xnpb | 11.7 % | 14.0 % | 3.3 % | 4.3 % |
| xnib | 14.0 % | 16.8 % | 32.2 % | 18.5 % |
| xnfloor | 2.7 % | 3.3 % | 6.5 % | 8.4 % |
| xpsum, xpmir, xppb | 2.0 % | 2.4 % | 20.3 % | 26.4 % |
| xrfl (floor filter) | | | | 6.1 % |
| bias block, beta multiplier (xmn1, xmn2, xrs, xmp1, xmp2) | 16.1 % | under 0.1 % | under 0.1 % | under 0.1 % |
| bias block, output device xmpv | 0.8 % | 1.0 % | 16.7 % | 9.1 % |
| jitter, bias chain alone (ps) | 49.97 | 45.8 | 10.51 | 9.21 |

## Attempt 4: low-Vt nfets and 1:1 starving mirrors

Every nfet that carries DC only, and the nfet starving devices that copy
xnbias, became nfet_01v8_lvt, which has 12 to 16 dB less flicker per um2 in
this kit. The mirrors into the starving devices went from 1:4 to 1:1 at the
starving devices' length (xnbias and xnpb 20/0.3 um, xppb 40/0.35 um), and
xpmir from 24 to 96 um to feed them. xnib went from 2/1 to 2/4 um and xnfloor
from 10/1 to 10/4 um. At l = 1 um the low-Vt diode sits near weak inversion,
and its channel noise, five times over in the floor, was 21 % of the jitter.

The deck read 21.6 ps with the committed bias block (kn +2.920, kp
-1.450 GHz/V, -82.0 dBc/Hz, FoM 138.9 dB at 2.06 mW). The ring ran 3.3 %
slower at the lock point (0.968 GHz). The long xnfloor copies ibias 5.4
rather than 5.7 times, which takes 2.3 % off the summed current, and the new
mirror passes about 1 % less of it to the stages.
That would have put the slow corner's top under 1.242 GHz, so attempt 4 went
no further than the deck.

## Attempt 5: attempt 4 with the current restored and the floorplan's wire loads

xnfloor went to 10.5 um, which gives back the floor's 5.7 times ibias, and
xpmir to 108 um, which brings band 5 back to 1.0036 GHz at the lock point
(0.9924 GHz at 106 um, 1.0147 GHz at 110 um). The wire loads come from a
floorplan (in the netlist's comment block): stages at a 14 um pitch with each
node's bank above its stage, 44 um on x1 and x2, 33 um on x3 and 45 um on
nbias and pbias at 0.15 fF/um. cwire_x1 to cwire_x3 went from 5, 5 and 2 fF
to 7, 7 and 5 fF, and nbias and pbias got 7 fF each.

The deck (filtered bias block) read kn = +2.782 GHz/V, kp = -1.351 GHz/V,
10.51 ps, -88.9 dBc/Hz at 1 MHz and a figure of merit of 145.4 dB at
2.27 mW. xnib's channel noise and the bias block's output device now lead,
both through the floor.

| Attempt 5 | typical | slow | fast |
|---|---|---|---|
| vco_low (GHz, at most 0.8) | 0.603 | 0.549 | 0.692 |
| vco_high (GHz, at least 1.08) | 1.540 | 1.255 | 1.852 |
| vco_overlap (%, at least 10) | 68.0 | 55.3 | 72.9 |
| vco_drift (ppm, at most 50) | 5.4 | 6.7 | 54.3, missed |
| vco_top, div_top_error (at most 0.01) | 0, top 1.75 GHz | 0, top 1.35 GHz | 0, top 2.22 GHz |
| ring power in band 4 (mW, vco bench) | 2.62 | 2.18 | 3.34 |

The model bench at slow (as it stood at 18:48 UTC) read 16.3 ps (ring 16.2,
pump 1.00, filter 1.24, divider 0.21), -85.2 dBc/Hz at 1 MHz, 141.6 dB and
2.27 mW, with bandwidth 1.97 MHz, peaking 0.84 dB and lock time 13.2 us. Its
band-drift margin read -0.451 V (N = 21, picked at -40 C and 1.71 V, used at
-40 C and 1.89 V). The same bench on the ring of attempt 0 with the filtered
bias block read -0.881 V (N = 27, band 7), so the margin improved, and the
miss comes from the bench's new four-extreme rule rather than from this ring.

The fast corner's drift of 54.3 ppm is not a creep. A transient of the same
deck in band 7 at a fixed 5 ps step (build/work/ring/creep) gives
1602.961 MHz in every 100 ns window from 0.3 to 1.4 us, within 0.1 ppm. The
bench's 20 ps step gives 1595.8 MHz, and its figure moves from 1.6 to 54 ppm
between rings whose DC levels hardly differ (25.9 ppm with the old wire loads,
7.6 ppm with regular nfets in the starving mirror). A copy of the bench's
deck for attempt 6 at fast with its step changed from 20 ps to 10 ps
(build/work/ring/drift10) read 2.6 ppm in band 4 and under 0.001 ppm in
band 7, against 12.9 and 54.3 ppm at 20 ps. The step of the drift bench needs
to be finer before its row can tell this ring's drift.

Every band keeps full swing at vctrl 0 V and at vdd (build/work/ring/swing.py,
ring and bias block, 40 ns). At fast (ff, -40 C, 1.89 V) x1 to x3 reach 0.02
to 0.07 V and 1.76 to 1.88 V on the ring of attempt 5, and at slow (ss, 125 C,
1.71 V) 0.03 to 0.07 V and 1.64 to 1.70 V on the ring of attempt 6.

## Attempt 6: attempt 5 with a low-pass on the floor's gate

xnfloor's gate now sees ibias through res_high_po (0.35/15 um) and a MIM
capacitor (36 x 36 um), 18.5 kOhm and 2.9 pF at slow. The corner lies near
3 MHz, above the loop bandwidth, so the filter only trims the white noise of
xnib and xmpv where the loop no longer removes it. A power-up of the bias
block and the stopped ring at slow (build/work/ring/startup.py, supply ramp of
100 ns) gives how far the frequency, by kn and kp, is from its final value:

| Floor gate | 1 % after | 0.1 % after | error at 2 us, when the band search starts |
|---|---|---|---|
| straight from ibias (attempt 5) | 1.20 us | 2.02 us | 0.106 % |
| 15 kOhm, 2.6 pF (attempt 6) | 1.41 us | 2.21 us | 0.177 % |
| 30 kOhm, 1.35 pF | 1.34 us | 2.15 us | 0.152 % |
| 30 kOhm, 5.5 pF | 2.30 us | 3.28 us | 2.04 % |

The deck read 9.80 ps for 30 kOhm and 1.35 pF, 9.22 ps for 15 kOhm and 2.6 pF,
8.35 ps for 30 kOhm and 5.5 pF and 7.8 ps for 10 to 60 kOhm with 10 to 16 pF.
The last two settle too slowly without a bypass, and the ring has no signal
that tells it the bias block has started (ring_en rises before it). The model
bench's start-up figure covers the bias block only, so the floor's extra 0.2 us
is not in its lock time.

The full deck on attempt 6 read kn = +2.779 GHz/V, kp = -1.351 GHz/V,
9.21 ps, -89.7 dBc/Hz at 1 MHz and 146.2 dB at 2.28 mW, with band 5 at
1.0047 GHz at the lock point. The filter took xnib from 32 % to 18 % and xmpv
from 17 % to 9 %. What is left is spread over the 1:1 mirror (xnbias and xnpb
29 %), the pfet mirror of the summed current (xpsum, xpmir and xppb 26 %), the
floor path (xnib, xnfloor, xmpv and xrfl 42 %) and the gain resistors (2 %).

| Attempt 6 | typical | slow | fast |
|---|---|---|---|
| vco_low (GHz, at most 0.8) | 0.603 | 0.551 | 0.692 |
| vco_high (GHz, at least 1.08) | 1.540 | 1.257 | 1.852 |
| vco_overlap (%, at least 10) | 68.0 | 55.2 | 72.9 |
| vco_drift (ppm, at most 50) | 5.4 | 5.6 | 54.3, missed (see attempt 5) |
| vco_top, div_top_error (at most 0.01) | 0, top 1.75 GHz | 0, top 1.35 GHz | 0, top 2.22 GHz |
| ring power in band 4 (mW, vco bench) | 2.62 | 2.18 | 3.34 |

The model bench at slow read 10.99 ps (ring 10.88, of which 9.18 ps from
the DC devices and 5.83 ps from the switched devices; pump 1.00, filter 1.24,
divider 0.21), -88.4 dBc/Hz at 1 MHz, 144.8 dB and 2.27 mW. Its own estimate
of the DC devices (9.18 ps) agrees with the deck (9.21 ps), and the
ring_dc_agreement row read 1.003. Bandwidth 1.97 MHz, peaking 0.84 dB, lock
time 13.2 us and start-up 1.149 us read as for the ring of attempt 0. The band-drift margin
read -0.448 V (N = 21, band 5, picked at -40 C and 1.71 V, used at -40 C and
1.89 V), against -0.881 V for the ring of attempt 0 on the same bench and
bias block. Attempt 6 meets the 15 ps row and misses the 10 ps stretch by
1.0 ps.

Attempt 6 stays in `circuits/sacpll_vco.spice`. The runs were made on
2026-12-21 from 18:22 to 19:45 UTC in the work tree, while its commit moved
from 0db937d to 9c6fb38. Attempt 4 and the first reference run of attempt 0
used the bias block of 0db937d, and attempts 5 and 6 the filtered bias block
that 9c6fb38 holds.

### What is left

The switched devices now give 5.8 ps, and the DC devices 9.2 ps. Below
that the DC part has no single leader. Each of the three groups above would
need about 6 dB to bring the ring under 8 ps. The floor path can lose most
of its part through a slower filter (7.8 ps with 10 to 16 pF), but only
with a bypass that stays closed until the bias block has started, and the
ring has no port that says so. The mirrors need more area at the starving
devices' length, which the 1:1 ratio already spends in current (the ring
takes 2.27 mW at slow and 3.34 mW in band 4 at fast).

## Attempt 7: the merged ring

The low-noise bias chain of attempt 6 and the floor of the band-drift work
(runs/band_drift.md, attempt 5) were designed on separate trees and merged:
xnf2 and xrf are gone, the floor is the filtered copy of ibias plus the
gate-source floor (xpvgs, xnvgs, xnvgf, xrvgs, xcvgs), and xrv2i is
n-diffusion at about 6 kOhm, which raises the ring's gain by about 1.5 times.
The bias block is the filtered one of the section above. The model bench
ran at the three corners (`signoff sim signoff/sacpll.toml model --corner
typical,slow,fast -j 3 --out build/work/me/m4_model`, 2026-12-21 20:28 to
20:35 UTC), and the vco, vco_drift and vco_top benches at the three corners
(`--out build/work/me/m1_vco`, `m4_drift` and `m4_top`).
The noise estimate of that run now also prints the bias block's and the
floor's parts from the stopped ring's per-device noise.

| Figure at slow (model bench) | Value |
|---|---|
| jitter_ps (row at most 15, stretch 10) | 12.52 |
| ring, switched devices (ISF scaled to the ring's gain) | 6.19 |
| ring, DC devices (stationary) | 10.62 |
| of which the bias block | 3.32 |
| of which the floor (xnib, xrfl, xnfloor and the gate-source floor) | 6.66 |
| pump, filter, divider | 1.33, 1.93, 0.21 |
| ISF path's DC figure over the stationary one | 1.014 |
| ring L at 1 MHz (dBc/Hz), FoM (dB) | -87.3, 144.0 |
| ring power in the kick transient, band 6 (mW) | 2.15 |

At 100 kHz the stopped ring's noise is 29 % xnbias, 24 % xnib, 12 % xpsum,
7.5 % the bias block's output device xmpv, 5 % xnpb, 5 % xrfl, 5 % xnfloor
and 5 % xpmir. The pump and filter parts grew against attempt 6 because the
gain at lock is 490 against 313 MHz/V there.

| Ring bench | typical | slow | fast |
|---|---|---|---|
| vco_low (GHz, at most 0.8) | 0.537 | 0.514 | 0.589 |
| vco_high (GHz, at least 1.08) | 1.610 | 1.285 | 1.950 |
| vco_overlap (%) | 71.6 | 69.1 | 73.4 |
| vco_drift (ppm, at most 50, 10 ps step) | 5.4 | 6.6 | 6.4 |
| div_top_error | 0 | 0 | 0 |
| ring power, band 4 at vmid (mW, vco bench) | 2.72 | 2.22 | 3.45 |

The top at slow is 1.285 GHz, 19 % above 1.08 GHz. The ring spends 2.72 mW
at typical, inside its 3 mW, and 3.45 mW at fast.

The row of 15 ps is met, by this model estimate, and the stretch of 10 ps is
not. Below 10 ps the switched devices (6.2 ps) with pump and filter leave
about 7.5 ps for the DC devices, which would need their noise power near
halved. The largest parts are the 1:1 starving mirror's diode xnbias and the
floor's input diode xnib. More diode area at the starving devices' length
costs stage current through the mirror ratio (the ring is at 3.45 mW at
fast), and a slower floor filter needs a start-up bypass that the ring has
no port for.
