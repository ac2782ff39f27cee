sacpll datasheet
================

sacpll is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a
40 MHz reference by N = 20 to 27, for 0.8 to 1.08 GHz, and drives the
forwarded clock of a die-to-die link (1.0 GHz at N = 25) into 0.5 pF of clock
tree. Bandwidth is 2 MHz, set with Gardner's discrete-time model, and a
calibration after power-up picks the ring's band and trims the pump so that
the bandwidth holds at every corner and N.

The IP comes in two parts that are wired port for port: the analog macro
``sacpll`` (``circuits/sacpll.spice`` and its block subcircuits, SKY130
devices) and the calibration logic ``sacpll_logic`` (``rtl/``,
SystemVerilog), which runs from the reference clock and is reached through
APB. The logic's sequence, trim arithmetic and registers are described in
``doc/logic.rst``, and the departures from Gardner's published loop in
``doc/change_note.rst``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typical
     - Max
     - Unit
   * - Supply, vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Reference frequency
     -
     - 40
     -
     - MHz
   * - Divide ratio N
     - 20
     - 25
     - 27
     -
   * - Output frequency
     - 0.8
     - 1.0
     - 1.08
     - GHz
   * - Load on clk_out
     -
     - 0.5
     -
     - pF

The reference is a 1.8 V CMOS clock. The benches drive it through 50 Ohm
with 100 ps edges. Every figure below was simulated at three corners:

=========  ===========  ==========  ===========  ==========================
Corner     Transistors  Supply (V)  Temp. (C)    Resistors and capacitors
=========  ===========  ==========  ===========  ==========================
typical    tt           1.8         27           typical
slow       ss           1.71        125          high
fast       ff           1.89        -40          low
=========  ===========  ==========  ===========  ==========================

Integration
-----------

The logic drives every control input of the macro, and the macro returns its
two divider outputs to the logic. ``ref_clk`` goes to both. The integrator
connects the supply, the reference, the logic's reset and APB port, and the
output clock, and can take ``locked`` and ``ref_lost`` as pins.

Macro ports (``sacpll``):

============================  =========  ===================================
Port                          Direction  Use
============================  =========  ===================================
vdd, vss                      supply     1.8 V and ground
ref_clk                       in         40 MHz reference
pd                            in         power-down of the bias block
hold_en                       in         holds c1 at vmid during calibration
en                            in         PFD enable, low idles the pump
ring_en                       in         ring enable
force_up, force_dn            in         pump forced up or down (gain
                                         measurement)
band2 ... band0               in         ring band
trim6 ... trim0               in         pump current, 1.25 uA a step
                                         nominally, codes 16 to 127
p3 ... p0                     in         divider program, N = 16 + p
clk_out                       out        output clock into 0.5 pF
div                           out        divided clock, to the logic
div4                          out        divided by 4 at N = 16, to the
                                         logic's counter
============================  =========  ===================================

Logic ports (``sacpll_logic``):

============================  =========  ===================================
Port                          Direction  Use
============================  =========  ===================================
ref_clk                       in         40 MHz reference, also the APB clock
rst_n                         in         asynchronous reset, active low
div, div4                     in         from the macro
psel, penable, pwrite,        in         APB requester signals, 8-bit
paddr[7:0], pwdata[31:0]                 address
prdata[31:0], pready,         out        APB completer signals, pready is
pslverr                                  always high
band[2:0], trim[6:0], p[3:0]  out        to the macro's band, trim and p pins
pd, hold_en, en, ring_en,     out        to the macro's pins of the same
force_up, force_dn                       name
ref_lost                      out        no reference edge for three
                                         divided periods
locked                        out        lock flag
============================  =========  ===================================

Registers
---------

Byte addresses of 32-bit registers. A write to an unmapped address, to
COUNT, or of a refused N completes with pslverr. ``doc/logic.rst`` gives the
bit positions.

=======  ========  =========================================================  ==================
Address  Register  Fields                                                     Reset
=======  ========  =========================================================  ==================
0x00     CTRL      enable, pd, auto_recal, start (write only),                enable and
                   override_band, override_trim                               auto_recal set
0x04     DIVIDE    N, 20 to 27 (others are refused and set divide_error)      25
0x08     BAND      band in use, or the override                               4
0x0c     TRIM      pump code in use, or the override                          30
0x10     STATUS    locked, lost_lock, ref_lost, cal_done, cal_error,          0, state 1
                   acq_error, divide_error, state
0x14     COUNT     last counter reading (read only)                           0
=======  ========  =========================================================  ==================

Start-up and calibration
------------------------

