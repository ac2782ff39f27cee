# sacpll

sacpll is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a
40 MHz reference by N = 20 to 27 and drives the 1.0 GHz forwarded clock of a
die-to-die link (N = 25) into 0.5 pF of clock tree. The loop is Gardner's
charge-pump PLL with a third-order passive filter, sized with his
discrete-time model so that the 2 MHz bandwidth, a twentieth of the reference,
is set with the sampling accounted for.

```
            +------+ up/upb +------+ cp   +------+ vctrl +---------+ vco  +-----+  clk_out
ref_clk --->| PFD  |------->| pump |----->|filter|------>|ring VCO |--+-->| buf |--> 0.5 pF
       +--->|      | dn/dnb |+ buf |      |R1 C1 |       |3 stages |  |   +-----+
       |    +------+        +------+      |C2 R3 |       |8 bands  |  |
       |       ^ en            ^ trim     |C3    |       +---------+  |
       |       |               |          +--+---+        ^ band      |
       |   +---+---------------+-------------+------------+--+        |
       |   | logic (ref_clk): sequencer, band search, gain trim, |     |
       |   | lock and reference-loss detection, APB registers    |     |
       |   +---------------------------------------------+-----+     |
       |   bias: beta multiplier, vmid, c1 hold buffer    | div4, div |
       +------------------------------- divider 2/3 x4 <--+-----------+
```

Every analog block is a hand-written SPICE subcircuit of SKY130 devices in
`circuits/`, and `circuits/sacpll.spice` wires them with estimated wire loads.
The calibration logic is SystemVerilog in `rtl/`, described with its
sequence, trim equation and register table in [doc/logic.rst](doc/logic.rst).
After reset it waits for the bias and the c1 hold, picks the ring's band from
frequency counts, measures the ring's gain through the filter's own resistor,
sets the pump trim so that Icp times the ring's gain times R1 follows N, and
then closes the loop and watches it for lock, loss of lock and loss of the
reference.

## Results

The figures below come from one `.ci/run` on a clean clone of commit 29dddf6
(`runs/ci.md`). `signoff run signoff/sacpll.toml` ended SIGNOFF OPEN (39 of
42 spec items passed, and every row marked unmet is on the pending list in
`signoff/pending`), and `signoff run signoff/sacpll_cp.toml` ended SIGNOFF
PASS. The charge pump is drawn (`layout/sacpll_cp.py`) and extracted, and
every bench of the models configuration simulates its extracted netlist
(Magic, capacitance only, each device's fingers joined again by
`layout/merge_fingers.py`, 230 capacitors and 2.89 pF in all). Every other
block is its schematic with estimated wire loads. The bench column names the
run that made the figure, and the loop bench's two runs are described in
`runs/loop.md`.

| Row | Limit | Typical | Slow | Fast | Bench (run) | Source |
|---|---|---|---|---|---|---|
| Lowest output frequency, all bands, vctrl 0.5 V (GHz) | at most 0.8 | 0.577 | 0.547 | 0.628 | vco | schematic |
| Highest output frequency, all bands, vctrl 1.2 V (GHz) | at least 1.08 | 1.525 | 1.262 | 1.785 | vco | schematic |
| Least overlap of adjacent bands (%) | at least 10 | 66.1 | 52.2 | 72.9 | vco | schematic |
| Pump up/down mismatch, 0.5 to 1.2 V, codes 16, 30, 127 (%) | at most 3 | 0.139 | 0.139 | 0.164 | pump | extracted pump |
| The same, worst of 20 mismatch samples (%) | at most 3 | 1.09 | | | pump | extracted pump |
| Reference spur at 40 MHz (dBc) | at most -35 (stretch -40) | -90.4 | -108.0 | -89.6 | spur | extracted pump, schematic rest, behavioural ring and divider |
| Bandwidth after trim, N = 25 (MHz) | 1.5 to 2.5 | 1.96 | 2.00 | 1.82 | model | model, fitted to extracted pump, schematic rest |
| Peaking after trim, N = 25 (dB) | at most 1.5 | 0.91 | 0.79 | 1.14 | model | model, fitted to extracted pump, schematic rest |
| Cold start, calibration and lock (us) | at most 15 | 11.6 | 12.35 | 11.6 | model | model, closed around the logic's arithmetic |
| Integrated random jitter, 10 kHz to 20 MHz (ps rms) | at most 15 (stretch 10) | | 79.1 (unmet) | | model | model estimate from schematic ring ISF and .noise |
| Closed loop locks, and counts N on transistors leading and lagging | locked | yes | yes | yes | loop (both runs) | extracted pump, schematic rest |
| Static phase error, before trim (ps) | at most 80 | 29.95 | 73.51 (not settled) | 26.17 | loop (settling run) | extracted pump, schematic rest, behavioural ring and divider |
| Model against transistors, phase step (%) | at most 20 | 6.67 | 9.19 | 9.36 | loop (settling run) | extracted pump, schematic rest, and model |
| Power in lock, buffer and 0.5 pF included (mW) | at most 20 | 4.61 | | | loop (transistor cycles) | extracted pump, schematic rest |
| Output duty cycle, stretch (%) | 45 to 55 | 49.1 | 47.9 | 50.8 | loop (transistor cycles) | extracted pump, schematic rest |
| Logic bench failures, and checks made | 0, at least 1 | 0 of 747 | | | logic | RTL around the model |
| Unknown outputs after reset | 0 | 0 | | | reset | RTL in Icarus |
| Logic flow: violations after routing | 0 | 0 | | | flow | routed logic, sky130hd |
| Logic flow: setup and hold slack, 5 % derate (ns) | at least 0 | | 0.261, 0.303 | 1.238, 0.066 | flow | routed logic, OpenSTA at the kit's ss and ff libraries |

