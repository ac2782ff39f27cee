Calibration logic
=================

The logic in ``rtl/`` brings the loop up after reset. It waits for the bias
and the c1 hold, picks the ring's band, measures the ring's gain through the
filter's own resistor and sets the pump trim, then closes the loop and watches
it for lock, loss of lock and loss of the reference. Everything runs from
``ref_clk`` (40 MHz, 25 ns a cycle) except three small parts clocked by the
divider: the div4 frequency counter, the divided-edge counter of the lock
detector, and the reference watchdog. ``model/calibration.py`` holds the same
band and trim arithmetic in Python, and the model bench uses it, so there is
one calibration, not two.

========================  ===================================================
File                      Contents
========================  ===================================================
``sacpll_logic.sv``       top level: registers, sequencer, band decision,
                          lock detector
``sacpll_counter.sv``     div4 counter with its window synchroniser
``sacpll_trim.sv``        trim code by successive approximation
``sacpll_watchdog.sv``    reference-loss watchdog in the divided clock
``sacpll_sync.sv``        two-flop synchroniser
========================  ===================================================

Sequence
--------

A count takes a settle time of 4 cycles (band and force applied, counter held
clear), the window, and a drain of 6 cycles in which the gate closes in the
div4 domain, then one cycle to read the result. N is preset to 16 (``p = 0``)
and c1 is held at vmid through the whole calibration, so div4 runs at f/4.

=================  ==========================  =============  ===========
Step               What happens                Cycles         Time
=================  ==========================  =============  ===========
Start-up           bias up, hold slews c1 to   80             2.0 us
                   vmid, pump idle
Band search        3 counts of 16 cycles, a    82 (109)       2.05 us
                   fourth in one case, then
                   the decision
Recount            chosen band at vmid,        75             1.88 us
                   64 cycles
Gain               force_up then force_dn at   150            3.75 us
                   code 10, 64 cycles each
Trim               code by successive          11             0.28 us
                   approximation
Acquisition        hold off, N applied, PFD    up to 320      up to 8 us
                   on, lock after 128 good
                   cycles
=================  ==========================  =============  ===========

From reset release to the first cycle of acquisition this is 398 cycles
(9.95 us), or 425 cycles when the band search needs its fourth count, and
``calibration.sequence_cycles`` gives the same figure. The logic bench checks
that the loop then locks within the specification's 15 us of power-up for
every N at each corner, and row ``lock_time`` of the datasheet's results gives
the model's lock time at N = 25.

The start-up wait covers the bias block's own limits: the bias starts within
1 us, and the class-AB hold slews c1 to vmid at 250 uA or more, which brings
it from either rail well inside the wait (rows ``bias_startup``,
``hold_current_up``, ``hold_current_down``, ``hold_slew_up`` and
``hold_slew_down`` of the datasheet's results). The recount and gain windows
stay at 64 cycles because the trim's error is mostly count quantisation (see
below).

Band search
-----------

The target for a 16-cycle window is 4N counts, the count of a ring at exactly
N x 40 MHz. The search is binary, from band 4 down: a band reads fast when its
count is above the target, and the search keeps the highest band that does not
read fast. Both bands of the resulting bracket have then been counted, except
when every trial read fast; band 0 then gets a fourth count.

Of the two bands of the bracket we keep the one nearer the target by ratio,
which needs no division: band ``a`` is kept over band ``b`` when
``max(a, T) x min(b, T) <= max(b, T) x min(a, T)``. If the kept band is more
than 10 % off (``10 |count - T| > T``), cal_error is set and the sequencer
stops with the PFD off and c1 held. For example at N = 25 (T = 100) with band 3
at 92 and band 4 at 101 counts, band 4 is kept.

Trim
----

Bandwidth follows Icp x Kvco x R1 / N. The gain measurement drives the pump at
code 10 into R1 with c1 held, which moves vctrl by dV = 10 x 1.25 uA x R1
either way from vmid, nominally 0.11 V with the R1 of
``circuits/sacpll_lf.spice``. Counts at vmid - dV, vmid and vmid + dV
(L, M, H) therefore measure Kvco x Icp x R1 at code 10 with the real pump step
and the real resistor, and both cancel in the trim.

Over a window of W = 64 cycles the counter reads f W / (4 x 40 MHz), so a
count slope of s counts per dV means a loop product at code c of
``c x s x 4 x 40 MHz / (10 x W)``. The filter was sized by ``model.design`` for
the vco bench's band 3 at typical and the nominal 1.25 uA step.
``model/calibration.py`` holds that gain and R1 as DESIGN_KVCO (614.4 MHz/V)
and DESIGN_R1 (9.045 kOhm), so the design product at N = 25 is
30 x 1.25 uA x 614.4 MHz/V x 9.045 kOhm = 208 MHz. Holding the product at
that value times N / 25 gives

   code = N x G / s,   G = 208 MHz x 10 x 64 / (25 x 4 x 40 MHz) = 33.34

