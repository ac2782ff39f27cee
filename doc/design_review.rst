Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation only. Each finding below held for the plan as first written. The
table gives the failing case, how serious it was, what we changed, and the run
or test that covers it now. Where the covering part is not built yet, the last
column names its key in ``signoff/pending``. The failing case and the fix are
given as they stood when the finding was made, and the design has moved on
since. The present design's figures are in the tables that ``make records``
writes from the sign-off run (``runs/signoff_values.md`` and the datasheet's
results), and a row name in this table points there.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Slow corner, cold start: a 60 uA hold buffer needs 1.25 us to bring
       92.5 pF to vmid, so the first band count runs with vctrl near 0.1 V and
       the search picks a band that never locks.
     - serious
     - Class-AB hold buffer of 250 uA or more, 80-cycle start-up, slew in
       the model.
     - bias bench (hold_slew_up_us, hold_slew_dn_us) at three corners;
       cold starts in the logic bench: ``logic_bench``
   * - 2
     - Three counts give eight outcomes for nine target positions, so at
       typical N = 25 keeps a band whose top is 0.963 GHz, and at slow
       N = 27 cannot tell "band 0 reaches" from "no band does".
     - serious
     - A fourth count of the neighbour or end band, nearest band by ratio,
       cal_error beyond 10 %; bands reach +-12 % and lie at most 18 % apart.
     - vco rows (vco_low, vco_high, vco_overlap); band boundary and
       no-band cases: ``logic_bench``
   * - 3
     - A trim that reads the vmid secant of a curved gain puts typical N = 25
       at 1.42 or 2.56 MHz; at the lowest product N = 27 needs code 77 of a
       6-bit trim.
     - serious
     - Slope at the predicted lock point from three counts; gain within
       +-15 % of the secant over 0.55 to 1.15 V; 7-bit trim.
     - vco bench per-band curves; bandwidth rows: ``model_bench``
   * - 4
     - A 2 kOhm hold switch in series with R1 reads the product 11 % high at
       the slow corner, and the filter block had no pins to drive it.
     - serious
     - Switch in sacpll_bias inside the hold buffer's loop, sensing c1 on the
       filter side; sacpll_lf brings out c1.
     - bias bench hold_error_mv with 60 uA through R1
   * - 5
     - A preset vctrl error of 10 mV alone gives a 35 % step disagreement
       with a perfect model, and at slow a 5 us run leaves -31 ps in the
       static phase error window.
     - serious
     - The model starts from the run's own measured phase and frequency
       error; the run goes on until the drift is under 2 ps over 1 us
       (7 us at most); 3 ns initial phase error.
     - loop bench (step_error_pct, phase_error_ps, settle_time_us)
   * - 6
     - With no band covering the target the loop rails and nothing ever
       flags an error; a wrong band hangs silently.
     - serious
     - 320-cycle acquisition time-out sets acq_error and, with auto_recal,
       retries from the neighbouring band.
     - ``logic``, ``logic_bench``
   * - 7
     - A stopped reference freezes the logic with locked still set while
       vctrl falls and the output collapses.
     - serious
     - Watchdog in the divider's clock clears locked and sets ref_lost.
     - ``logic``, ``logic_bench``
   * - 8
     - 5 us at a 20 ps step limit is 250,000 points before edges cut the
       step, so a loop corner may pass 30 minutes.
     - serious
     - The loop bench fits only what the comparison needs; its CPU time is
       recorded at typical; over 25 minutes it takes the two-run form.
     - ``runs/loop.md``, "Run time", runs of commit b2e140e; the loop
       bench's two-run form (``static_phase_error``, ``step_agreement`` and
       ``lock_corners`` rows)
   * - 9
     - A 200 MHz/V ring cannot reach +-12 % over 0.7 V of control.
     - moderate
     - 400 MHz/V nominal with 37.5 uA at code 30, the same loop gain.
     - vco bench kvco figures
   * - 10
     - The gain measurement at code 10 reached 0.544 V at slow, 44 mV from
       the pump's compliance edge.
     - moderate
     - Kelvin-sensed hold and 12.5 uA keep cp at 0.57 V or above.
     - pump bench over 0.5 to 1.2 V at 1.71 V
   * - 11
     - A dynamic TSPC divider cannot count a ring that stops at vctrl 0 V.
     - moderate
     - The ring runs at 0.3 of its vmid frequency at 0 V; the divider's
       range runs from the ring's lowest to 1.2 times its highest frequency.
     - vco bench; divider bench (``div_count_low`` at 0.2 GHz,
       ``div_count_over`` at 1.2 times the ring's top speed)
   * - 12
     - The 4x stability margin written in natural frequency failed at every
       corner.
     - moderate
     - The margin is stated in loop gain.
     - model tests (stability margin)
   * - 13
     - The static phase error row applies before any trim.
     - moderate
     - The loop run uses the nominal trim code 30.
     - loop bench
   * - 14
     - A 1 ns lock window needs a delay reference that the logic lacks.
     - moderate
     - Count-based lock flag; lock time takes the phase error from the model.
     - ``logic``, ``model_bench``
   * - 15
     - The reference spur is near -90 dBc, below a bench's numerical noise.
     - moderate
     - The spur bench must resolve microvolts and distrust a high reading.
     - ``spur`` row (spur bench, every corner), which checks its ripple
       against the pump's metered current and its FFT on a synthetic
       ripple (tests/test_spur.py)
   * - 16
     - Pump mismatch checked only at the nominal code misses the codes that
       calibration uses.
     - moderate
     - Mismatch at codes 16, 30 and 127.
     - pump bench (mismatch_pct over the three codes)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Calibrated at -40 C midway between two bands, the chosen band has
       3 % of reach left; warming to 125 C while locked needs more control
       voltage than the pump can give.
     - serious
     - The ring's bias current comes from the beta multiplier, whose rise
       with temperature offsets most of the ring's slowing, and the
       band-drift row judges what is left.
     - ``band_drift``
   * - 2
     - The 16-cycle vmid count scaled to 64 cycles makes the trim's slope
       estimate wrong by up to a third at N = 25 with the band 8 % off.
     - serious
     - Count the chosen band again at vmid for 64 cycles; budget the slope
       error at the largest band offset.
     - ``trim_slope_window``
   * - 3
     - A binary 3-bit capacitor bank cannot give a 3.2x range with steps of
       at most 18 %, because period is linear in load capacitance.
     - serious
     - band[2:0] is decoded inside the ring. To save transistors, band2
       switches a base capacitor together with a scaled copy of the lower
       steps, and a small decoder drives the rest, so the steps are 11 to 16 %
       at every corner rather than exactly equal.
     - vco rows (vco_overlap); vco bench vmid frequencies per band
   * - 4
     - With a count that is cleared every window, a ring held 1 % off still
       reads as locked forever.
     - serious
     - The reference-to-divider count difference accumulates while locked,
       and a difference of two clears locked.
     - ``lock_accumulate``

Review after the first loop
---------------------------

This review read every netlist, the benches and the loop records, ran the
sign-off again on a clean clone, and simulated three cases of its own (the
ring and bias alone at a fixed vctrl, and the divider at the ring's top
speed).

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Band 4 at a fixed vctrl of 0.806 V (typical) runs at 1002.27 MHz at
       0.2 us and 1004.29 MHz at 2.85 us, because the bottom plates of the
       open bank capacitors float and charge through the switch junction.
       The loop tracks the ramp with about 40 ps of standing phase error and
       never settles.
     - serious
     - A minimum PMOS from each bottom plate and com to its ring node, gated
       like the plate's switch, gives every plate a level in every band, and
       a row judges the ring's drift at a fixed vctrl.
     - ``vco_drift`` row (vco bench, every corner)
   * - 18
     - At slow the ring's gain at lock is 226 MHz/V and a band reaches only
       +-6 to 9 %, so the slow loop locks at 0.570 V, 70 mV from the pump's
       compliance edge, and a few percent of drift after calibration takes
       it out of range.
     - serious
     - Starving devices resized to stay saturated when hot, and smaller band
       steps. The ring has been redone since, and the band-drift row judges
       the band plan (pending ``sacpll:spec:band_drift``).
     - ``band_drift`` row (model bench, every corner); vco rows
   * - 19
     - The whole loop on transistors takes 24 to 32.5 minutes a corner, and
       on a slower machine it timed out at 40 minutes with 3.0 to 3.5 us run.
     - serious
     - The loop bench takes the two-run form: a settling run with the ring
       and divider as one behavioural block at the divided rate, and ten
       reference cycles on transistors started in lock, leading and
       lagging. The whole transistor run is ``make loop-full``.
     - loop bench; ``runs/loop.md``, "Run time"; ``runs/loop_full.md``
   * - 20
     - Cutting the gain windows to 24 cycles makes the slope read 21 % low
       at the largest band offset, past the +23 % edge of the loop gain.
     - serious
     - Recount and gain windows stay at 64 cycles; only the start-up wait
       and the band-search windows are shortened.
     - logic bench (worst count pattern at the largest band offset, each
       corner); ``logic_bench`` row
   * - 21
     - A drawn pump may not reach the loop's benches, which would keep
       simulating its schematic under an "extracted" label.
     - serious
     - After the pump is drawn, the run folder is checked for the netlist
       the benches received, and the loop bench refuses a pump with no
       parasitics.
     - the loop bench's check (tests/test_pll_bench.py feeds it the
       schematic), and every loop, model and spur run printing
       ``pump_parasitic_count``
   * - 22
     - With the reference stopped, en, STATUS and the sequencer are frozen
       in the stopped domain, so the pump keeps pulling c1 down.
     - serious
     - The watchdog in the divider's clock pulls the PFD's en low
       asynchronously, sets ref_lost on a pin, and the loop resumes without
       recalibration.
     - logic bench, stopped-reference case
   * - 23
     - A 10-bit synchronous counter on div4 at 605 MHz (fast, band 7,
       vctrl at vdd) cannot close timing at the slow library corner.
     - serious
     - A ripple prescaler ahead of a synchronous count, read after the
       window closes, so no resolution is lost (doc/logic.rst).
     - ``flow_*`` rows (flow bench), with div4 constrained at 605 MHz
       (runs/flow.md)
   * - 24
     - The second work package held more than one working session.
     - serious
     - The spur bench and dead-zone check move with the drawn pump, and the
       recorded whole-transistor run with the sweeps.
     - spur and dead_zone rows, runs/loop_full.md, runs/sweep_n.md and
       runs/sweep_mismatch.md (pump 100 seeds, loop 5, spur 20)
   * - 25
     - The divider was checked at 2.0 GHz only, while the ring reaches
       2.42 GHz at fast in band 7 with vctrl at vdd.
     - moderate
     - The vco bench counts the divider at the ring's top speed.
     - ``div_top`` row (vco_top bench, every corner)
   * - 26
     - The PFD's reset pulse is 161 ps at fast against a 150 ps floor.
     - moderate
     - A low-Vt delay inverter gives the reset pulse, and the detector is
       widened for the dead-zone row with a 2.52 um reset driver.
       runs/spur.md records the pulse with slow transistors cold.
     - ``pfd_reset`` row (digital bench, every corner); ``dead_zone`` row
       (spur bench)
   * - 27
     - The loop bench lived in the model package, two functions parsed
       "name = number" lines, and a test named for a frequency ramp applied
       a phase ramp.
     - moderate
     - The bench script is in benches/, one reader serves both, and the test
       is named for what it applies.
     - tests
   * - 28
     - The bias and digital benches never ran in CI, and the pump bench's
       ideal 10 uA bias hides the 0.71 to 1.5 times spread of the pump's
       current with the bias block.
     - moderate
     - The block budgets are rows at every corner, and the model bench takes
       the pump's current by code with the bias block in place.
     - pfd_reset, pfd_skew, buf_rise, buf_fall, buf_duty, bias_startup,
       hold_current, hold_slew and hold_error rows, hold_error_hot_low at
       125 C and 1.71 V; the model bench's pump current by code;
       runs/crossings.md

