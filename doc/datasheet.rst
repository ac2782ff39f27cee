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

Every figure below was simulated at three corners:

=========  ===========  ==========  ===========  ==========================
Corner     Transistors  Supply (V)  Temp. (C)    Resistors and capacitors
=========  ===========  ==========  ===========  ==========================
typical    tt           1.8         27           typical
slow       ss           1.71        125          high
fast       ff           1.89        -40          low
=========  ===========  ==========  ===========  ==========================

Reference clock
---------------

``ref_clk`` is a 40 MHz CMOS clock that swings from vss to vdd. It goes to
the macro's detector and to the logic, where it is also the APB clock. The
benches drive it through 50 Ohm with 100 ps edges. Its high and low times
must each stay well under three periods of the divided clock, or the
watchdog below would take a long level for a missing reference
(``doc/logic.rst`` gives the bound during calibration).

When the reference stops, at either level, a watchdog clocked by the divided
clock sees no reference edge for three divided periods. It then pulls the
detector's ``en`` low and raises the ``ref_lost`` pin at once, without the
reference, so the pump idles and c1 holds its charge. The ring keeps running
near its last frequency, drifting as c1 leaks, and ``locked`` falls. The
logic itself and its APB port stop with the reference. Once the reference
returns, the logic sets ref_lost in STATUS, clears its lock flag and goes
back to acquisition with the same band and trim, so the loop relocks without
a new calibration.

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
pd                            in         power-down of every analog block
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

Views
-----

The views below are those an integrator needs. The pump's GDS and extracted
netlist are made from the repository by make targets and are not committed.

.. list-table::
   :header-rows: 1

   * - View
     - Provided
     - Where
   * - SPICE netlist of the macro, SKY130 devices with estimated wire loads
     - yes
     - ``circuits/sacpll.spice`` and its block subcircuits
   * - GDS of the charge pump
     - made, not committed
     - ``make layout`` writes ``build/gds/sacpll_cp.gds``
   * - Extracted netlist of the charge pump (capacitance only)
     - made, not committed
     - ``make layout-netlist`` writes ``build/extracted/sacpll_cp.merged.spice``
   * - GDS of the whole macro, and its abstract (LEF)
     - no
     - only the pump is drawn
   * - Liberty timing view of the macro
     - no
     - the sign-off judges the macro on its models, with no Liberty
   * - RTL of the calibration logic
     - yes
     - ``rtl/``, SystemVerilog
   * - Routed calibration logic, with no Liberty view of its own
     - made, not committed
     - ``make flow``, the stock OpenROAD flow on sky130hd
   * - Behavioural model of the macro for an integrator's simulation
     - not yet provided
     -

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
released, because the start-up wait counts from then. The steps below run
in order, and ``doc/logic.rst`` gives the cycles of each.

=================  =======================================================
Step               What happens
=================  =======================================================
Start-up           bias starts, hold brings c1 to vmid, pump idle
Band search        binary search on counts of f/4 at vmid, the nearer band
                   by ratio kept, with a fourth count in one case
Recount            chosen band at vmid, 64 cycles
Gain               pump forced up, then down, at code 10
Trim               pump code from the gain counts
Acquisition        hold off, N applied, PFD on, locked after 128 cycles
                   within one count
=================  =======================================================

Row ``lock_time`` of the results gives the time from power-up to lock at
each corner, from the model closed around the logic's arithmetic, against
the specification's 15 us. Lock time counts from power-up to the later of the
lock flag and the phase error staying under 1 ns.

Writing DIVIDE, writing start, or changing pd or enable restarts the sequence
and the loop relocks in the same time. If no band comes within 10 % of the
target, or the gain counts are unusable, cal_error is set and the sequencer
stops with the PFD off and c1 held. If acquisition has not locked by its
time-out, acq_error is set and, with auto_recal, the logic retries once from
the neighbouring band. Once locked, a count difference of two between
reference and divided edges sets lost_lock and, with auto_recal, restarts the
sequence. A stopped reference is handled by the watchdog (see Reference
clock).

Power-down
----------

