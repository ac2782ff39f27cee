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
       +--->|      | dn/dnb |+ buf |      |R1 C1 |       |3 stages | |   +-----+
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

The figures below come from one `.ci/run` on a clean clone of commit 4a02f87
(`runs/ci.md`). `signoff run signoff/sacpll.toml` ended SIGNOFF OPEN (44 of
45 spec items passed, and the band-drift row, marked unmet, is on the pending
list in `signoff/pending`), and `signoff run signoff/sacpll_cp.toml` ended
SIGNOFF PASS. The charge pump is drawn (`layout/sacpll_cp.py`) and extracted,
and every bench of the models configuration simulates its extracted netlist
(Magic, capacitance only, each device's fingers joined again by
`layout/merge_fingers.py`, 241 capacitors and 3.51 pF in all). Every other
block is its schematic with estimated wire loads. The bench column names the
run that made the figure, and the loop bench's two runs are described in
`runs/loop.md`. The run's values table, every row at every corner with its
limit and verdict, is `runs/signoff_values.md`, which `make records` writes
from `build/signoff` together with the datasheet's results and the change
note's figures.

| Row | Limit | Typical | Slow | Fast | Bench (run) | Source |
|---|---|---|---|---|---|---|
| Lowest output frequency, all bands, vctrl 0.5 V (GHz) | at most 0.8 | 0.536 | 0.514 | 0.589 | vco | schematic |
| Highest output frequency, all bands, vctrl 1.2 V (GHz) | at least 1.08 | 1.608 | 1.284 | 1.947 | vco | schematic |
| Least overlap of adjacent bands (%) | at least 10 | 71.4 | 69.2 | 73.5 | vco | schematic |
| Pump up/down mismatch, 0.5 to 1.2 V, codes 16, 30, 127 (%) | at most 3 | 0.122 | 0.401 | 0.146 | pump | extracted pump |
| The same, worst of 20 mismatch samples (%) | at most 3 | 1.12 | | | pump | extracted pump |
| Reference spur at 40 MHz (dBc) | at most -35 (stretch -40) | -99.5 | -109.6 | -102.0 | spur | extracted pump, schematic rest, behavioural ring and divider |
| Bandwidth after trim, N = 25 (MHz) | 1.5 to 2.5 | 1.86 | 1.96 | 1.86 | model | model, fitted to extracted pump, schematic rest |
| Peaking after trim, N = 25 (dB) | at most 1.5 | 0.99 | 0.79 | 1.23 | model | model, fitted to extracted pump, schematic rest |
| Cold start, calibration and lock (us) | at most 15 | 13.2 | 13.2 | 13.2 | model | model, closed around the logic's arithmetic |
| Integrated random jitter, 10 kHz to 20 MHz (ps rms) | at most 15 (stretch 10) | | 12.2 (stretch unmet) | | model | model estimate: .noise of the stopped schematic ring for its DC devices, ISF for its switched devices |
| Closed loop locks, and counts N on transistors leading and lagging | locked | yes | yes | yes | loop (both runs) | extracted pump, schematic rest |
| Static phase error, before trim (ps) | at most 80 | 38.47 | 40.23 | 21.65 | loop (settling run) | extracted pump, schematic rest, behavioural ring and divider |
| Model against transistors, phase step (%) | at most 20 | 4.74 | 5.13 | 5.36 | loop (settling run) | extracted pump, schematic rest, and model |
| Power in lock, buffer and 0.5 pF included (mW) | at most 20 | 6.04 | | | loop (transistor cycles) | extracted pump, schematic rest |
| Output duty cycle, stretch (%) | 45 to 55 | 50.0 | 48.4 | 51.1 | loop (transistor cycles) | extracted pump, schematic rest |
| Logic bench failures, and checks made | 0, at least 1 | 0 of 775 | | | logic | RTL around the model |
| Unknown outputs after reset | 0 | 0 | | | reset | RTL in Icarus |
| Logic flow: violations after routing | 0 | 0 | | | flow | routed logic, sky130hd |
| Logic flow: setup and hold slack, 5 % derate (ns) | at least 0 | | 0.261, 0.566 | 1.238, 0.117 | flow | routed logic, OpenSTA at the kit's ss and ff libraries |

