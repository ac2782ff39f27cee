# Charge pump layout

The pump `sacpll_cp` is drawn by `layout/sacpll_cp.py` (gdstk), which reads
every device, finger count and size from `circuits/sacpll_cp.spice` and writes
`build/gds/sacpll_cp.gds`. The GDS is built, never committed. The cell is
318.3 um by 95.9 um (30,523 um2). `doc/layout_sacpll_cp.png` shows it, plotted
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
above row 4) and 24 um above the dn and dnb tracks (channel below row 3). Two
MIM capacitors sit side by side right of the rows: the replica loop's (40 um
by 40 um) and the idle node's (32 um by 32 um). Each has its bottom plate
tied to the vss rail below it and its top plate brought out on met4 to a
stub down to its net's track. Ports are labelled on met2 in the top cell, on
the tracks and on the first rail of each supply.

## Checks

`signoff run signoff/sacpll_cp.toml -j 2 -v --out build/work/deadzone/cp_final`,
on 2026-12-21, ended SIGNOFF PASS. Its checks took about 170 s, the planted
fault included.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation (density and antenna rules are not run) |
| LVS | 44 devices and 15 ports match |
| pex | 3,162 fF of wiring capacitance, no resistance (parasitics "c") |
| area | sacpll_cp.area_um2 = 30,523 |

The extracted netlist holds 424 devices: 421 transistor fingers (six of them
dummies on vss or vdd), the resistor and the two capacitors. Summed by gate,
drain and source net and by length, every one of the 41 transistors has
exactly the schematic's total width and finger count, the resistor reads
res_high_po_0p69 with l = 84, and the capacitors read cap_mim_m3_1 with
w = l = 40 (replica) and w = l = 32 (idle).

## Wiring capacitance on the switched nodes

The schematic carried 10 fF estimates on these four nodes, and now carries
none. The table gives the sum of every extracted capacitor on the node (to
ground and to other nets), from the pex run above.

| Node | Extracted (fF) | Largest parts (fF) |
|---|---|---|
| cp | 6.7 | ndrain 2.0, vss 1.9, pdrain 1.4, upb 0.5 |
| pdrain | 75.6 | vbp 38.8, vdd 20.0, rep_pdrain 6.6, buf_load 4.1 |
| ndrain | 29.2 | vbn 13.6, vss 5.5, idle 4.6, rep_ndrain 2.0 |
| idle | 167.6 | vss 123.0, buf_tail 12.0, vdd 6.0, buf_load 5.6 |

Most of pdrain's load is coupling to vbp, the gate of the output source,
whose 16 fingers lie between pdrain's drain stripes under its strap. It was
not split further. Most of idle's wiring to vss came with its track and stub
out to the 2 pF capacitor, in parallel with it.

## Mismatch on the extracted pump

The pump bench, extracted netlist, from the run above (untrimmed, worst over
cp = 0.5 to 1.2 V and codes 16, 30 and 127). The schematic column comes from
`signoff sim signoff/sacpll_cp.toml pump --corner typical,slow,fast -j 2
--schematic` on the same sizes. At slow the worst case is code 127 with cp at
1.2 V, where the 6 um up switches leave the source the least headroom.

| Corner | mismatch_pct, extracted | mismatch_pct, schematic | icp30_ua, extracted |
|---|---|---|---|
| typical | 0.122 | 0.122 | 38.32 |
| slow | 0.400 | 0.401 | 38.67 |
| fast | 0.149 | 0.146 | 38.24 |

The 20 fixed-seed mismatch samples at typical (row pump_mismatch_samples of
`signoff/sacpll.toml`, `signoff sim signoff/sacpll.toml pump --corner typical
-j 1`, 59 s of wall time) read a worst of 1.42 % (sample 7) with a sigma of
0.39 % on the extracted pump with its fingers joined, within the 3 % limit.
The earlier layout, with 12 and 10 um switches and no idle capacitor, read
1.09 % and 0.28 % in the same run. On that layout the schematic read 1.02 %
and Magic's extraction with one device a finger 1.75 %, each with its own
random draws. The kit scales each instance's threshold mismatch by
1/sqrt(w l), so a finger drawn alone and the joined device have the same
spread in principle, and 20 samples cannot tell the three apart.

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
with the down switch's width instead of the up switch's, now 2 um fingers in
place of 3 um. The run above caught it in 19 s: "xprepsw is pfet_01v8_lvt
W=6 L=0.35 in the schematic and W=4 L=0.35 in the layout".

## Commands

```
make layout-netlist                     # draw, extract (seconds), join fingers
make plots-layout                       # doc/layout_sacpll_cp.png
signoff run signoff/sacpll_cp.toml      # drc, lvs, pex, pump bench at three corners
```
