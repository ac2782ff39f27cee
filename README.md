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

The figures below come from one `signoff run signoff/sacpll.toml` by
`.ci/run` on a clean clone of commit fb169a4 (`runs/ci.md`), on the
transistor schematics with estimated wire loads. No layout is extracted yet.
The run ended SIGNOFF OPEN, and every row marked unmet is on the pending list
in `signoff/pending`. The bench column names the run that made the figure;
the loop bench's two runs are described in `runs/loop.md`.

| Row | Limit | Typical | Slow | Fast | Bench (run) | Source |
|---|---|---|---|---|---|---|
| Lowest output frequency, all bands, vctrl 0.5 V (GHz) | at most 0.8 | 0.577 | 0.547 | 0.628 | vco | schematic |
| Highest output frequency, all bands, vctrl 1.2 V (GHz) | at least 1.08 | 1.525 | 1.262 | 1.785 | vco | schematic |
| Least overlap of adjacent bands (%) | at least 10 | 66.1 | 52.2 | 72.9 | vco | schematic |
| Pump up/down mismatch, 0.5 to 1.2 V, codes 16, 30, 127 (%) | at most 3 | 0.139 | 0.139 | 0.164 | pump | schematic |
| The same, worst of 20 mismatch samples (%) | at most 3 | 1.02 | | | pump | schematic |
| Bandwidth after trim, N = 25 (MHz) | 1.5 to 2.5 | 1.96 | 2.00 | 1.82 | model | model, fitted to schematic blocks |
| Peaking after trim, N = 25 (dB) | at most 1.5 | 0.91 | 0.79 | 1.14 | model | model, fitted to schematic blocks |
| Cold start, calibration and lock (us) | at most 15 | 11.6 | 12.35 | 11.6 | model | model, closed around the logic's arithmetic |
| Integrated random jitter, 10 kHz to 20 MHz (ps rms) | at most 15 (stretch 10) | | 79.1 (unmet) | | model | model estimate from schematic ISF and .noise |
| Closed loop locks, and counts N on transistors leading and lagging | locked | yes | yes | yes | loop (both runs) | schematic |
| Static phase error, before trim (ps) | at most 80 | 32.5 | 74.2 (not settled) | 30.7 | loop (settling run) | schematic, behavioural ring and divider |
| Model against transistors, phase step (%) | at most 20 | 6.36 | 8.81 | 8.86 | loop (settling run) | schematic and model |
| Power in lock, buffer and 0.5 pF included (mW) | at most 20 | 4.61 | | | loop (transistor cycles) | schematic |
| Output duty cycle, stretch (%) | 45 to 55 | 49.1 | 47.9 | 50.8 | loop (transistor cycles) | schematic |
| Logic bench failures, and checks made | 0, at least 1 | 0 of 747 | | | logic | RTL around the model |
| Unknown outputs after reset | 0 | 0 | | | reset | RTL in Icarus |
| Reference spur (dBc) | at most -35 | | | | spur | not built yet |
| Logic flow: routing and slack | no violation, no negative slack | | | | flow | not built yet |

Rows of the project's own, from the reviews and the block budgets:

| Row | Limit | Typical | Slow | Fast | Bench | Source |
|---|---|---|---|---|---|---|
| Ring drift at fixed vctrl, 0.3 to 1.5 us after enable (ppm) | at most 50 | 14.5 | 3.5 | 15.3 | vco_drift | schematic |
| Divider count at the ring's top speed, error from N | at most 0.01 | 0 | 0 | 0 | vco_top | schematic |
| Divider ratio at 2.0 and 0.2 GHz, N = 25 | 24.99 to 25.01 | 25 | 25 | 25 | divider | schematic |
| Band-drift margin, band picked at one temperature and supply extreme, lock at the other (V) | at least 0 | 0.128 | 0.051 | -0.014 (unmet) | model | model on schematic ring curves |
| PFD reset pulse (ps) | 150 to 300 | 199 | 252 | 163 | digital | schematic |
| PFD complementary output skew (ps) | at most 20 | 11.4 | 12.5 | 11.3 | digital | schematic |
| Buffer rise and fall, 20 to 80 % (ps) | at most 100 | 63, 58 | 75, 76 | 53, 43 | digital | schematic |
| Buffer duty cycle (%) | 45 to 55 | 51.5 | 51.5 | 51.3 | digital | schematic |
| Bias start-up, from 0 V and from vdd (us) | at most 1 | 0.21, 0.12 | 0.21, 0.09 | 0.19, 0.10 | bias | schematic |
| Hold current into and out of c1 (uA) | at least 250 | 2061, 1197 | 1525, 902 | 2922, 1731 | bias | schematic |
| Hold slew of c1 to vmid, from 0 V and from vdd (us) | at most 1 | 0.41, 0.22 | 0.52, 0.40 | 0.32, 0.22 | bias | schematic |
| Hold error, and the same at 125 C and 1.71 V (mV) | at most 5 | 1.73, 1.73 | 1.75, 1.75 | 1.91, 1.19 | bias | schematic |