Rows of the project's own, from the reviews and the block budgets:

| Row | Limit | Typical | Slow | Fast | Bench | Source |
|---|---|---|---|---|---|---|
| Ring drift at fixed vctrl, 0.3 to 1.5 us after enable (ppm) | at most 50 | 5.4 | 6.6 | 6.4 | vco_drift | schematic |
| Divider count at the ring's top speed, error from N | at most 0.01 | 0 | 0 | 0 | vco_top | schematic |
| Divider count error in every counted cycle, N = 20 to 27, at the ring's top speed, at 1.2 times it, and N = 27 at 0.2 GHz | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | divider | schematic |
| Band-drift margin, band picked at any of the four temperature and supply extremes, lock at any other (V) | at least 0.1 | 0.105 | 0.065 (unmet) | 0.092 (unmet) | model | model on schematic ring curves |
| Detector and pump gain within +-10 ps over the gain across +-100 ps | 0.9 to 1.1 | 1.054 | 1.056 | 1.072 | spur | extracted pump, schematic detector |
| PFD reset pulse (ps) | 150 to 300 | 214.2 | 271.7 | 171.7 | digital | schematic, extracted pump as load |
| PFD complementary output skew (ps) | at most 20 | 6.3 | 9.9 | 5.3 | digital | schematic, extracted pump as load |
| Buffer rise and fall, 20 to 80 % (ps) | at most 100 | 63, 58 | 75, 76 | 53, 43 | digital | schematic |
| Buffer duty cycle (%) | 45 to 55 | 51.5 | 51.5 | 51.3 | digital | schematic |
| Bias start-up to within 20 % of the started current, from 0 V and from the zero-current state with vdd up (us) | at most 1 | 0.20, 0.15 | 0.62, 0.72 | 0.23, 0.17 | bias | schematic |
| Hold current into and out of c1 (uA) | at least 250 | 2075, 1269 | 1556, 957 | 2930, 1789 | bias | schematic |
| Hold slew of c1 to vmid, from 0 V and from vdd (us) | at most 1 | 0.41, 0.18 | 0.52, 0.41 | 0.33, 0.22 | bias | schematic |
| Pump idle node off cp with one branch on, 0.5 to 1.2 V, codes 16, 30, 127 (mV) | at most 20 | 4.52 | 7.01 | 3.62 | pump | extracted pump |
| Hold error, and the same at 125 C and 1.71 V (mV) | at most 5 | 1.73, 1.73 | 1.75, 1.75 | 1.91, 1.19 | bias | schematic |
| Ring DC devices' jitter, ISF figure over the stationary one | 0.714 to 1.4 | | 0.996 | | model | model estimate |

The drawn pump passes DRC in Magic's full rules and KLayout's deck and
matches its schematic in LVS. It measures 345.3 by 96.7 um (33,389 um2), and
extraction adds 6.8 fF to cp, 75.8 fF to pdrain, 29.6 fF to ndrain and
344.8 fF to idle, most of idle's to vss along its track and the rest to the
idle follower's own output (`runs/pump_layout.md`). The follower is two-stage,
a low-Vt NMOS pair at Icp/8 a side and a PMOS source against a 1.5 Icp sink,
because a one-stage follower whose pair carries a whole branch cannot hold
idle at cp = 0.5 V with fast transistors at -40 C (doc/design_failures.rst).

The mismatch sweep of commit 3a44ecd (`make sweep-mismatch`,
`runs/sweep_mismatch.md`) gives a worst up/down mismatch of 1.28 % over 100
seeds on the extracted pump, a static phase error of 9.9 to 53.5 ps over 5
loop seeds, and a spur of -123.5 to -89.8 dBc with a dead-zone ratio of 1.056
to 1.089 over 20 spur seeds, every seed of which gave a figure.

