# Charge pump layout

The pump `sacpll_cp` is drawn by `layout/sacpll_cp.py` (gdstk), which reads
every device, finger count and size from `circuits/sacpll_cp.spice` and writes
`build/gds/sacpll_cp.gds`. The GDS is built, never committed. The cell is
281.3 um by 96.9 um (27,256 um2). `doc/layout_sacpll_cp.png` shows it, plotted
by `layout/plot_layout.py`.

## How it is drawn

Each transistor is one diffusion with its fingers side by side, shared
source/drain stripes, and its gates joined by a contacted poly bar on one
side. Sources and drains land on two met2 straps across the device, and the
gate on a third strap over the bar. Devices sit in five rows with substrate or
well taps along both edges of every row, so no diffusion is more than about
11 um from a tap (the kit's latch-up rule asks for 15 um). Horizontal met2
tracks run in the channels between rows, and straight vertical met3 stubs join
each strap to its net's track or to the nearest supply rail. The supply rails
are joined by met3 risers at both ends of the rows.

| Row (bottom up) | Devices | Why |
|---|---|---|
| 1, NMOS | xbias and the legs xleg0 to xleg6, a dummy at each end | the DAC in one row and one orientation, so the binary ratios see the same surroundings |
| 2, NMOS | tail mirrors, then the bit switches | the tails are one mirror; the switches carry no matched current |
| 3, NMOS, flipped | down switches at the left, sink xnsnk beside its replica xnrep and the diode between dummies, then both differential pairs | gates face down, so dn and dnb run away from cp |
| 4, PMOS, low Vt | up switches at the left, above the down switches, then the amplifier and buffer loads | cp stays a short strap between the two switch groups |
| 5, PMOS | the mirror, with the output source xpsrc beside its replica xprep, a dummy at each end | matched pairs side by side |

The sense resistor (res_high_po, 0.69 um by 84 um, straight) lies in the
channel between rows 3 and 4 with its cp end at the switches. The cp track
is the first track above it, 20 um below the up and upb tracks (channel
above row 4) and 24 um above the dn and dnb tracks (channel below row 3). The MIM
capacitor (40 um by 40 um) sits right of the rows, with its bottom plate
tied to the vss rail below it and its top plate brought out on met4. Ports
are labelled on met2 in the top cell, on the tracks and on the first rail of
each supply.

## Checks

`signoff run signoff/sacpll_cp.toml -j 2 -v --out build/work/layout/final`,
on 2026-12-21, took 216 s of wall time and 260 s of CPU, the planted fault
included. Its one failure was the pending row sacpll_cp:spec:pump_mismatch,
which nothing fails under any more. An earlier run of the same layout
(`--out build/work/layout/full`) gave the same figures.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation (density and antenna rules are not run) |
| LVS | 43 devices and 15 ports match |
| pex | 2,892 fF of wiring capacitance, no resistance (parasitics "c") |
| area | sacpll_cp.area_um2 = 27,256 |

The extracted netlist holds 423 devices: 421 transistor fingers (six of them
dummies on vss or vdd), the resistor and the capacitor. Summed by gate, drain and source net and by length, every one
of the 41 transistors has exactly the schematic's total width and finger
count, the resistor reads res_high_po_0p69 with l = 84 and the capacitor
cap_mim_m3_1 with w = l = 40.

## Wiring capacitance on the switched nodes

The schematic carried 10 fF estimates on these four nodes, and now carries
none. The table gives the sum of every extracted capacitor on the node (to
ground and to other nets), from the pex run above.

| Node | Extracted (fF) | Largest parts (fF) |
|---|---|---|
| cp | 9.4 | ndrain 3.0, pdrain 2.5, vss 2.1, upb 0.7 |
| pdrain | 78.4 | vbp 38.8, vdd 20.9, rep_pdrain 6.6 |
| ndrain | 32.1 | vbn 13.6, vss 6.4, idle 5.5 |
| idle | 52.5 | buf_tail 12.0, vss 10.9, buf_load 5.6, ndrain 5.5 |

Most of pdrain's load is coupling to vbp, the gate of the output source,
whose 16 fingers lie between pdrain's drain stripes under its strap. It was
not split further.

## Mismatch on the extracted pump

The pump bench, extracted netlist, from the run above (untrimmed, worst over
cp = 0.5 to 1.2 V and codes 16, 30 and 127). The schematic figures are those
of the README, from before the layout.

| Corner | mismatch_pct, extracted | mismatch_pct, schematic | icp30_ua, extracted |
|---|---|---|---|
| typical | 0.139 | 0.139 | 38.33 |
| slow | 0.136 | 0.139 | 38.69 |
| fast | 0.167 | 0.164 | 38.25 |

The 20 fixed-seed mismatch samples at typical (row pump_mismatch_samples of
`signoff/sacpll.toml`) were run three ways with `signoff sim
signoff/sacpll.toml pump --corner typical -j 2`:

| Netlist | Worst of 20 (%) | Sigma (%) | Wall time |
|---|---|---|---|
| schematic (`--schematic`) | 1.02 | 0.23 | 41 s |
| Magic's extraction, one device a finger | 1.75 | 0.40 | 1,046 s |
| Magic's extraction, fingers joined | 1.09 | 0.28 | 70 s |

All three meet the 3 % limit. The kit scales each instance's threshold
mismatch by 1/sqrt(w l), so a finger drawn alone and the joined device have
the same spread in principle. The three columns have different random draws,
and we have not run enough samples to tell whether the per-finger spread is
really wider.

## The netlist that the loop benches get

With only `layout` in its `[[cell]]` of `signoff/sacpll.toml`, the pump bench's
run folder (`spec/pump/typical/cells.spice`) held Magic's extraction, so the
key alone puts the drawn pump into every bench there. That netlist has one
device a finger, and it ran the pump bench about 20 times slower than the
schematic and the digital bench 8.5 times slower (304 s of CPU against 36 s at
typical). At that ratio the loop bench's 475 to 535 s a corner would become
more than an hour, past its 45-minute limit; the loop bench itself was not run
on it. The cell therefore also has `netlist = "build/extracted/sacpll_cp.merged.spice"`, written by `make
layout-netlist`: `signoff extract` and then `layout/merge_fingers.py`, which
joins the fingers of each device into one instance with nf fingers and keeps
every extracted capacitor. That netlist gave the pump bench the same nominal
figures as Magic's to 0.0001 % (0.13911 % at typical). The digital bench took
49 s of CPU on it, and read pfd_reset 199.58 ps and pfd_skew 10.40 ps on both
extracted forms (199.34 ps and 11.34 ps on the schematic). The run folder
then shows the `.include` of the joined netlist, for the command benches too:
the model bench at typical
(`signoff sim signoff/sacpll.toml model --corner typical -j 1`, 327 s of CPU)
included it and read bandwidth 1.957 MHz, peaking 0.911 dB and lock time
11.6 us.

## Planted fault

`tests/faults/replica_switch_width.patch` draws the replica switch xprepsw
with the down switch's 5 um fingers instead of the up switch's 6 um. The run
above caught it in 24 s: "xprepsw is
pfet_01v8_lvt W=12 L=0.35 in the schematic and W=10 L=0.35 in the layout".

## Commands

```
make layout-netlist                     # draw, extract (seconds), join fingers
make plots-layout                       # doc/layout_sacpll_cp.png
signoff run signoff/sacpll_cp.toml      # drc, lvs, pex, pump bench at three corners
```