After reset the logic starts on its own, since enable and auto_recal reset
to 1. The supply must be up and the reference running when ``rst_n`` is
released, because the start-up wait of 2 us counts from then.

=================  =============================================  ==========
Step               What happens                                   Time
=================  =============================================  ==========
Start-up           bias starts, hold brings c1 to vmid, pump      2.0 us
                   idle
Band search        binary search on counts of f/4 at vmid, the    2.05 us, or
                   nearer band by ratio kept                      2.73 us
                                                                  with a
                                                                  fourth
                                                                  count
Recount            chosen band at vmid, 64 cycles                 1.88 us
Gain               pump forced up, then down, at code 10          3.75 us
Trim               pump code from the gain counts                 0.28 us
Acquisition        hold off, N applied, PFD on, locked after 128  up to 8 us
                   cycles within one count
=================  =============================================  ==========

The calibration takes 398 reference cycles (9.95 us) from reset to
acquisition, or 425 when the band search needs a fourth count. The model
closed around the logic's arithmetic then locks at 13.2, 13.2 and 13.2 us at
typical, slow and fast (acquisition 3.25 us at each, model bench of
the sign-off run below), against the specification's 15 us. Lock time counts
from power-up to the later of the lock flag and the phase error staying under
1 ns.

Writing DIVIDE, writing start, or changing pd or enable restarts the sequence
and the loop relocks in the same time. If no band comes within 10 % of the
target, or the gain counts are unusable, cal_error is set and the sequencer
stops with the PFD off and c1 held. If acquisition has not locked after
8 us (320 cycles), acq_error is set and, with auto_recal, the logic retries once from the
neighbouring band. Once locked, a count difference of two between reference
and divided edges sets lost_lock and, with auto_recal, restarts the sequence.
When the reference stops, the watchdog pulls ``en`` low within three divided
periods, so c1 holds its charge, and the loop relocks without a new
calibration once the reference returns.

Results
-------

Each figure names its source (model, schematic or extracted layout) and the
run that made it. The sign-off run is ``.ci/run`` on a clean clone of commit
0ed71e4 (``runs/ci.md``). For ``signoff/sacpll.toml`` it ended SIGNOFF OPEN,
with 42 of the 44 spec items met and the other two (jitter and band drift) on
the pending list, and all three planted faults were caught. For
``signoff/sacpll_cp.toml`` it ended SIGNOFF PASS, with no DRC violation, an
LVS match of 47 devices and 15 ports, 3,510 fF of extracted wiring, the pump
row met at the three corners and the layout fault caught.

