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
       |    +------+        +------+      |C2 R3 |       |7 bands  |  |
       |                       ^ trim     |C3    |       +---------+  |
       |                       |          +--+---+            ^ band  |
       |   bias: beta multiplier, vmid, c1 hold buffer        |       |
       |                                         div4, div    |       |
       +------------------------------- divider 2/3 x4 <------+-------+
```

Every block is a hand-written SPICE subcircuit of SKY130 devices in
`circuits/`, and `circuits/sacpll.spice` wires them with estimated wire loads.
The calibration logic (band search, gain trim, lock detection and registers)
is not written yet, so the loop runs here from preset band and trim codes.

## Results

The figures below come from one `signoff run signoff/sacpll.toml` by
`.ci/run` on a clean clone, on the transistor schematics with estimated wire
loads (no layout is extracted yet). The last run ended SIGNOFF OPEN once the
pending list in `signoff/pending` was in place; the rows marked unmet are on it.

| Row (specification) | Limit | Typical | Slow | Fast | Bench | Source |
|---|---|---|---|---|---|---|
| Lowest output frequency, all bands, vctrl 0.5 V | at most 0.8 GHz | 0.512 | 0.454 | 0.538 | vco | schematic |
| Highest output frequency, all bands, vctrl 1.2 V | at least 1.08 GHz | 1.650 | 1.262 | 2.015 | vco | schematic |
| Least overlap of adjacent bands | at least 10 % | 56.2 | 18.9 | 73.9 | vco | schematic |
| Pump up/down mismatch, 0.5 to 1.2 V, codes 16, 30, 127 | at most 3 % | 0.139 | 0.139 | 0.164 | pump | schematic |
| The same, worst of 20 mismatch samples | at most 3 % | 1.02 | | | pump | schematic |
| Closed loop locks from preset codes and a 3 ns phase error | locked | yes | yes | yes | loop | schematic |
| Static phase error, before trim | at most 80 ps | 46.2 | 81.3 (unmet) | 41.5 | loop | schematic |
| Model against transistors, phase step | at most 20 % | 9.96 | 24.6 (unmet) | 10.3 | loop | schematic and model |
| Power in lock, buffer and 0.5 pF included | at most 20 mW | 4.70 | | | loop | schematic |
| Output duty cycle (stretch) | 45 to 55 % | 48.9 | 47.9 | 49.8 | loop | schematic |

The loop runs stop at 6 us. Neither the typical nor the slow run had settled
to the specification's 2 ps a microsecond by then, so their phase errors are
the values at 6 us, still falling (`runs/loop_typical.md`). Bandwidth,
peaking, lock time, jitter and the reference spur need the model bench and
the spur bench, which are not built yet. The loop filter was sized by
`python -m model.design` from the ring bench's band 4 at typical
(409 MHz/V): 2.00 MHz bandwidth, 0.90 dB peaking and a stability margin of
24.3 times in loop gain at N = 25 (z-domain model, untrimmed pump code 30).

![Lock transient at typical](doc/lock_transient_typical.png)

The plot was drawn by `python -m model.plots` from the loop bench's typical
run folder of that sign-off run. `make plots` draws it again from the folder
that `signoff sim signoff/sacpll.toml loop --corner typical` leaves.

## Set-up and use

The project needs the `signoff` command, the project's sign-off tool, which
is installed on the design machines together with ngspice 45 and the SKY130
PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending
list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make signoff` | sets up the Python environment, then runs `signoff run` on every configuration in `signoff/` and prints the pending list |
| `make test` | sets up the Python environment, then runs the pytest suite of the model and the measurements |

While designing, one bench at one corner is run as
`signoff sim signoff/sacpll.toml BENCH --corner typical`. Other targets:
`make design` sizes the filter from the ring bench, `make plots` draws the
lock transient, and `benches/loop_swaps.sh` closes the loop with blocks
swapped for their behavioural models (`benches/behavioural/`).

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top level |
| `benches/` | ngspice decks for the ring, pump, bias and digital blocks, and the behavioural blocks |
| `model/` | the phase-domain model, the measurements, the loop design script and the loop bench |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the specification's locked limits, and the pending list |
| `doc/` | the design review table, design failure notes and plots |
| `runs/` | recorded runs |

References are cited by title: F. M. Gardner, "Charge-Pump Phase-Lock
Loops", IEEE Transactions on Communications, 1980; L. Collamati, *The Charge
Pump Phase Locked Loop: Models and Simulations* (in Italian), chapter 1.