which the logic carries as 8536 / 256. If the filter is sized again, G must
follow the new design values in ``model/calibration.py`` and the parameter
``GAIN_TARGET_FIXED`` in the RTL, which the logic bench checks against each
other.

The slope is taken on the side of vmid where the lock point lies: H - M when
the target count 16N is at or above M, and M - L below it. The code is rounded
to nearest by an 8-bit successive approximation (8 cycles), and cal_error is
set when a count is saturated, when H - M or M - L is zero or negative, or when
the code falls outside 16 to 127. The sequencer then stops as for a band error.

At 64 cycles the side difference can be off by two counts, one on each of its
counts. With the design's gain and R1 a side holds about 28 counts
(614.4 MHz/V x 0.113 V x 64 / 160 MHz), so two counts are about 7 % of it.
The logic bench pushes the three gain counts of the largest band offset at
each corner by one count in the worst pattern, and checks that every
calibration still gives 1.5 to 2.5 MHz and at most 1.5 dB of peaking. The
change note's logic-bench table gives the range that the bench's
calibrations reached in the sign-off run.

Lock and loss of lock
---------------------

A 3-bit Gray counter in the divided clock counts div edges, and the reference
domain reads it through a two-flop synchroniser, so each reference cycle gives
the number of divided edges (0, 1 or 2). Their difference from one edge a cycle
accumulates. In acquisition the sum is cleared whenever it leaves -1..1 or
moves more than one count from the lowest or highest value it took since it
was last cleared, and locked is set once it has stayed inside for 128
cycles. Once locked, the sum is never cleared: a difference of two clears
locked and sets lost_lock (sticky). A constant 1 % frequency error therefore
takes 100 to 300 cycles to reach two, depending on where in the -1..1 range
the sum sat. With auto_recal the sequencer then starts again from start-up,
otherwise it goes back to acquisition.

The sum keeps within one count of its own extremes only while the divided
phase moves by less than two cycles against the reference, so the detector's
resolution is 2 / 128 = 1.6 % of frequency. The -1..1 window alone is not
enough: a sum that reaches +1 in the first cycles of acquisition may fall to
-1 over nearly three cycles of drift, and a ring forced 2 % slow locked that
way in the logic bench. A steady error above that is never taken as lock, while the
locked loop's own wander (under 1 ns, 0.04 of a cycle) sits far inside it.
For example, a ring held 3 % slow with c1 at the rail drifts 3.8 cycles in 128
and never locks, whereas over 64 cycles it drifts only 1.9 and could pass.

If acquisition has not locked after 320 cycles, acq_error is set (sticky).
That leaves the loop 192 cycles (4.8 us) to settle before the 128 good ones.
With auto_recal the logic retries once from the neighbouring band, in the
direction of the last cycle slip (down when the divided clock ran ahead), and
goes through the start-up wait so that the hold can bring c1 back from the
rail before the recount and gain measurement of the new band. A second
time-out, or one without auto_recal, stops the sequencer in its acquisition
failure state with the loop still running.

The model's lock detector (``model.acquisition.lock_detector``) uses the same
rule, including the two-cycle delay of the synchroniser and the wrap of the
3-bit counter, so the model's lock time comes from the detector the chip has.
Note that the first two cycles of acquisition still take divided edges counted
while N was 16, so the sum often starts at +1. The tests run one count
sequence from the logic bench through both
(``tests/cases/lock_counts_slow_acquisition.txt``, with the ring 22 % slow
through acquisition) and require the model and the RTL to declare lock on the
same cycle, which the -1..1 window alone would have done 12 cycles earlier.

Power-down and reset
--------------------

Writing pd idles the sequencer on the same reference edge. While pd is high,
``ring_en``, ``en`` and ``hold_en`` are low, so the ring stops, the pump idles
and the hold switch is open while the bias block and the hold buffer are
powered down. The locked flag is cleared, and so are the band and trim
results, but the registers keep their values. Clearing pd starts the same
sequence as a cold start. Start-up begins with ``ring_en`` and ``hold_en``
high and ``en`` low, so the hold brings c1 to vmid from wherever it was left
once the bias is up, and the loop must lock within 15 us of the write.

After a supply dip the system's power-on reset asserts ``rst_n``. While it is
low, ``locked``, ``en``, ``pd`` and ``ref_lost`` are low. Every register
returns to its reset value (N = 25, no overrides), and on release the
sequencer runs from start-up exactly as at power-up. After a dip to 0 V the
bias block restarts through its filter bypass, so the start-up wait covers it
and the loop has the same 15 us to lock (rows ``bias_dip`` and
``bias_charged_timer``). A brown-out that stops part-way, with vdd held near
half a volt, fails this restart. The bias then stays low well past the
start-up wait, and the calibration that follows runs on that low bias.