With pd high (CTRL.pd set, which the logic drives onto the macro's pd pin)
every analog block stops its current: the bias block, the ring with its floor
and its V-to-I stage, the pump, the hold buffer, and the divider and the
output buffer with the ring stopped. Every node of the ring, the divider's
input and clk_out rest at a rail, driven, so no gate input sits between the
rails however long power-down lasts. clk_out rests high. The logic stays
powered and keeps its registers.

.. list-table:: Supply current in power-down
   :header-rows: 1

   * - Part
     - Where the figure is
   * - Analog macro, pd high, at each corner
     - row ``pd_current`` of the results
   * - Analog macro, fast transistors at 125 C and 1.89 V, where leakage is
       highest
     - row ``pd_current_hot`` of the results
   * - Ring nodes, divider input and clk_out at their rail
     - row ``pd_park`` of the results
   * - Calibration logic, leakage of the routed logic from the kit's Liberty
     - runs/logic_leakage.md, from the kit's Liberty for the routed logic

Releasing pd runs the same sequence as a cold start, so the loop locks within
the time of row ``lock_time``, and the bias block starts from its power-down
state as at a first power-up (row ``bias_pd_release``). After a supply dip the
system's power-on reset must reset the logic, which then runs the same
sequence. The bias block restarts through its start-up bypass after a dip to
0 V, as at a first power-up, also when the dip leaves the bypass timer charged
(rows ``bias_dip`` and ``bias_charged_timer``). A brown-out that stops
part-way, with vdd held near half a volt, fails this restart, and the bias then
stays low well past the start-up wait.

Results
-------

Each figure names its source (model, schematic or extracted layout) and its
bench. ``make records`` writes the table below again from the finished
sign-off run in ``build/signoff`` (``python -m model.signoff_record``), and
``runs/signoff_values.md`` holds the same run's values corner by corner. The
README's status table gives that run's verdict for each configuration.

In every bench of ``signoff/sacpll.toml`` the pump is its extracted layout
(Magic's extraction with each device's fingers joined again,
``build/extracted/sacpll_cp.merged.spice``), and every loop, model and spur
run prints how many parasitic capacitors it holds (``pump_parasitic_count``).
The extraction holds capacitance only, so the pump's DC currents are those of
its schematic devices. Every other block is its schematic with estimated wire
loads.

.. generated by python -m model.signoff_record: results

From the sign-off run of commit 31c3aae (2026-12-22 04:20 UTC), every row of ``signoff/sacpll.toml``. The verdict is signoff's for the row as a whole, and runs/signoff_values.md names the corner that decided it.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Verdict
     - Source
     - Bench
   * - ``vco_low``
     - Lowest output, every band at vctrl 0.5 V (GHz)
     - at most 0.8
     - 0.533
     - 0.510
     - 0.587
     - met
     - schematic
     - vco
   * - ``vco_high``
     - Highest output, every band at vctrl 1.2 V (GHz)
     - at least 1.08
     - 1.599
     - 1.277
     - 1.937
     - met
     - schematic
     - vco
   * - ``vco_overlap``
     - Least overlap of adjacent bands (%)
     - at least 10
     - 71.3
     - 69.2
     - 73.2
     - met
     - schematic
     - vco
   * - ``vco_drift``
     - Ring drift at fixed vctrl, 0.3 to 1.5 us after enable (ppm)
     - at most 50
     - 1.3
     - 5.1
     - 12.8
     - met
     - schematic
     - vco_drift
   * - ``div_top``
     - Divider count at the ring's top speed, error from N
     - at most 0.01
     - 0.000
     - 0.000
     - 0.000
     - met
     - schematic
     - vco_top
   * - ``div_count_top``
     - Divider count error in every cycle, N = 20 to 27, ring's top speed
     - at most 0
     - 0
     - 0
     - 0
     - met
     - schematic
     - divider
   * - ``div_count_over``
     - The same at 1.2 times the ring's top speed
     - at most 0
     - 0
     - 0
     - 0
     - met
     - schematic
     - divider
   * - ``div_count_low``
     - The same, N = 27 at 0.2 GHz
     - at most 0
     - 0
     - 0
     - 0
     - met
     - schematic
     - divider
   * - ``pump_mismatch``
     - Pump up/down mismatch, 0.5 to 1.2 V, codes 16, 30, 127 (%)
     - at most 3
     - 0.122
     - 0.401
     - 0.146
     - met
     - extracted pump
     - pump
   * - ``pump_mismatch_samples``
     - The same, mismatch samples (%)
     - at most 3
     - 0.164 to 1.122 (20 samples)
     -
     -
     - met
     - extracted pump
     - pump
   * - ``pump_idle_offset``
     - Pump idle node off cp with one branch on, cp 0.5 to 1.2 V (mV)
     - at most 20
     - 4.52
     - 7.01
     - 3.62
     - met
     - extracted pump
     - pump
   * - ``spur``
     - Reference spur at 40 MHz (dBc)
     - at most -35
     - -98.1
     - -105.9
     - -100.3
     - met
     - extracted pump, schematic detector, filter and bias, behavioural ring and divider
     - spur
   * - ``spur_stretch``
     - The same, stretch goal (dBc)
     - at most -40
     - -98.1
     - -105.9
     - -100.3
     - met (stretch)
     - as above
     - spur
   * - ``dead_zone``
     - Pump charge gain within +-10 ps over its gain across +-100 ps
     - at least 0.9, at most 1.1
     - 1.056
     - 1.055
     - 1.071
     - met
     - extracted pump, schematic detector
     - spur (dead-zone run)
   * - ``bandwidth``
     - Bandwidth after trim, N = 25 (MHz)
     - at least 1.5, at most 2.5
     - 1.91
     - 1.94
     - 1.84
     - met
     - model on schematic blocks and extracted pump
     - model
   * - ``peaking``
     - Peaking after trim, N = 25 (dB)
     - at most 1.5
     - 0.97
     - 0.80
     - 1.23
     - met
     - model on schematic blocks and extracted pump
     - model
   * - ``lock_time``
     - Cold start, calibration and lock (us)
     - at most 15
     - 13.2
     - 13.2
     - 13.2
     - met
     - model with the logic's arithmetic
     - model
   * - ``jitter``
     - Integrated random jitter, 10 kHz to 20 MHz (ps rms)
     - at most 15
     -
     - 12.1
     -
     - met
     - model estimate, schematic blocks and extracted pump
     - model
   * - ``jitter_stretch``
     - The same, stretch goal (ps rms)
     - at most 10
     -
     - 12.1
     -
     - missed (stretch)
     - as above
     - model
   * - ``band_drift``
     - Band-drift margin, band picked at any of the four extremes of temperature and supply, lock at any other (V)
     - at least 0.1
     - 0.094
     - 0.051
     - 0.099
     - unmet, pending
     - model on schematic ring curves
     - model
   * - ``ring_dc_agreement``
     - Ring DC devices' jitter, ISF figure over the stationary one
     - at least 0.714, at most 1.4
     -
     - 0.992
     -
     - met
     - model estimate
     - model
   * - ``lock_corners``
     - Locks, and counts N on transistors leading and lagging (1 is yes)
     - at least 1
     - 1
     - 1
     - 1
     - met
     - schematic, extracted pump
     - loop (both runs)
   * - ``lock_typical``
     - The same, first closed loop at typical (1 is yes)
     - at least 1
     - 1
     -
     -
     - met
     - schematic, extracted pump
     - loop (both runs)
   * - ``static_phase_error``
     - Static phase error before trim (ps)
     - at most 80
     - 39.22
     - 44.19
     - 23.39
     - met
     - schematic, extracted pump, behavioural ring and divider
     - loop (settling run)
   * - ``step_agreement``
     - Model against transistors, phase step (%)
     - at most 20
     - 4.68
     - 5.07
     - 5.29
     - met
     - schematic, extracted pump, and model
     - loop (settling run)
   * - ``power``
     - Power in lock, buffer and 0.5 pF included (mW)
     - at most 20
     - 6.02
     -
     -
     - met
     - schematic, extracted pump
     - loop (transistor cycles)
   * - ``duty_stretch``
     - Output duty cycle, stretch goal (%)
     - at least 45, at most 55
     - 50.0
     - 48.4
     - 51.1
     - met (stretch)
     - schematic, extracted pump
     - loop (transistor cycles)
   * - ``pd_current``
     - Analog supply current with pd high (uA)
     - at most 10
     - 0.02
     - 0.54
     - 0.00
     - met
     - schematic, extracted pump
     - power-down
   * - ``pd_current_hot``
     - The same, fast transistors at 125 C and 1.89 V (uA)
     - at most 10
     -
     -
     - 18.47
     - missed (stretch)
     - schematic, extracted pump
     - power-down
   * - ``pd_park``
     - Ring nodes, divider input and clk_out at their rail with pd high (mV)
     - at most 50
     -
     -
     - 6.70
     - met
     - schematic, extracted pump
     - power-down
   * - ``pfd_reset``
     - PFD reset pulse (ps)
     - at least 150, at most 300
     - 214.2
     - 271.7
     - 171.7
     - met
     - schematic, extracted pump as load
     - digital
   * - ``pfd_skew``
     - PFD complementary output skew (ps)
     - at most 20
     - 6.3
     - 9.9
     - 5.3
     - met
     - schematic, extracted pump as load
     - digital
   * - ``buf_rise``
     - Buffer rise, 20 to 80 % (ps)
     - at most 100
     - 63
     - 75
     - 53
     - met
     - schematic
     - digital
   * - ``buf_fall``
     - Buffer fall, 80 to 20 % (ps)
     - at most 100
     - 58
     - 76
     - 43
     - met
     - schematic
     - digital
   * - ``buf_duty``
     - Buffer duty cycle (%)
     - at least 45, at most 55
     - 51.5
     - 51.5
     - 51.3
     - met
     - schematic
     - digital
   * - ``bias_startup``
     - Bias start-up from 0 V (us)
     - at most 1
     - 0.20
     - 0.62
     - 0.23
     - met
     - schematic
     - bias
   * - ``bias_startup_high``
     - Bias start-up from the zero-current state, vdd up (us)
     - at most 1
     - 0.15
     - 0.72
     - 0.18
     - met
     - schematic
     - bias
   * - ``bias_dip``
     - Bias back within 20 % after vdd dips to 0 V for 2 us, pd low (us)
     - at most 1
     - 0.33
     - 0.63
     - 0.14
     - met
     - schematic
     - bias
   * - ``bias_dip_cold``
     - The same, slow transistors at -40 C (us)
     - at most 1
     -
     - 0.50
     -
     - met
     - schematic
     - bias
   * - ``bias_charged_timer``
     - Bias start-up with the bypass timer charged and the core dead (us)
     - at most 1
     - 0.15
     - 0.72
     - 0.17
     - met
     - schematic
     - bias
   * - ``bias_charged_timer_cold``
     - The same, slow transistors at -40 C (us)
     - at most 1
     -
     - 0.18
     -
     - met
     - schematic
     - bias
   * - ``bias_pd_release``
     - Bias start-up from power-down, after pd falls (us)
     - at most 1
     - 0.16
     - 0.71
     - 0.11
     - met
     - schematic
     - bias
   * - ``hold_current_up``
     - Hold current into c1 (uA)
     - at least 250
     - 1965
     - 1487
     - 2701
     - met
     - schematic
     - bias
   * - ``hold_current_down``
     - Hold current out of c1 (uA)
     - at least 250
     - 1226
     - 954
     - 1604
     - met
     - schematic
     - bias
   * - ``hold_slew_up``
     - Hold slew of c1 to vmid from 0 V (us)
     - at most 1
     - 0.37
     - 0.47
     - 0.29
     - met
     - schematic
     - bias
   * - ``hold_slew_down``
     - Hold slew of c1 to vmid from vdd (us)
     - at most 1
     - 0.21
     - 0.48
     - 0.23
     - met
     - schematic
     - bias
   * - ``hold_error``
     - Hold error (mV)
     - at most 5
     - 1.82
     - 1.94
     - 1.96
     - met
     - schematic
     - bias
   * - ``hold_error_hot_low``
     - Hold error at 125 C and 1.71 V (mV)
     - at most 5
     - 1.93
     - 1.94
     - 1.42
     - met
     - schematic
     - bias
   * - ``hold_leakage_hot``
     - Leakage into c1 through the hold path, hold off, at 125 C (nA)
     - at most 1
     - 0.22
     - 0.22
     - 0.22
     - met
     - schematic
     - bias
   * - ``logic_bench``
     - Logic bench failures
     - at most 0
     - 0
     -
     -
     - met
     - RTL around the model
     - logic
   * - ``logic_checks``
     - Logic bench checks made
     - at least 1
     - 902
     -
     -
     - met
     - RTL around the model
     - logic
   * - ``logic_reset``
     - Unknown outputs after reset
     - at most 0
     - 0
     -
     -
     - met
     - RTL in Icarus
     - reset
   * - ``flow_routing``
     - Violations left after detailed routing of the logic
     - at most 0
     - 0
     -
     -
     - met
     - routed logic
     - flow
   * - ``flow_setup_slow``
     - Worst setup slack of the routed logic, 5 % derate (ns)
     - at least 0
     -
     - 0.261
     -
     - met
     - routed logic, OpenSTA
     - flow
   * - ``flow_hold_slow``
     - Worst hold slack of the routed logic, 5 % derate (ns)
     - at least 0
     -
     - 0.293
     -
     - met
     - routed logic, OpenSTA
     - flow
   * - ``flow_setup_fast``
     - Worst setup slack of the routed logic, 5 % derate (ns)
     - at least 0
     -
     -
     - 1.238
     - met
     - routed logic, OpenSTA
     - flow
   * - ``flow_hold_fast``
     - Worst hold slack of the routed logic, 5 % derate (ns)
     - at least 0
     -
     -
     - 0.043
     - met
     - routed logic, OpenSTA
     - flow

.. end of generated text: results

The loop bench's settling run prints no static phase error for a run that
has not met its 2 ps drift criterion, and the slow run's drift is in the
change note's third-pole table. The pump's own configuration,
``signoff/sacpll_cp.toml``, simulates Magic's extraction with one device a
finger, and its pump row is in the ``sacpll_cp`` part of
``runs/signoff_values.md``.

The flow times the routed logic at the kit's hd libraries nearest to the
project's corners, ss at 1.60 V and 100 C for slow and ff at 1.95 V and
-40 C for fast (``runs/flow.md``). The slow one is at a lower supply and
temperature than the project's slow corner.

The model bench calibrates the loop at N = 25, and the N sweep repeats its
calibration for every N from 20 to 27 at the three corners. The mismatch
sweep runs the pump, the loop and the spur over mismatch seeds, and the whole
loop on transistors runs outside the sign-off. Their figures come from the
recorded runs below, each of the commit named, and not from the sign-off run
of the table above.

.. list-table:: Figures from other runs
   :header-rows: 1

   * - Figure
     - Value
     - Run, and its commit
   * - Bandwidth, peaking and cold-start lock over N = 20 to 27 at the three
       corners
     - 1.80 to 1.98 MHz, 0.79 to 1.25 dB, 13.2 to 13.9 us
     - ``runs/sweep_n.md``, "Run on the redone ring and filter", tree of
       commit ca72e77 with the gain fit of 4005df0 (model on schematic blocks
       and the extracted pump)
   * - Trim codes and ring gain at lock over the same cases
     - 22 to 32, 403 to 865 MHz/V
     - the same run
   * - Cases that miss the band-drift margin
     - slow N = 25 (+0.065 V), fast N = 20 (+0.091 V)
     - the same run
   * - Worst pump mismatch over 100 seeds, and its median
     - 1.28 %, 0.45 %
     - ``runs/sweep_mismatch.md``, commit 3a44ecd, extracted pump
   * - Static phase error over 5 loop seeds
     - 9.9 to 53.5 ps
     - the same run, on the ring and filter before their redesign
   * - Spur and dead-zone ratio over 20 spur seeds
     - -123.5 to -89.8 dBc, 1.056 to 1.089
     - the same run, on the ring and filter before their redesign
   * - Whole loop on transistors at slow: drift over the last microsecond at
       6 us, and static phase error
     - 1.89 ps, 60.61 ps
     - ``runs/loop_full.md``, commit e513a60, pump as drawn then, ring and
       filter before their redesign; the typical and fast runs were stopped
       early and gave no figures

Supply current
--------------

.. generated by python -m model.signoff_record: supply current

Mean supply in lock over the loop bench's transistor cycles (every block on transistors, extracted pump, N = 25, buffer into 0.5 pF), the sign-off run of commit 31c3aae (2026-12-22 04:20 UTC). The current is the power over vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - Power (mW)
     - Current (mA)
   * - typical
     - 1.8
     - 6.019
     - 3.34
   * - slow
     - 1.71
     - 5.158
     - 3.02
   * - fast
     - 1.89
     - 6.979
     - 3.69

.. end of generated text: supply current

The specification sets the power limit at typical only (row ``power``), with
the buffer included. The calibration logic is not included, because no run
gives its power yet.

No bench splits the power in lock by block. Each block's own bench prints its
supply at its own conditions, and ``make records`` collects those figures
below.

.. generated by python -m model.signoff_record: power by block

Each block's own supply in its bench, the sign-off run of commit 31c3aae (2026-12-22 04:20 UTC). The pump has no figure of its own here, and the blocks' figures are taken at their benches' conditions, so they do not add up to the power in lock.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Typical (mW)
     - Slow (mW)
     - Fast (mW)
   * - Ring oscillator alone at vmid, highest of its eight bands
     - vco
     - 2.746
     - 2.248
     - 3.497
   * - Output buffer, 1 GHz into 0.5 pF
     - digital
     - 2.529
     - 2.316
     - 2.757
   * - Phase detector, 40 MHz reference and divided clock
     - digital
     - 0.050
     - 0.048
     - 0.054
   * - Divider at the ring's top speed, N = 25
     - divider
     - 0.466
     - 0.331
     - 0.656
   * - Bias block and c1 hold, started
     - bias
     - 0.082
     - 0.079
     - 0.091

.. end of generated text: power by block

Area
----

.. generated by python -m model.signoff_record: area

Only the pump is drawn, so the macro's area is an estimate, about 0.099 mm2, of which C1 takes 45 %. An undrawn block takes the sum of W x L of its transistors in ``circuits/`` times 4.49, plus its MIM capacitors and resistors at their own area. The factor is the drawn pump's area, less its capacitors and resistors, over its transistor area. The logic's area comes from the flow bench of the sign-off run of commit 31c3aae (2026-12-22 04:20 UTC).

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Estimated from
   * - Charge pump (sacpll_cp)
     - 33,389
     - drawn, the layout's area in the sign-off run
   * - Loop filter C1
     - 44,641
     - plate area of its 50 MIM units
   * - Loop filter C2, C3, R1, R3
     - 1,281
     - MIM and poly resistor area
   * - Ring oscillator (sacpll_vco)
     - 3,426
     - transistor area times 4.49, MIM and resistor area as they are
   * - Bias and c1 hold (sacpll_bias)
     - 16,188
     - transistor area times 4.49, MIM and resistor area as they are
   * - Divider (sacpll_div)
     - 137
     - transistor area times 4.49, MIM and resistor area as they are
   * - Detector (sacpll_pfd)
     - 134
     - transistor area times 4.49, MIM and resistor area as they are
   * - Output buffer (sacpll_buf)
     - 91
     - transistor area times 4.49, MIM and resistor area as they are
   * - Macro (sacpll)
     - 99,286
     - sum, with no allowance for wiring between blocks
   * - Calibration logic (sacpll_logic)
     - 25,580
     - standard-cell area after routing, flow bench

.. end of generated text: area

Plots
-----

.. image:: tuning_curves.png
   :alt: Output frequency against vctrl for every band at the three corners

Tuning curves of the eight bands at the three corners (schematic), drawn by
``make plots-tuning`` from the ring tables that ``make ring-tables`` writes
from the vco bench, on the ring of commit 0a24f74, which is the present
ring.

.. image:: lock_transient_typical.png
   :alt: Phase error and vctrl after a 3 ns phase step at typical

Lock from a 3 ns phase step at typical, the loop bench's settling run
(extracted pump, other blocks schematic, behavioural ring and divider), drawn
by ``make records`` from the sign-off run named in its title.

.. image:: phase_noise_slow.png
   :alt: Phase noise by source at the slow corner, model estimate

Phase noise by source at slow. This is a model estimate from simulated
sensitivities and device noise: the ring's DC devices from .noise of the
stopped ring through its measured gate-line sensitivities, its switched
devices from the impulse sensitivity of charge kicks and .noise at frozen
points of the cycle, and the pump, filter and divider from their own .noise
runs, all shaped by the trimmed loop. ``make records`` draws it from the
slow model bench of the sign-off run named in its title.

.. image:: layout_sacpll_cp.png
   :alt: Layout of the charge pump sacpll_cp

The pump's layout (``sacpll_cp`` with its output node), plotted by
``layout/plot_layout.py`` from the GDS that ``layout/sacpll_cp.py`` writes.

Known limits
------------

Every row that is not met, and every part that is not built, stands on the
project's pending list, ``signoff/pending``. The table is that list.

.. generated by python -m model.signoff_record: known limits

Copied by ``python -m model.signoff_record`` from ``signoff/pending`` of commit c1c3c56, one row for each item that is not met or not built.

.. list-table::
   :header-rows: 1

   * - Pending key
     - What is open
   * - ``jitter_stretch``
     - model estimate 12.1 ps at slow against the 10 ps stretch (row jitter, 15 ps, met): ring DC devices 10.4 ps, of which the floor 6.5 and the bias block 3.2, switched devices 6.0, pump 1.1, filter 1.7, divider 0.2 (sign-off run of 31c3aae); the largest parts are the starving mirror's diode xnbias and the floor's diode xnib (runs/jitter_attempts.md, attempt 7)
   * - ``sacpll:spec:band_drift``
     - slow +0.051 V, typical +0.094 V and fast +0.099 V against 0.1 V over the four temperature and supply extremes (model bench on the ring of 0a24f74); at the crossings +0.051 V slow and cold, +0.099 V fast, hot at 1.71 V, -0.085 V slow with low passives (runs/crossings.md, run of 0a24f74); the slow ring spans 6.5 % in band 4 and 14.7 % in band 7 between the extremes at a fixed vctrl; attempts 3 to 6 in runs/band_drift.md
   * - ``band_cal_error_hot``
     - calibration sets cal_error in 7 band-plan cases with fast transistors at 125 C and 1.71 V (band 0 reads about 14 % above N = 20's 0.8 GHz at vmid) and in 3 with slow transistors and low passives (runs/crossings.md, run of 0a24f74)
   * - ``vco_gain_budget``
     - ring gain at lock over N = 20 to 27 is 403 to 494 MHz/V at slow, 561 to 665 at typical and 735 to 865 at fast (runs/sweep_n.md) against the plan's 300 to 500; the trim, built on band 3's 614.4 MHz/V at typical, absorbs it with codes 22 to 32; at the crossings the gain at lock reads 672 MHz/V slow and cold, 529 fast and hot at 1.71 V and 909 fast with high passives (runs/crossings.md, run of 0a24f74)
   * - ``vco_reach_slow``
     - bands reach 11.3 to 15.3 % over 0.55 to 1.15 V at slow (vco bench), bands 5 to 7 under the plan's 12 %
   * - ``bench_cpu``
     - the benches took 126 minutes of CPU and 145 with the faults in the .ci/run of 31c3aae (runs/ci.md), against the 90-minute budget; the loop, spur and model benches carry 77 minutes of it, and on a 2-core machine twice as slow the sign-off would pass the 120-minute CI limit
   * - ``hold_current_dead_bias``
     - with the start-up device removed the bias bench's hold_current_up still reads 1141 to 2309 uA, met, although hold_slew_up and hold_error fail; the up-slew current measure does not yet tell a dead bias from a live one
   * - ``pump_output_conductance``
     - the extracted pump's output conductance at cp with down on reads down to -87.7 uS at codes 16 and 30 and -222 uS at code 127 (fast, cp at 1.2 V), against the filter's 91 to 308 uS; the node has no right-half-plane zero from 10 kHz to 100 MHz in that small-signal analysis, and no transient of the switched pump at code 127 has been run (runs/pump_output.md); no row judges it
   * - ``pump_follower_tail``
     - the idle follower's tail reads 47 mV at fast, code 127, cp = 0.5 V (20 mV at slow transistors, -40 C, 1.71 V) against the 0.1 V aimed at; in the two-stage follower it feeds only the input pair, and pump_idle_offset reads 3.6 mV there
   * - ``pump_idle_hot_low``
     - the pump's idle node sits 54.2 mV off cp with down on at code 16 with fast transistors at 125 C and 1.71 V (30.1 mV at code 30, 15.0 mV at code 127), against pump_idle_offset's 20 mV; 3.0 to 7.0 mV at the other crossings, extracted pump (runs/crossings.md); the drawn pump's follower must change
   * - ``ring_jitter_budget``
     - the ring's part of the jitter is 12.0 ps at slow (DC devices 10.4 ps, of which the floor 6.5 and the bias block 3.2, switched devices 6.0 ps; model estimate, sign-off run of 31c3aae) and 11.2 ps at the slow, cold crossing, against the 7.5 ps that leaves room for the 10 ps stretch
   * - ``loop_full_stale``
     - runs/loop_full.md records the whole loop on transistors of commit e513a60, before the ring, the filter and the pump's idle follower were redone; it has not run on the present design
   * - ``mismatch_sweep_stale``
     - the mismatch sweep of commit 3a44ecd (runs/sweep_mismatch.md) ran its loop and spur seeds on the ring and filter that 5f046e7 and ca72e77 replaced, so it is stale until it runs on the final design
   * - ``pump_density``
     - the drawn pump's antenna check reads 0 violations (make antenna, runs/pump_layout.md), but the kit's density rules were not run on it, since fill and density are judged on the whole chip
   * - ``pd_current_hot``
     - the analog blocks draw 18.5 uA with pd high at fast transistors, 125 C and 1.89 V (powerdown bench, schematic), against the corners' 10 uA, all of it off-state leakage (detector 5.9, ring 5.5, divider 3.5, buffer 2.4, bias 0.8, pump 0.7 uA by an operating point with one supply a block); the logic adds 12.7 uA at 100 C (runs/logic_leakage.md); only a supply switch would cut it
   * - ``crossing_lock_margin``
     - N = 20's lock point sits 0.099 V inside the pump's 0.5 to 1.2 V with fast transistors at 125 C and 1.71 V, against the plan's 0.1 V (runs/crossings.md, run of 0a24f74)
   * - ``crossing_peaking``
     - peaking reads 1.211 dB with slow transistors and low passives, against the plan's 1.2 dB at every corner (row peaking, 1.5 dB, met there; runs/crossings.md, run of 0a24f74)
   * - ``ring_power``
     - the ring draws 2.70 to 2.75 mW at vmid over its bands at typical, 2.22 to 2.25 at slow and 3.43 to 3.50 at fast (vco bench, pwr_b*_mw, ring of 0a24f74), so the fast corner is over the 3 mW that the plan gives the ring at typical

.. end of generated text: known limits

For the integrator, three of these matter most. The random jitter at slow is
a model estimate that meets the specification's limit but not the stretch
goal (rows ``jitter`` and ``jitter_stretch``). The band picked at one of the
four temperature and supply extremes can lock closer to the edge of the
pump's 0.5 to 1.2 V range at another than the plan's 0.1 V (row
``band_drift``). With fast transistors at 125 C, calibration sets cal_error
for N = 20 (``band_cal_error_hot``), and the sequencer then stops with the
PFD off and c1 held, so the loop does not lock for N = 20 there.