The divider bench measures the ring's top speed at each corner (band 7,
vctrl at vdd, on the bias block) in a deck of its own, then counts two
divided cycles at every N from 20 to 27 at that speed and at 1.2 times it,
and N = 27 at 0.2 GHz. Every counted cycle reads exactly N at the three
corners and at the two crossings it was run at (`runs/divider.md`). The bias
bench judges start-up on the absolute current, within 20 % of the started
operating point's current, from 0 V and from the zero-current state with vdd
up, and the start-up injector's removal is the planted fault that it catches.

The loop bench takes the specification's two-run form, because the whole
loop on transistors takes over an hour of CPU a corner. The settling run
has the detector, pump, filter and bias on transistors and the ring and
divider as one behavioural block fitted at that corner, and gives the static
phase error and the step agreement. Ten reference cycles with every block on
transistors, started in lock with the reference leading and then lagging,
count exactly 25 ring cycles in every cycle, correct in the right direction,
and give power and duty cycle. The settling run meets its 2 ps criterion at
every corner, at slow at the 6 us cap with 1.75 ps, and the bench prints no
static phase error for a run that has not met it, since an unsettled tail
reads low. The loop and spur benches take the band that the logic's band
search keeps from each band's counts at vmid (bands 3, 6 and 1 at typical,
slow and fast), and fail where calibration would set cal_error. The whole loop on
transistors at slow (`make loop-full`'s run on commit e513a60,
`runs/loop_full.md`, with the pump as drawn then) settled at 6 us with
1.89 ps and read 60.61 ps. Its typical and fast runs of that design were
stopped early and gave no figures, and it has not been run on the two-stage
idle follower.

The jitter is a model estimate from simulated sensitivities and device
noise, in two parts for the ring. The devices that carry DC only (the bias
block, the floor, the V-to-I stage and the starving mirrors) are stationary,
so .noise of the ring stopped at the lock point, through one output that
sums the starving gate lines weighted by their measured sensitivities, gives
their part. The switched devices take the ring's impulse sensitivity
function from charge kicks and .noise at frozen points of the cycle, scaled
to the ring's measured gain. The pump, filter and divider come from their
own .noise runs, and all are shaped by the trimmed loop. At slow the ring's
DC devices give 10.4 ps (the floor 6.5 and the bias block 3.2 of it), its
switched devices 6.0 ps, and the total is 12.2 ps, inside the 15 ps row but
not the 10 ps stretch. The ring's DC nfets are low-Vt, the starving mirrors
1:1, the floor's diode long with a low-pass on the floor's gate, and the
bias block's outputs take their gate through a 3 kHz filter that a timed
bypass shorts during start-up. Every attempt, from 79 ps down, is in
`runs/jitter_attempts.md`.

The ring's floor takes nothing from vdd: it is a copy of ibias, which rises
with temperature, plus a gate-source voltage over a resistor, which falls
with it, and the V-to-I resistor is n-diffusion, whose rise with temperature
cancels most of the V-to-I device's falling threshold. The band picked at any
of the four temperature and supply extremes still locks at least 0.1 V inside
the pump's range at the others at typical, but not at slow (+0.065 V) or fast
(+0.092 V), and with fast transistors at 125 C band 0 reads 14 % above
0.8 GHz, so N = 20 sets cal_error there (`runs/band_drift.md`,
`runs/crossings.md`). Both stay on the pending list.

The detector has equal input buffers on ref and div and drive stages wide
enough to settle within its own shortest pulses, and the pump holds its idle
node with a 2 pF capacitor, so the detector and pump's gain near zero offset
is 5.4 to 7.2 % above their gain over +-100 ps with the two-stage idle
follower (4.5 to 8.3 % with the one-stage follower, `runs/spur.md`). The
spur is at least 64 dB inside its limit at every corner. The spur bench reads
the ripple once it moves by under 0.35 % a cycle over two successive pairs of
8-cycle blocks, within a cap of six of the model loop's slowest closed-loop
time constants (128 to 240 cycles), and read it at cycles 64 to 79 at
typical, 120 to 135 at slow and 40 to 55 at fast.