In every bench of ``signoff/sacpll.toml`` the pump is its extracted layout
(Magic's extraction with each device's fingers joined again, 241 parasitic
capacitors, ``build/extracted/sacpll_cp.merged.spice``). The extraction holds
capacitance only, so the pump's DC currents are those of its schematic
devices. Every other block is its schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
     - Run
   * - Lowest output, every band at vctrl 0.5 V (GHz)
     - at most 0.8
     - 0.577
     - 0.547
     - 0.628
     - schematic
     - sign-off, vco bench
   * - Highest output, every band at vctrl 1.2 V (GHz)
     - at least 1.08
     - 1.525
     - 1.262
     - 1.785
     - schematic
     - sign-off, vco bench
   * - Least overlap of adjacent bands (%)
     - at least 10
     - 66.1
     - 52.2
     - 72.9
     - schematic
     - sign-off, vco bench
   * - Pump up/down mismatch, 0.5 to 1.2 V, codes 16, 30, 127 (%)
     - at most 3
     - 0.122
     - 0.401
     - 0.146
     - extracted pump
     - sign-off, pump bench
   * - The same, worst of 20 mismatch samples (%)
     - at most 3
     - 1.12
     -
     -
     - extracted pump
     - sign-off, pump bench
   * - The same, worst of 100 mismatch seeds (%)
     - at most 3
     - 1.28 (seed 77)
     -
     -
     - extracted pump
     - mismatch sweep, pump bench
   * - Reference spur at 40 MHz (dBc)
     - at most -35 (stretch -40)
     - -100.73
     - -90.89
     - -99.40
     - extracted pump, schematic detector, filter and bias, behavioural
       ring and divider
     - sign-off, spur bench
   * - Pump charge gain within +-10 ps of zero offset, over its gain
       across +-100 ps
     - 0.9 to 1.1
     - 1.068
     - 1.080
     - 1.080
     - extracted pump, schematic detector
     - sign-off, spur bench (dead-zone run)
   * - Bandwidth after trim, N = 25 (MHz)
     - 1.5 to 2.5
     - 1.87
     - 1.94
     - 1.77
     - model on schematic blocks and extracted pump
     - sign-off, model bench
   * - Peaking after trim, N = 25 (dB)
     - at most 1.5
     - 1.04
     - 0.84
     - 1.33
     - model on schematic blocks and extracted pump
     - sign-off, model bench
   * - Cold start, calibration and lock (us)
     - at most 15
     - 13.2
     - 13.2
     - 13.2
     - model with the logic's arithmetic, schematic blocks and extracted
       pump
     - sign-off, model bench
   * - Integrated random jitter, 10 kHz to 20 MHz (ps rms)
     - at most 15
     -
     - 72.9, unmet
     -
     - model estimate, schematic blocks and extracted pump
     - sign-off, model bench
   * - Locks, and counts N on transistors leading and lagging
     - locked
     - yes
     - yes
     - yes
     - schematic, extracted pump
     - sign-off, loop bench (both runs)
   * - Static phase error before trim (ps)
     - at most 80
     - 26.66
     - 61.73
     - 24.31
     - schematic, extracted pump, behavioural ring and divider
     - sign-off, loop bench (settling run)
   * - Model against transistors, phase step (%)
     - at most 20
     - 5.78
     - 5.64
     - 6.24
     - schematic, extracted pump, and model
     - sign-off, loop bench (settling run)
   * - Power in lock, buffer and 0.5 pF included (mW)
     - at most 20
     - 4.66
     -
     -
     - schematic, extracted pump
     - sign-off, loop bench (transistor cycles)
   * - Output duty cycle (%)
     - 45 to 55 (stretch)
     - 49.1
     - 47.9
     - 50.8
     - schematic, extracted pump
     - sign-off, loop bench (transistor cycles)
   * - Band-drift margin, band picked at one extreme of temperature and
       supply, lock at the other (V)
     - at least 0
     - 0.128
     - 0.051
     - -0.014, unmet
     - model on schematic ring curves
     - sign-off, model bench
   * - Logic bench failures, of checks made
     - 0
     - 0 of 755
     -
     -
     - RTL around the model
     - sign-off, logic bench
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL in Icarus
     - sign-off, reset test
   * - Violations left after detailed routing of the logic
     - 0
     - 0
     -
     -
     - routed logic, detailed router
     - sign-off, flow bench
   * - Worst setup slack of the routed logic at slow, 5 % derate (ns)
     - at least 0
     -
     - 0.261
     -
     - routed logic, OpenSTA
     - sign-off, flow bench
   * - Worst hold slack of the routed logic at slow, 5 % derate (ns)
     - at least 0
     -
     - 0.549
     -
     - routed logic, OpenSTA
     - sign-off, flow bench
   * - Worst setup slack of the routed logic at fast, 5 % derate (ns)
     - at least 0
     -
     -
     - 1.238
     - routed logic, OpenSTA
     - sign-off, flow bench
   * - Worst hold slack of the routed logic at fast, 5 % derate (ns)
     - at least 0
     -
     -
     - 0.130
     - routed logic, OpenSTA
     - sign-off, flow bench
   * - Pump idle node off cp with one branch on, cp 0.5 to 1.2 V, codes
       16, 30, 127 (mV)
     - at most 20
     - 4.52
     - 7.01
     - 3.62
     - extracted pump
     - sign-off, pump bench
   * - Area of the drawn pump (um2)
     -
     - 33,389
     -
     -
     - layout
     - sign-off of ``sacpll_cp``

The settling run met its 2 ps drift criterion at every corner, at slow at
the 6 us cap with 1.78 ps over the last microsecond, and the loop bench
prints no static phase error for a run that has not. The whole loop on
transistors at slow, with the pump as drawn on commit e513a60, settled at
6 us with 1.89 ps of drift and read 60.61 ps (``runs/loop_full.md``). Its
typical and fast runs were stopped before 6 us and gave no figures, and it
has not been run with the two-stage idle follower.

The pump's own configuration, ``signoff/sacpll_cp.toml``, simulates Magic's
extraction with one device a finger, and in the same sign-off run its pump
row read 0.122, 0.400 and 0.149 %. The 100 seeds come from the mismatch sweep
of commit 3a44ecd (``runs/sweep_mismatch.md``, median 0.45 %), whose seeds 1
to 20 are the sign-off run's samples. Over the sweep's 5 loop seeds the
static phase error reads 9.9 to 53.5 ps, and over its 20 spur seeds the spur
reads -123.5 to -89.8 dBc and the dead-zone ratio 1.056 to 1.089.

The flow times the routed logic at the kit's hd libraries nearest to the
project's corners, ss at 1.60 V and 100 C for slow and ff at 1.95 V and
-40 C for fast (``runs/flow.md``). The slow one is at a lower supply and
temperature than the project's slow corner.