The loop bench takes the specification's two-run form, because the whole
loop on transistors takes about 50 minutes of CPU a corner. The settling run
has the detector, pump, filter and bias on transistors and the ring and
divider as one behavioural block fitted at that corner, and gives the static
phase error and the step agreement. Ten reference cycles with every block on
transistors, started in lock with the reference leading and then lagging,
count exactly 25 ring cycles in every cycle, correct in the right direction,
and give power and duty cycle. The settling run meets the 2 ps criterion at
typical and fast. At slow it had not settled at the 6 us cap, so its 74.2 ps
is the value at 6 us, still rising toward about 77 ps (`runs/loop.md`). The
whole loop on transistors (`make loop-full`, `runs/loop_full.md`) read 29.9,
70.7 and 27.4 ps, and settled at typical and fast.

The jitter is a model estimate: the ring's impulse sensitivity function from
charge kicks in one transient, device noise from .noise at frozen points of
the cycle, and the pump, filter and divider from their own .noise runs, all
shaped by the trimmed loop. Nearly all of the 79 ps comes from flicker noise
in the ring's bias mirrors, which moves every stage together like noise on
vctrl (`runs/jitter_attempts.md`). The filter was sized by
`python -m model.design` from the vco bench's band 4 at typical (446 MHz/V):
2.00 MHz bandwidth, 0.90 dB peaking and a stability margin of 23.9 times in
loop gain at N = 25 (z-domain model, pump code 30).

![Lock transient at typical, settling run](doc/lock_transient_typical.png)

![Tuning curves of every band at the three corners](doc/tuning_curves.png)

![Phase noise by source at slow, model estimate](doc/phase_noise_slow.png)

The three plots come from `signoff sim` runs of the benches on the same
circuits before that sign-off run, not from its folders. The lock transient
is drawn by `make plots` from the loop bench's typical settling run
(`runs/loop.md`), the tuning curves by `make plots-tuning` from the ring
tables that `make ring-tables` writes from the vco bench, and the phase noise
by `make plots-noise` from the model bench's slow run
(`runs/jitter_attempts.md`, final run).

## Set-up and use

The project needs the `signoff` command, the project's sign-off tool, which
is installed on the design machines together with ngspice 45, Icarus Verilog,
Verilator, Yosys and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last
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
| `make plots`, `make plots-tuning`, `make plots-noise` | the three plots above |

While designing, one bench at one corner is run as
`signoff sim signoff/sacpll.toml BENCH --corner typical`.
`benches/loop_swaps.sh` closes the whole loop with chosen blocks swapped for
their behavioural models (`benches/behavioural/`).

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top level |
| `rtl/` | the calibration logic |
| `benches/` | ngspice decks of the blocks, the loop and model bench script, the logic bench and reset test, and the behavioural blocks |
| `model/` | the phase-domain model, the calibration arithmetic, the noise estimate, the measurements and the plots |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the specification's locked limits, and the pending list |
| `doc/` | the logic's document, the design review table, design failure notes and plots |
| `runs/` | recorded runs |

References are cited by title: F. M. Gardner, "Charge-Pump Phase-Lock
Loops", IEEE Transactions on Communications, 1980; J. P. Hein and J. W.
Scott, "z-Domain Model for Discrete-Time PLL's", IEEE Transactions on Circuits
and Systems, 1988; A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise
in Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998;
L. Collamati, *The Charge Pump Phase Locked Loop: Models and Simulations* (in
Italian), chapter 1.