Review of the built IP
----------------------

This review read the netlists, benches and bench scripts at d0fffdb, after
every part of the specification had landed, made an estimate of the ring's
noise with decks of its own, and recomputed the loop's bandwidth and peaking
at slow. The ring's findings (29, 30, 35 and 39) were answered by redoing
the ring and its bias for noise, the noise estimate and the records; what is
still open keeps its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Slow, band 5, 1.0 GHz: the bias chain alone gives 49.9 ps in loop,
       97 % of it at 100 kHz from nfet_01v8 devices that carry DC only
       (xnbias 62 %, xnpb 14 %, xnib 13 %). That device type has 12 to 16 dB
       more flicker per um2 than the kit's other types, and the recorded
       attempts never changed the type, so "out of reach" was not shown.
     - serious
     - The ring's DC nfets are nfet_01v8_lvt, the starving mirrors are 1:1 at
       the starving devices' length, xnib and xnfloor are long with a 3 MHz
       low-pass on the floor's gate, and the bias block's outputs take pbias
       through a 3 kHz filter with a timed start-up bypass. The stretch goal
       is not met, and the pending entry ``jitter_stretch`` gives the parts
       (runs/jitter_attempts.md, attempt 7, and the bias block's section).
     - ``jitter`` row (model bench, slow); pending ``jitter_stretch``
   * - 30
     - The noise estimate range-checks the frozen cycle's gain (0.7 to 1.4 of
       the ring's curve) and never scales by it, and averages flicker in
       amplitude over the cycle, so at slow the ring's part reads 1.14 to
       1.32 times high.
     - serious
     - The ISF part is scaled by the square of the ring's gain over the
       frozen cycle's. The DC devices come from .noise of the
       stopped ring at the lock point, through one output that sums the
       starving gate lines weighted by sensitivities measured from +-2 mV
       offsets, so their correlation is kept; the bench fails when a DC node
       sits over 3 mV from its oscillating mean. The ISF path's own figure
       for the DC devices, and its amplitude bound, are printed beside it.
     - ``ring_dc_agreement`` row (model bench, slow);
       tests/test_noise_stationary.py

   * - 31
     - The loop bench printed a static phase error from a run that had not
       settled. At slow on b2e140e it read 73.51 ps while the 20-cycle means
       were still rising from 61 to 76.4 ps, and an unsettled tail reads low,
       so it could pass 80 ps.
     - serious
     - ``phase_error_ps`` is printed only when the settling run (or the
       whole loop of ``make loop-full``) has met the 2 ps criterion, and the
       reason goes to the log otherwise.
     - ``static_phase_error`` row (loop bench); tests/test_pll_bench.py with
       a synthetic unsettled tail and a settled one
   * - 32
     - With the start-up device disconnected the bias stays at 9.5 nA
       (slow), 0.9 nA (typical) and 0.08 nA (fast), yet the start-up rows
       passed, because the 10 % band was taken around the final current, and
       the all-vdd start came up through the core devices.
     - serious
     - Start-up is judged until ibias stays within 20 % of the current of the
       started operating point at the same corner, since ibias moves by about
       a factor of two over the corners and crossings. A dead reference or a
       bias that never arrives reads the whole 2.9 us window. The second case
       starts from the zero-current state that power-down leaves, with vdd up.
     - ``bias_startup`` and ``bias_startup_high`` rows (bias bench, every
       corner); fault ``startup_injector_removed``, which fails both
   * - 33
     - Extracted pump at fast: with one branch on, idle sits 62 to 151 mV off
       cp at code 127, and with up on at cp = 0.5 to 0.6 V idle falls to 20
       to 40 mV, so each switching event dumps drain and idle charge into cp.
     - serious
     - A two-stage follower holds idle, because no width of the one-stage
       pair can carry a whole branch at cp = 0.5 V at -40 C. The pair runs at
       Icp/8 a side, and a PMOS source against a 1.5 Icp sink carries the
       branch. Its tail feeds only the pair (pending ``pump_follower_tail``).
       The pump is redrawn (runs/pump_layout.md).
     - ``pump_idle_offset`` row (pump bench on the extracted pump, every
       corner; also run at slow, -40 C, 1.71 V); ``signoff/sacpll_cp.toml``
   * - 34
     - ``make signoff`` needed build/extracted/sacpll_cp.merged.spice, which
       only ``make layout-netlist`` wrote, so it failed on a clean clone.
     - serious
     - ``make signoff`` and every make target that simulates the pump depend
       on the extracted netlist, which is drawn and extracted when missing
       or older than its script. .ci/run calls only ``make test`` and ``make
       signoff``.
     - .ci/run on a clean clone (runs/ci.md)
   * - 35
     - Figures in the change note and this table were stale against the
       README's sign-off run, some came from decks outside the repository, and
       runs/loop_typical.md is cited but absent.
     - moderate
     - ``make records``, after ``make signoff``, writes runs/signoff_values.md
       (every row and corner of both configurations with its figure, limit
       and verdict, and the run's commit and date), the datasheet's results,
       known limits, supply current and area, and the change note's tables
       and figures, all from the run's logs, and fails when a figure is
       missing or garbled. runs/loop_swaps.md cites runs/loop.md and
       runs/loop_full.md. Figures that still come from decks outside the
       repository are marked with their commit.
     - tests/test_signoff_record.py, tests/test_change_note.py;
       runs/signoff_values.md
   * - 36
     - The divider was run only at p = 1001 and 0100 and averaged over
       cycles, so p1 = 1 (N = 22, 23, 26, 27) and a +-1 alternation were never
       seen, and nothing ran above the ring's top speed.
     - moderate
     - The divider bench measures the ring's top speed at the corner (band 7,
       vctrl at vdd, on the bias block) and counts two cycles at each N from
       20 to 27 after a settling gap, at that speed and at 1.2 times it, and
       N = 27 at 0.2 GHz. Every counted cycle read exactly N at the three
       corners, at fast, 125 C, 1.71 V and at slow, -40 C (runs/divider.md).
     - ``div_count_top``, ``div_count_over`` and ``div_count_low`` rows
       (divider bench, every corner)
   * - 37
     - The loop and spur benches picked the band by nearest log frequency at
       vmid, not by the calibration rule.
     - moderate
     - Both benches count each band's ring at vmid as the logic would and
       keep the band that ``calibration.band_search`` keeps, and fail where
       calibration would set cal_error. Seed 18 of the mismatch sweep of
       e513a60 (runs/sweep_mismatch.md) is a case where the two rules
       differ.
     - loop and spur benches; tests/test_pll_bench.py with a hand-worked
       case where the rules differ
   * - 38
     - The spur bench stopped at 64 cycles with the ripple of mismatch seeds
       5 and 18 still falling.
     - moderate
     - The cap is six of the model loop's slowest closed-loop time constants
       at that corner, and the ripple is read once it
       moves by under 0.35 % a cycle over two successive pairs of 8-cycle
       blocks. Seeds 5 and 18 of the sweep of e513a60, run again on that
       pump, then settle, and all 20 spur seeds of the sweep of 3a44ecd give a
       figure.
     - ``spur`` and ``dead_zone`` rows (spur bench); tests/test_spur.py on
       synthetic ripple trains; runs/sweep_mismatch.md
   * - 39
     - Calibration sets cal_error at N = 20 with fast transistors, 125 C and
       1.71 V, and the datasheet omitted it.
     - moderate
     - The datasheet's known limits are made from signoff/pending by ``make
       records`` and list it. The redone ring still sets cal_error for
       N = 20 with fast transistors at 125 C (runs/band_drift.md, attempt 6).
     - model bench's band_cal_error_cases at fast; pending
       ``band_cal_error_hot``

The revised plan, read again
----------------------------

One more review read the revised plan and the next orders before the ring
was redone. Its findings changed the plan as below.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - A diode that keeps the starving devices' length cannot gain area
       unless they grow, and at twice W and L the ring fell into a
       small-swing mode; the device type alone left 16 to 19 ps, and 1:1
       mirrors took the ring over its 2 mW.
     - serious
     - The diodes gain area through the mirror ratio (1:1) at the starving
       devices' length, and the ring's budget is 3 mW. The datasheet's
       power-by-block table gives the ring's power at each corner.
     - vco bench; runs/jitter_attempts.md, attempts 4 to 7
   * - 41
     - Nobody owned the floor's noise: the floor copies ibias five times into
       psum.
     - serious
     - The bias block is filtered at its outputs, the floor's gate has a
       low-pass, and the model bench prints the bias block's and the floor's
       parts of the jitter.
     - model bench (jitter_ring_bias_ps, jitter_ring_floor_ps)
   * - 42
     - The band-drift row accepted 0 V and paired only two extremes.
     - serious
     - The row asks 0.1 V with the band picked at any of the four extremes
       and used at any other. The redone floor takes nothing from vdd, and
       the V-to-I resistor is n-diffusion. The row's pending entry says
       where it still misses.
     - ``band_drift`` row (model bench); pending
       ``sacpll:spec:band_drift``
   * - 43
     - A window on vctrl needs comparators on the filter node, a new block,
       and a band step in lock is an outage of the clock.
     - moderate
     - Struck from the plan; the logic still only counts.
     - none needed
   * - 44
     - The order was larger than a working session.
     - moderate
     - The work was split: bench repairs, the follower and the mismatch
       sweep first, then the ring, band plan, noise estimate, design, sweeps
       and records. The whole-transistor loop of the drawn ring waits for
       the ring's layout.
     - none needed

Review after the quiet ring
---------------------------

This review read main at c908356, after the review repairs and the quiet
ring had landed. It read the changed netlists and ran single-block decks at
the corners and crossings, read the documents and the pending list as an
integrator would, and estimated the ring's noise and the loop at slow again
with decks that do not use the project's code.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - With pd low, a supply that collapses for 2 us or is cycled off for
       100 us leaves the bypass timer charged, so the bias restarts through
       the 9 MOhm gate-line filter. With slow transistors at -40 C and
       1.71 V the ring's bias is still near zero 2 us after the supply
       returns, and a recalibration then sets cal_error. The benches started
       the timer at 0 V and never moved the supply.
     - serious
     - The core's dead state clears the timer through one minimum nfet
       (xmtc, gated by su). The bias bench starts a run with the timer
       charged and the core dead, and dips vdd to 0 V for 2 us, at the three
       corners and with slow transistors at -40 C. The clearing device's
       removal was run once on a copy and is recorded with the row that
       fails.
     - ``bias_dip``, ``bias_charged_timer``, ``bias_dip_cold`` and
       ``bias_charged_timer_cold`` rows (bias bench); runs/bias_dip.md
   * - 46
     - Power-down did not reach the ring. Its floor is a self-biased loop
       with no off state, so with the bias gone and the ring stopped it
       still drew a few tenths of a milliampere, and nothing stated or judged
       the current in power-down.
     - serious
     - Without ibias, which pd removes, the ring opens the foot of its
       V-to-I resistor and turns off its floor loop's follower, and en parks
       the three ring nodes from the rails. The divider's fast cells hold
       their nodes with the clock stopped. With pd high every analog block
       then draws only leakage and its nodes rest at a rail. The datasheet
       states power-down and the level at which clk_out rests. At fast
       transistors, 125 C and 1.89 V the leakage is over 10 uA, so that
       figure is printed beside the corners' row and listed as pending.
     - ``pd_current`` and ``pd_park`` rows, and the printed
       ``pd_current_hot`` (power-down bench); ``signoff/pending``
   * - 47
     - The band plan failed at two crossings, slow transistors with low
       passives and fast transistors at 125 C and 1.71 V, with cases that set
       cal_error at each. Both were in runs/crossings.md only, and neither
       was on the pending list.
     - serious
     - ``make crossings`` runs the block benches at the four crossings and
       prints one table of their figures against the rows and the budgets.
       Every miss there is a row of ``signoff/pending``.
     - ``make crossings`` (``benches/crossings.py``,
       ``tests/test_crossings.py``); ``signoff/pending``
   * - 48
     - The RTL's lock detector bounds the span of the count difference within
       its window since commit 2257d79, while ``model/acquisition.py`` still
       applied the window-only rule, so the lock-time row came from a
       detector the chip does not have.
     - serious
     - The model applies the RTL's rule.
     - ``tests/test_acquisition.py`` runs one recorded count sequence through
       the model and through the RTL in Icarus; ``lock_time`` row (model
       bench)
   * - 49
     - Figures copied into prose went stale again: the datasheet's N sweep,
       the trim arithmetic of doc/logic.rst, the change note's ring gain and
       lock point, a citation of the absent runs/loop_typical.md in this
       table, two values of C1, and the README's run time. The mismatch
       sweep's loop and spur seeds ran on the earlier ring and filter.
     - moderate
     - The README, the datasheet, the change note, doc/logic.rst and this
       document carry figures of the sign-off run only in the tables that
       ``make records`` writes from that one run, and a sentence names a row
       instead of repeating its value. A figure from another run sits in a
       table that names the run and its commit, and the mismatch sweep's
       seeds are marked as of the earlier ring and filter. The sweeps are run
       again after the ring is drawn (finding 56).
     - ``tests/test_signoff_record.py`` and ``tests/test_change_note.py``
       (the change note fails when it substitutes a figure into its text);
       ``make records``
   * - 50
     - Two devices of sacpll_bias shared the instance name xmbn (the bypass
       nfet and the hold-bias pfet). ngspice builds both, but LVS of the
       drawn bias would refuse them.
     - moderate
     - The hold-bias pfet is renamed xmb5.
     - ``circuits/sacpll_bias.spice``
   * - 51
     - The pending list left out what is unmet beside the rows: the ring's
       part of the jitter against its budget, the ring's power at fast, the
       antenna and density rules that the sign-off's DRC does not run on the
       drawn pump, and the whole loop on transistors, never run on the quiet
       ring. ``hold_leakage`` had no figure from any bench, and
       ``pump_output_conductance`` no recorded run.
     - moderate
     - Each has a row of ``signoff/pending`` with its figure, or a bench
       figure replaces the row.
     - ``signoff/pending`` and the datasheet's known limits;
       ``hold_leakage_hot`` row (bias bench)
   * - 52
     - The README gave the two commands that .ci/run calls but not what each
       needs on a fresh machine.
     - moderate
     - The README's set-up table gives each command's needs, with the
       packages that need root and the tool versions, and names the run of
       runs/ci.md that gives its length.
     - .ci/run on a clean clone (runs/ci.md)

The plan for the drawn ring, read again
---------------------------------------

One more reading covered the plan for drawing the ring and the work after it.
None of these five findings is covered yet. Each will be covered by the work
still to come on the drawn ring, the loop refitted on it and the sweeps, and
the last column says which.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - The model bench finds the floor's devices by their schematic names,
       and Magic's extraction names devices X0, X1 and so on, so on the
       extracted ring the jitter rows would have no figure.
     - serious
     - The drawn ring's netlist keeps each device's schematic name, matched
       on model, nets and size, and fails on any device it cannot match,
       before the ring's layout key goes into the models configuration.
     - not yet: the drawn ring
   * - 54
     - The benches take more CPU than their 90-minute budget, the plan's
       per-bench budgets added up to more than that, and the planned work
       adds runs and a slower extracted ring.
     - serious
     - Per-bench budgets in the plan that sum under 90 minutes; every new
       run comes with its measured CPU; the extracted ring is timed on one
       bench before every bench takes it; the ring's analog row runs a short
       deck.
     - not yet: the drawn ring and the loop refit; pending ``bench_cpu``
   * - 55
     - Drawing the ring and running the whole loop on it were planned as
       one step, but the ring has almost twice the pump's devices, and the
       whole loop on transistors alone takes hours.
     - serious
     - Two steps: the ring drawn, signed off and put into the benches; then
       the loop refitted, the whole loop at three corners, the sweeps and the
       records.
     - not yet: both steps are to come
   * - 56
     - The mismatch sweep was run on rings that were about to be replaced,
       and the filter's refit was not followed by one.
     - serious
     - The sweep runs once, after the filter is refitted on the extracted
       ring, and until then a pending row names the sweep's stale commit.
     - not yet: the sweeps after the loop refit
   * - 57
     - The specification asks for four planted faults (two in circuits, one
       in the logic, one in the layout), and the plan added a fifth and a
       sixth.
     - serious
     - The timer-clearing slip and the ring's layout slip are each run once
       on a copy and recorded in runs/ with the row that fails, with no
       [[fault]] entry.
     - not yet for the ring's layout slip, which comes with the drawn ring;
       the timer-clearing slip is in runs/bias_dip.md (finding 45)

Later findings
--------------

This finding came from a deck of the bias block with its loads, run outside
the project's benches after the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 58
     - A brown-out held near half a volt keeps the core half on and the timer
       charged, so the bias recovers slowly through the filter.
     - moderate
     - Documents claim the restart for dips to 0 V only.
     - no bench runs it