The model bench calibrates the loop at N = 25. The N sweep repeated its
calibration for every N from 20 to 27 at the three corners
(``runs/sweep_n.md``, run on commit e513a60, model on schematic blocks and
the extracted pump). Over those 24 cases the bandwidth stayed within 1.56 to
2.00 MHz, the peaking within 0.83 to 1.45 dB and the cold-start lock within
13.2 to 13.9 us. The margins are least at fast for N = 20 (1.56 MHz and
1.45 dB), and the one miss there is the band-drift margin, which is the
figure in the table.

Power by block
--------------

The signed-off figure is the total, 4.63 mW at typical in lock, from the loop
bench's transistor cycles (every block on transistors with the extracted pump,
N = 25, band 4, pump code 30, buffer into 0.5 pF). No bench splits it by
block. For the table below, the same deck of the loop bench's typical run
(commit b2e140e, every block schematic) was run once more with a 0 V source in
each block's supply. It is a design deck kept outside the repository, so CI
does not remake these figures. Its reference edge was moved by 9 ns to stay
200 ps ahead of the first divided edge, which came 9 ns later than in the
bench's run because the divider settled to another operating point with the
extra sources. The mean over reference cycles 3 to 10 is:

=====================  ==========
Block                  Power (mW)
=====================  ==========
Output buffer, 0.5 pF  2.530
Ring oscillator        1.403
Charge pump            0.306
Divider                0.224
Bias and c1 hold       0.121
PFD                    0.031
Loop filter            0
Total                  4.614
=====================  ==========

The total agrees with the bench's own run of that commit (4.616 mW for the
same cycles). The split has not been run again since the detector was widened
and the pump's switches narrowed, which moved the total by 0.02 mW. The
calibration logic is not included, because no run gives its power yet.
The specification allows 20 mW at typical with the buffer included.

Plots
-----

.. image:: tuning_curves.png
   :alt: Output frequency against vctrl for every band at the three corners

Tuning curves of the eight bands at the three corners (schematic), drawn by
``make plots-tuning`` from the ring tables that ``make ring-tables`` writes
from the vco bench.

.. image:: lock_transient_typical.png
   :alt: Phase error and vctrl after a 3 ns phase step at typical

Lock from a 3 ns phase step at typical, the loop bench's settling run in the
sign-off run (extracted pump, other blocks schematic, behavioural ring and
divider), drawn by ``make plots``.

.. image:: phase_noise_slow.png
   :alt: Phase noise by source at the slow corner, model estimate

Phase noise by source at slow. This is a model estimate: the ring's impulse
sensitivity from charge kicks in one transient, device noise from .noise at
frozen points of the cycle, and the pump, filter and divider from their own
.noise runs, all shaped by the trimmed loop. It is drawn by
``make plots-noise`` from a slow model bench run made before the pump was
drawn, so every block is schematic there.

.. image:: layout_sacpll_cp.png
   :alt: Layout of the charge pump sacpll_cp

The pump's layout (``sacpll_cp`` with its output node), plotted by
``layout/plot_layout.py`` from the GDS that ``layout/sacpll_cp.py`` writes.

Known limitations
-----------------

These rows and parts are unmet or incomplete, and stay on the pending list in
``signoff/pending``:

- Random jitter is 72.9 ps rms at slow (model estimate) against 15 ps. Nearly
  all of it is flicker noise in the ring's bias chain, which moves every stage
  together. The best of three recorded attempts (made with the first filter,
  79.1 ps there), attempt 3 with 1:1 starving mirrors and a degenerated floor
  mirror, reached 47.5 ps. It was not kept
  because it moves the band-drift margin at fast from -0.014 to -0.043 V. No
  attempt moved the ring's DC devices off nfet_01v8, the kit's noisiest type,
  so the row has not been shown out of reach, and the ring is to be redone
  for noise (``doc/design_review.rst``).
- The band-drift margin is -0.014 V at fast. N = 20 picks band 0 at -40 C and
  1.89 V and then locks at 0.486 V at 125 C and 1.71 V, below the pump's
  0.5 V (``runs/band_drift.md``). With fast transistors at 125 C and 1.71 V
  the lowest band also reads 0.804 GHz at 0.5 V, against 0.8 GHz
  (``runs/crossings.md``).
- With fast transistors at 125 C and 1.71 V, calibration sets cal_error for
  N = 20, because band 0 reads over 10 % fast there (``runs/crossings.md``).
  The sequencer then stops with the PFD off and c1 held, so the loop does
  not lock for N = 20 at that crossing.