Reference watchdog
------------------

Two 2-bit counters count divided edges. One is held clear while ``ref_clk`` is
high and the other while it is low, so one of them reaches three only when the
reference has sat at one level for three divided periods. That signal pulls
the PFD's ``en`` low and raises the ``ref_lost`` pin at once, without the
reference clock, so the pump idles and c1 holds while the reference-domain
logic is stopped. The locked pin is gated the same way. A ``lost`` flag in the
divided clock keeps the event until the reference domain has seen it; that
domain then sets ref_lost in STATUS, clears its own locked flag and goes back
to acquisition with the same band and trim, so the loop relocks without a new
calibration. The clears act from the reference level, so the watchdog also
recovers if the divided clock has stopped.

Note that three divided edges must not fit in half a reference period, or a
fast divided clock would trip the watchdog between reference edges. At N = 16
and a 50 % reference this holds for a ring below 2.56 GHz, and the ring's top
is below that at every corner (table under div4 counter). A reference whose
high or low time is longer than half its period lowers that bound in
proportion.

The logic bench stops the reference low for 2 us in lock and checks that
``en`` falls within three divided periods of the first missing edge, that the
pins follow, that the filter's charge holds during the gap, and that the loop
relocks after the reference returns with no recalibration.

div4 counter
------------

The counter has to work at the highest div4 rate it sees while counting. c1
is then held within vmid +- dV, so the worst is band 7 at vmid + dV. The
table gives it with the ring's top (band 7 at vdd) beside it.

.. list-table:: Band 7 of the ring at vmid + dV and at vdd (schematic)
   :header-rows: 1

   * - Corner
     - vmid + dV (V)
     - Ring at vmid + dV, div4 rate
     - Ring at vdd, div4 rate
     - Runs, and their commits
   * - typical
     - 0.962
     - 1.42 GHz, 356 MHz
     -
     - vmid + dV from the model bench of the sign-off run of commit
       31c3aae; ring frequencies from the ring tables of the ring of
       commit 0a24f74 (``tests/cases/ring_*.csv``, written by ``make
       ring-tables``)
   * - slow
     - 0.950
     - 1.17 GHz, 291 MHz
     -
     - the same
   * - fast
     - 0.986
     - 1.71 GHz, 426 MHz
     - 2.39 GHz, 597 MHz
     - the same

The flow constrains div4 at 605 MHz (1.65 ns), the plan's earlier top of the
ring, which covers the ring's top in these tables.

Only two flops run at the div4 rate: the window synchroniser's second stage
and the first toggle stage. A second and a third toggle stage, each clocked
by the falling edge of the one before, halve the rate twice more, and the
7-bit synchronous counter with its saturation flag runs at an eighth of the
div4 rate (76 MHz, 13.2 ns, at 605 MHz). The three ripple bits become the
three low bits of the 10-bit count once the gate has closed, so no resolution
is lost. The count saturates at 1023.

The counter is cleared asynchronously from the reference domain during the
settle time and gated by a window from it, synchronised by two div4 flops.
After the window, the reference domain waits at least 6 cycles and until the
gate, synchronised back, has fallen (at most 16 cycles, in case div4 has
stopped), and only then reads the count. The bits are static by then, so they
need no synchroniser.

Ports
-----

===============  =========  ================================================
Port             Direction  Use
===============  =========  ================================================
ref_clk          in         40 MHz reference, also the APB clock
rst_n            in         asynchronous reset, active low
div, div4        in         divider outputs
psel ... pwdata  in         APB requester signals, 8-bit address
prdata, pready,  out        APB completer signals; pready is always high
pslverr
band[2:0]        out        ring band
trim[6:0]        out        pump code (10 during the gain measurement)
p[3:0]           out        divider program, N - 16 (0 during calibration)
pd               out        power-down of the analog blocks
hold_en          out        c1 hold at vmid, low in power-down
en               out        PFD enable, also forced low by the watchdog
ring_en          out        ring enable, high whenever the sequencer runs
force_up,        out        pump forced up or down for the gain measurement
force_dn
ref_lost         out        reference missing (watchdog)
locked           out        lock flag
===============  =========  ================================================

The PFD needs ``en`` high for force_up and force_dn to act, and it must be low
during the band search and recount so that the pump idles. The ring therefore
has its own enable, ``ring_en``.

Registers
---------

Addresses are byte addresses of 32-bit registers. A write to an unmapped
address, to COUNT, or of a refused N completes with pslverr.