Rows of the project's own, from the reviews and the block budgets:

| Row | Limit | Typical | Slow | Fast | Bench | Source |
|---|---|---|---|---|---|---|
| Ring drift at fixed vctrl, 0.3 to 1.5 us after enable (ppm) | at most 50 | 14.5 | 3.5 | 15.3 | vco_drift | schematic |
| Divider count at the ring's top speed, error from N | at most 0.01 | 0 | 0 | 0 | vco_top | schematic |
| Divider ratio at 2.0 and 0.2 GHz, N = 25 | 24.99 to 25.01 | 25 | 25 | 25 | divider | schematic |
| Band-drift margin, band picked at one temperature and supply extreme, lock at the other (V) | at least 0 | 0.128 | 0.051 | -0.014 (unmet) | model | model on schematic ring curves |
| Detector and pump gain within +-10 ps over the gain across +-100 ps | 0.9 to 1.1 | 1.257 (unmet) | 1.160 (unmet) | 1.330 (unmet) | spur | extracted pump, schematic detector |
| PFD reset pulse (ps) | 150 to 300 | 199.6 | 252.0 | 163.4 | digital | schematic, extracted pump as load |
| PFD complementary output skew (ps) | at most 20 | 10.4 | 11.2 | 10.7 | digital | schematic, extracted pump as load |
| Buffer rise and fall, 20 to 80 % (ps) | at most 100 | 63, 58 | 75, 76 | 53, 43 | digital | schematic |
| Buffer duty cycle (%) | 45 to 55 | 51.5 | 51.5 | 51.3 | digital | schematic |
| Bias start-up, from 0 V and from vdd (us) | at most 1 | 0.21, 0.12 | 0.21, 0.09 | 0.19, 0.10 | bias | schematic |
| Hold current into and out of c1 (uA) | at least 250 | 2061, 1197 | 1525, 902 | 2922, 1731 | bias | schematic |
| Hold slew of c1 to vmid, from 0 V and from vdd (us) | at most 1 | 0.41, 0.22 | 0.52, 0.40 | 0.32, 0.22 | bias | schematic |
| Hold error, and the same at 125 C and 1.71 V (mV) | at most 5 | 1.73, 1.73 | 1.75, 1.75 | 1.91, 1.19 | bias | schematic |

The drawn pump passes DRC in Magic's full rules and KLayout's deck and
matches its schematic in LVS. It measures 281.3 by 96.9 um (27,256 um2), and
extraction adds 9.4 fF to cp, 78.4 fF to pdrain, 32.1 fF to ndrain and
52.5 fF to idle (`runs/pump_layout.md`). Over 100 mismatch seeds on the
extracted pump the worst up/down mismatch is 1.65 % (`runs/sweep_mismatch.md`).

The loop bench takes the specification's two-run form, because the whole
loop on transistors takes about 55 minutes of CPU a corner. The settling run
has the detector, pump, filter and bias on transistors and the ring and
divider as one behavioural block fitted at that corner, and gives the static
phase error and the step agreement. Ten reference cycles with every block on
transistors, started in lock with the reference leading and then lagging,
count exactly 25 ring cycles in every cycle, correct in the right direction,
and give power and duty cycle. The settling run meets its 2 ps criterion at
typical and fast. At slow it drifts 2.7 ps over its last microsecond at the
6 us cap, so 73.51 ps is the value at 6 us. The node still moving there is
c1, which recovers through the loop's slow pole near R1 C1 (1.39 us at slow).
The whole loop on transistors (`make loop-full`, `runs/loop_full.md`, with
the extracted pump) read 26.56, 70.64 and 23.11 ps and settled at typical
and fast.