The loop filter is sized by `make design`. `python -m model.design` sets R1
from the vco bench's band 3 at typical (614.4 MHz/V) for a 2.00 MHz bandwidth
at N = 25 and pump code 30 (z-domain model), and the trim's target is built
on that gain and R1. `python -m model.design --corners` then sizes C1, C2 and
R3 from the model bench's three corners, with R1 held at the trim's: C1 is
the largest that lets the model's response to the loop bench's 3 ns step at
slow drift under 2.2 ps over the last microsecond before 6 us, and C2 and R3
are the pair with the least peaking after trim at the worst corner
(`runs/loop.md`, "Slow settling"). The redone ring's gain is 1.4 times the
earlier ring's, so R1 fell from 12.46 to 9.05 kOhm and C1 grew from 63.8 to
90.2 pF, which brought the trim codes at N = 25 back to 26 to 30. Over
N = 20 to 27 at the three corners calibration gives a bandwidth of 1.80 to
1.98 MHz, peaking of 0.79 to 1.25 dB, trim codes of 22 to 32 and a lock time
of 13.2 to 13.9 us (`make sweep-n`, `runs/sweep_n.md`), with the least
peaking margin at fast for N = 20 to 23.
What departs from Gardner's
published loop, and what each departure does to the difference equations,
is in [doc/change_note.rst](doc/change_note.rst), and the IP as a user
integrates it is in [doc/datasheet.rst](doc/datasheet.rst).

![Lock transient at typical, settling run](doc/lock_transient_typical.png)

![Tuning curves of every band at the three corners](doc/tuning_curves.png)

![Phase noise by source at slow, model estimate](doc/phase_noise_slow.png)

![Layout of the charge pump](doc/layout_sacpll_cp.png)

The lock transient and the phase noise by source are drawn by `make records`
from the sign-off run named in their titles: the loop bench's typical
settling run and the model bench's slow run. The tuning curves are drawn by
`make plots-tuning` from the ring tables that `make ring-tables` writes from
the vco bench at the three corners, on the ring of commit 5f046e7, which is
the present ring. The layout is drawn by `make plots-layout` from the pump of
commit 3a44ecd.

## Set-up and use

The project needs the `signoff` command, the project's sign-off tool, which
is installed on the design machines together with ngspice 45, Icarus Verilog,
Verilator, Yosys, Magic, Netgen, KLayout, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list in `signoff/pending`.

Two commands set everything up and run it on a clean clone, and `.ci/run`
calls exactly these two:

```
make test      # Python environment, RTL lint, pytest
make signoff   # pump layout and extraction, then signoff run on every configuration
```

On the 8-core machine with nothing else running, `make signoff` took about
23 minutes in the run of commit d562bd8, and the whole `.ci/run` 24 minutes
(`runs/ci.md`). With the mismatch sweep beside it, the run of 0ed71e4 took
36.5 minutes.

| Command | What it does |
|---|---|
| `make signoff` | sets up the Python environment, draws and extracts the pump when its netlist is missing or older than its script, then runs `signoff run` on every configuration in `signoff/` and prints the pending list |
| `make test` | sets up the Python environment, lints the RTL with Verilator and Yosys, then runs the pytest suite |
| `make logic-bench`, `make reset-test` | the cocotb logic bench around the model, and the Icarus reset test |
| `make ring-tables` | runs the vco bench at the three corners and writes the ring tables for the logic bench |
| `make design` | sizes R1 from the vco bench at typical, then C1, C2 and R3 from the model bench at the three corners |
| `make loop-full` | the whole loop on transistors at the three corners, about an hour of CPU a corner |
| `make layout`, `make layout-netlist` | draws the pump's GDS, and writes the extracted netlist with its fingers joined that the models configuration simulates |
| `make flow` | the calibration logic through the stock OpenROAD flow on sky130hd, with OpenSTA at the slow and fast corners |
| `make sweep-n`, `make sweep-mismatch` | calibration and the model over N = 20 to 27 at three corners, and the pump, loop and spur over mismatch seeds (outside CI) |
| `make plots`, `make plots-tuning`, `make plots-noise`, `make plots-layout` | the four plots above |
| `make records` | after `make signoff`, writes `runs/signoff_values.md`, the datasheet's results, known limits, supply current and area, the change note's tables, figures and plot, and the lock transient, all from the run in `build/signoff` (outside CI) |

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