=======  ========  =============  ====  ======  =====  ===============================
Address  Register  Field          Bits  Access  Reset  Meaning
=======  ========  =============  ====  ======  =====  ===============================
0x00     CTRL      enable         0     RW      1      sequencer on
\                  pd             1     RW      0      power-down, idles the sequencer
\                  auto_recal     2     RW      1      retry and recalibrate on errors
\                  start          3     W       0      restart (reads 0)
\                  override_band  4     RW      0      use the written BAND
\                  override_trim  5     RW      0      use the written TRIM
0x04     DIVIDE    N              4:0   RW      25     20 to 27, others refused
0x08     BAND      band           2:0   RW      4      reads the band in use
0x0c     TRIM      trim           6:0   RW      30     reads the code in use
0x10     STATUS    locked         0     R       0
\                  lost_lock      1     W1C     0      sticky
\                  ref_lost       2     W1C     0      sticky
\                  cal_done       3     R       0
\                  cal_error      4     R       0
\                  acq_error      5     W1C     0      sticky
\                  divide_error   6     W1C     0      a refused N was written
\                  state          11:8  R       1      sequencer state
0x14     COUNT     count          9:0   R       0      last counter reading
=======  ========  =============  ====  ======  =====  ===============================

The reset values of BAND and TRIM are those of their override fields. Writing
N (an accepted value), writing start, or changing pd or enable restarts the
sequence. With an override set, the band search or the gain measurement and
trim are skipped.

The sequencer states read in STATUS are: 0 idle, 1 start-up, 2 band search,
3 recount, 4 gain up, 5 gain down, 6 trim, 7 acquisition, 8 locked,
9 calibration failure, 10 acquisition failure.

Verification
------------

``make logic-bench`` builds the RTL in Icarus and runs the cocotb cases of
``benches/logic/`` around a behavioural loop: the ring tables of each corner
(``tests/cases/ring_*.csv``, schematic), the pump at code x 1.25 uA scaled by
the model bench's current at code 30 on the extracted pump and the bias
block (a factor a corner, typed into ``benches/logic/plant.py`` with the
model bench runs it comes from), the filter from ``circuits/sacpll_lf.spice`` at the kit's
typical values at every corner, the hold slewing at 250 uA after a 1 us bias start,
and a tri-state PFD with an immediate reset. The filter is advanced exactly
between edges, and ref_clk, div and div4 are driven with their edge times at
1 ps resolution. Every case compares the counts the RTL read with the ring
(within one count) and the mirror's band, code and cal_error with the RTL's
on those same counts.

==========================================  ================================
Case                                        Checks
==========================================  ================================
N = 20 to 27 at each corner                 mirror, lock within 15 us,
                                            sequence length, bandwidth,
                                            peaking, lock point, phase
                                            error, model lock detector on
                                            the RTL's cycle
Largest band offset a corner, gain counts   mirror, bandwidth 1.5 to
pushed one count in the worst pattern       2.5 MHz, peaking 1.5 dB
No band covers the target, both ends        cal_error, end band, PFD off
Cold start with c1 at 0 V and at vdd        vctrl at vmid for the first
                                            count, then as above
Ring slows after the trim (wrong band)      acq_error, retry one band up,
                                            relock, mirror on both trims
Ring forced 2 % fast or slow through        no lock, acq_error, time-out
acquisition                                 length equal to the mirror's
Reference stopped 2 us in lock              en within three divided periods,
                                            pins, charge held, relock with
                                            no recalibration
N written in lock                           restart, relock at the new N
1 % frequency error after lock              lost_lock, restart
Counter saturated in the gain window        1023, COUNT, cal_error
Registers                                   reset values, refused N,
                                            W1C, overrides, pd, restart,
                                            mirror after the restart
RTL parameters                              equal to the mirror's
pd written in lock, held 2 us               pd high and ring_en, en,
                                            hold_en, locked low
                                            throughout, start-up with
                                            ring and hold on, cold-start
                                            sequence, lock within 15 us
Reset in lock, analog blocks down 2 us      outputs low in reset, N back
                                            to 25, cold-start sequence,
                                            lock within 15 us, STATUS
                                            clear
Ring 22 % slow through acquisition          lock before the time-out,
                                            model lock detector on the
                                            RTL's cycle
==========================================  ================================

The sign-off runs the bench as its logic bench, and rows ``logic_bench`` and
``logic_checks`` of the datasheet's results give its failures and the checks
it made. ``runs/ci.md`` gives its CPU time. The reset test (``make
reset-test``) starts every input unknown, asserts reset, then checks every
output for X or Z in reset, for 20 cycles after it, and through a read of
each register; its figure is row ``logic_reset``. ``make lint`` runs
Verilator's lint with -Wall and a Yosys synthesis through read_slang, and
``make test`` runs it before the tests.