The jitter is a model estimate: the ring's impulse sensitivity function from
charge kicks in one transient, device noise from .noise at frozen points of
the cycle, and the pump, filter and divider from their own .noise runs, all
shaped by the trimmed loop. Nearly all of the 79 ps comes from flicker noise
in the ring's bias mirrors, which moves every stage together like noise on
vctrl. Three attempts are recorded in `runs/jitter_attempts.md`. The best,
1:1 starving mirrors with a degenerated floor mirror, reached 47.5 ps but
moved the fast band-drift margin from -0.014 to -0.043 V, so the ring in
`circuits/` is still that of attempt 0. The same record gives the analysis
of why 15 ps is out of reach for this ring stage.

The dead-zone row fails with excess gain near zero offset, not a dead zone.
The detector's output drive settles too slowly for its own short pulses, and
the pump's shared idle node gives 8 to 10 % more charge per picosecond near
zero (`runs/spur.md`, with the one attempt made). The spur is about 50 dB
inside its limit at every corner.

The filter was sized by `python -m model.design` from the vco bench's band 4
at typical (446 MHz/V): 2.00 MHz bandwidth, 0.90 dB peaking and a stability
margin of 23.9 times in loop gain at N = 25 (z-domain model, pump code 30).
Over N = 20 to 27 at the three corners, calibration gives a bandwidth of
1.77 to 2.07 MHz, peaking of 0.79 to 1.13 dB and a lock time of 11.6 to
12.7 us (`make sweep-n`, `runs/sweep_n.md`). What departs from Gardner's
published loop, and what each departure does to the difference equations,
is in [doc/change_note.rst](doc/change_note.rst), and the IP as a user
integrates it is in [doc/datasheet.rst](doc/datasheet.rst).

![Lock transient at typical, settling run](doc/lock_transient_typical.png)

![Tuning curves of every band at the three corners](doc/tuning_curves.png)

![Phase noise by source at slow, model estimate](doc/phase_noise_slow.png)

![Layout of the charge pump](doc/layout_sacpll_cp.png)

The lock transient is drawn by `make plots` from the loop bench's typical
settling run of the sign-off run above. The tuning curves are drawn by
`make plots-tuning` from the ring tables that `make ring-tables` writes from
the vco bench, and the phase noise by `make plots-noise` from the model
bench's slow run (`runs/jitter_attempts.md`, final run); both come from
`signoff sim` runs on the same ring before that sign-off run. The layout is
drawn by `make plots-layout`.

## Set-up and use

The project needs the `signoff` command, the project's sign-off tool, which
is installed on the design machines together with ngspice 45, Icarus Verilog,
Verilator, Yosys, Magic, Netgen, KLayout, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make signoff` | sets up the Python environment, then runs `signoff run` on every configuration in `signoff/` and prints the pending list |
| `make test` | sets up the Python environment, lints the RTL with Verilator and Yosys, then runs the pytest suite |
| `make logic-bench`, `make reset-test` | the cocotb logic bench around the model, and the Icarus reset test |
| `make ring-tables` | runs the vco bench at the three corners and writes the ring tables for the logic bench |
| `make design` | sizes the filter from the vco bench at typical |
| `make loop-full` | the whole loop on transistors at the three corners, about 50 minutes of CPU a corner |
| `make layout`, `make layout-netlist` | draws the pump's GDS, and writes the extracted netlist with its fingers joined that the models configuration simulates |
| `make flow` | the calibration logic through the stock OpenROAD flow on sky130hd, with OpenSTA at the slow and fast corners |
| `make sweep-n`, `make sweep-mismatch` | calibration and the model over N = 20 to 27 at three corners, and the pump, loop and spur over mismatch seeds (outside CI) |
| `make plots`, `make plots-tuning`, `make plots-noise`, `make plots-layout` | the four plots above |
| `python -m model.change_note --plot doc/change_note_loops.png` | prints the change note's figures and draws its plot |

While designing, one bench at one corner is run as
`signoff sim signoff/sacpll.toml BENCH --corner typical`.
`benches/loop_swaps.sh` closes the whole loop with chosen blocks swapped for
their behavioural models (`benches/behavioural/`).

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top level |
| `rtl/` | the calibration logic |
| `benches/` | ngspice decks of the blocks, the loop, model and spur bench scripts, the sweeps, the logic bench and reset test, and the behavioural blocks |
| `model/` | the phase-domain model, the calibration arithmetic, the noise estimate, the measurements and the plots |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the specification's locked limits, and the pending list |
| `layout/` | the pump's gdstk script, its plot, and the finger-joining step for its extracted netlist |
| `flow/` | the logic's OpenROAD flow script |
| `doc/` | the datasheet, the change note, the logic's document, the design review table, design failure notes and plots |
| `runs/` | recorded runs |

References are cited by title: F. M. Gardner, "Charge-Pump Phase-Lock
Loops", IEEE Transactions on Communications, 1980; J. P. Hein and J. W.
Scott, "z-Domain Model for Discrete-Time PLL's", IEEE Transactions on Circuits
and Systems, 1988; A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise
in Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998;
L. Collamati, *The Charge Pump Phase Locked Loop: Models and Simulations* (in
Italian), chapter 1.
