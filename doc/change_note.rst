Changes from Gardner's loop
===========================

sacpll is the charge-pump loop of F. M. Gardner, "Charge-Pump Phase-Lock
Loops", IEEE Transactions on Communications, 1980. A tri-state detector
drives a pump into a passive filter, and the filter's voltage sets the
oscillator. We size the loop with his discrete-time model rather than a
continuous approximation. Three things differ from the loop in his paper:

- The pump steers two currents that are always on, with a replica and an
  idle-branch buffer, where Gardner has ideal switched sources.
- The filter adds a shunt capacitor C2 across R1-C1 and a third pole R3-C3.
- The oscillator is a ring with eight bands, calibrated after power-up,
  where Gardner has one linear oscillator with a single gain.

This note gives, for each change, why it is there, what it does to the
difference equations, and what it does to the stability limit, bandwidth and
peaking. The figures come from the project's model (``model/loop.py``,
``model/gardner.py``, ``model/continuous.py``) through one script,
``python -m model.change_note --plot doc/change_note_loops.png``, which
prints every figure below and draws the plot.

Loop parameters
---------------

The script takes each corner's loop from the model bench, which fits it to
block simulations at that corner (the pump's extracted layout and the other
blocks' schematics): the pump current at the code that calibration chose,
the ring's gain at the lock point of the chosen band, and the filter values
as the kit gives them there. The rows come from
``signoff sim signoff/sacpll.toml model --corner typical,slow,fast`` on the
working tree of commit 050e5a1 with the filter now in ``circuits/``. The
figures are typed into the script, and ``--log CORNER=PATH`` reads them from
a new run's ``command.log`` instead.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Code
     - Icp (uA)
     - Kvco (MHz/V)
     - R1 (kOhm)
     - C1 (pF)
     - C2 (pF)
     - R3 (kOhm)
     - C3 (pF)
   * - typical
     - 4
     - 28
     - 35.87
     - 457.3
     - 12.46
     - 63.77
     - 1.063
     - 6.00
     - 1.000
   * - slow
     - 5
     - 33
     - 44.59
     - 312.8
     - 14.87
     - 71.56
     - 1.195
     - 7.15
     - 1.124
   * - fast
     - 2
     - 26
     - 33.88
     - 550.6
     - 10.45
     - 56.39
     - 0.938
     - 5.04
     - 0.882

Every loop below has N = 25 and a 40 MHz reference (Ti = 25 ns).

Gardner's loop
--------------

With a series R-C filter and the pump's pulse taken as short against Ti,
Gardner's difference equations (in the form of L. Collamati, *The Charge
Pump Phase Locked Loop: Models and Simulations* (in Italian), section 1.3)
are::

   phi_o[k+1] = phi_o[k] + Kvco Ti (V[k] + Icp phi_e[k] / (2 pi) (Ti / C + R))
   V[k+1]     = V[k] + Icp Ti phi_e[k] / (2 pi C)
   phi_e[k]   = phi_i[k] - phi_o[k] / N

with Kvco in rad/s per volt, and the characteristic polynomial of his
appendix::

   D(z) = (z - 1)^2 + K Ti (1 + Ti / tau2) (z - 1) + K Ti^2 / tau2
   K = Icp Kvco R / (2 pi N),  tau2 = R C

D(-1) > 0 gives his stability limit, K Ti < 4 / (2 + Ti / tau2), so the loop
breaks into an oscillation at half the reference rate. With our R1, C1, Icp,
Kvco and N at typical, K Ti is 0.204 against a limit of 1.97, so the loop gain
could rise 9.6 times. At the limit the continuous open loop crosses unity at
0.313 of the reference (about 1/pi), against 0.033 in the design.

Shunt capacitor C2
------------------

In Gardner's filter the pump's current flows straight through R1, so vctrl
jumps by Icp R1 for the length of every pulse: 0.45 V at typical, worth
about 200 MHz of ring frequency, at every reference edge. The detector's
reset overlap and the switch edges land on the ring in the same way. C2
(C1/60, 1.06 pF at typical) takes the pulse's charge Q instead, and cp moves
by Q/C2 (0.94 mV for a 1 fC pulse).

The filter then has two states, v_c1 and v_cp, and the equations become a
matrix update over one reference period::

   x[k+1] = exp(A Ti) (x[k] + b Q[k]),   Q[k] = Icp Ti phi_e[k] / (2 pi)

where x holds the capacitor voltages and the divided phase, A is the network
with the oscillator, and b puts the charge on C2 (``state_space_open_loop``
in ``model/loop.py``). Section 1.4 of the same book reaches the same loop
through the sampled impulse response of the open loop instead of new
difference equations, and ``tests/test_loop.py`` checks the two forms against
each other. Gardner's proportional kick, Kvco R1 Q of phase, no longer
arrives within its own cycle. C2 hands its charge to C1 through R1
with tau_p = R1 C1 C2 / (C1 + C2) = 13.0 ns, about half a period, so 0.85 of
the kick lands in the cycle of the error and the rest later. In z this is a
pole at exp(-Ti / tau_p) = 0.15.

That delay costs phase near the crossover, so peaking rises (0.88 to
0.93 dB at typical). The stability limit moves out from 9.6 to 13.3 times.
Gardner's loop goes unstable at z = -1 because its whole proportional kick
acts within one period, and C2 filters part of that kick. The sampling also
matters less: the continuous approximation misses Gardner's bandwidth by
12 % (1.50 against 1.70 MHz) and ours with C2 by 5 % (1.64 against
1.72 MHz).

Third pole R3-C3
----------------

R3-C3 (6.0 kOhm and 1 pF at typical, a pole near 27 MHz) takes the 40 MHz
ripple that is left on cp down by a further 5.1 dB before the ring, and keeps
the ring's control input (33 to 35 fF) and its kickback off the pump's
output. It adds a third state, v_ctrl, to the same matrix update, and the
filter's poles in z become 0.41 and one under 0.001. Only 0.54 of the
proportional kick now reaches vctrl within its own cycle, and the stability
limit moves out to 28.5 times, still at z = -1.

R1 was sized by ``python -m model.design`` for 2.0 MHz and 0.9 dB at
typical, and the trim is built on it. C1, C2 and R3 were then sized by
``python -m model.design --corners`` so that the slow corner settles after a
phase step. The slow pole near 1/(R1 C1) carries the step's tail, and R1 C1
is largest at slow (1.06 us against 0.79 us at typical and 0.59 us at fast),
where the untrimmed loop gain is also lowest. The script takes the largest
C1 whose model tail at slow, code 30, drifts under 2.2 ps over the last
microsecond before 6 us. The model's tail had run 1.65 to 1.77 times the
transistors' in the loop bench, so that is about 1.3 ps against the bench's
2 ps. The slow settling run read 1.11 ps and the whole loop on transistors
1.58 ps (``runs/loop.md``).

A smaller C1 raises peaking, and a smaller C2 and R3 take back some of it.
Of C1/C2 = 40, 50 and 60 and R3 = 10, 7.5 and 6 kOhm, the script picks the
pair with the lowest peaking after trim at the worst corner, which is C1/C2 =
60 and 6 kOhm, with 1.33 dB at fast against 1.40 dB for C1/40 and 10 kOhm.
The choices stop there to keep C2 at 1 pF or more and the ripple at 40 MHz
within 7 dB of the earlier 10 kOhm filter, whose spur read -90 dBc. The spur
bench reads -83.9 dBc at typical with this filter.

.. list-table:: Closed loop at typical after trim, N = 25 (model)
   :header-rows: 1

   * - Loop
     - Bandwidth (MHz)
     - Peaking (dB)
     - Continuous form (MHz, dB)
     - Stability limit (times the loop gain)
     - Gain for 1.5 dB peaking
     - Kick within its cycle
   * - Gardner, R1-C1
     - 1.702
     - 0.88
     - 1.498, 0.85
     - 9.6, at 20 MHz
     - 5.2
     - 1.00
   * - with C2
     - 1.718
     - 0.93
     - 1.640, 0.92
     - 13.3, at 20 MHz
     - 5.5
     - 0.85
   * - with C2 and R3-C3 (sacpll)
     - 1.874
     - 1.04
     - 1.845, 1.04
     - 28.5, at 20 MHz
     - 3.3
     - 0.54

.. list-table:: sacpll at the other corners after trim, N = 25 (model)
   :header-rows: 1

   * - Corner
     - Bandwidth (MHz)
     - Peaking (dB)
     - Stability limit
     - Gain for 1.5 dB peaking
     - Gardner's loop, same parts: limit
   * - slow
     - 1.944
     - 0.84
     - 40.4, at 20 MHz
     - 2.5
     - 9.5
   * - fast
     - 1.771
     - 1.33
     - 21.7, at 20 MHz
     - 4.3
     - 10.0

.. image:: change_note_loops.png
   :alt: Closed-loop response of the three loops at typical, and peaking against loop gain up to each loop's limit

The left plot is the closed loop of each step at typical. The right one is
peaking against loop gain, up to nine tenths of each loop's limit (dotted).
In sacpll the stability limit is 21 times the loop gain or more at every
corner. What bounds the gain is the specification's bandwidth of 1.5 to
2.5 MHz, which allows -19 % to +30 % at typical and -15 % to +26 % over the
three corners. Peaking falls as the gain rises from the design's, up to
about twice it, so it bounds the gain from below as well. At fast it
reaches 1.5 dB at 0.84 times the gain, next to the bandwidth's 0.85 times,
and above the design it reaches 1.5 dB first at slow, at 2.5 times.

Current-steering pump
---------------------

Gardner's equations assume that a pulse of width tau delivers exactly
Icp tau and that the pump delivers nothing otherwise. A plain switched pump
breaks this in two ways. A source's drain goes to the rail while it is off
and shares its charge with cp when it is switched on, and the up and down
currents differ with the output voltage. Both add a charge Q_e(V) to every
cycle, so the capacitor update reads::

   C V[k+1] = C V[k] + Icp Ti phi_e[k] / (2 pi) + Q_e(V[k])

The type-II loop cancels any such charge with a standing phase error of
-Q_e / Icp, which the model confirms: 27.9 ps for every femtocoulomb at
typical (Icp = 35.9 uA), 22.4 ps at slow. Because Q_e depends on V, the error
also moves with the band, N and the corner.

In sacpll the source and sink conduct all the time and are steered either
into cp or into an idle node, which a unity-gain buffer holds at cp's
voltage. Their drains therefore never swing, and there is no charge to share.
A replica of the source, the sink and both switches, its switches always on,
has its midpoint held at cp by an amplifier that trims the sink's gate, so
the sink carries the source's current at whatever voltage the band leaves cp,
over 0.5 to 1.2 V. Q_e keeps only the switches' own channel charge and the
mismatch during the detector's reset overlap.

A design deck kept outside the repository shows the size of the term that
the steering removes. It drives the pump's schematic at typical (code 30,
10 uA bias, cp held by a source) with up and down both on for 200 ps every
25 ns, as in lock, and integrates the current into cp over one cycle. The
drives come through 100 Ohm with 50 ps edges rather than from the detector,
so the small switching charge is not the loop's own. The same pump with its
two idle-side switches removed, so that each drain floats to its rail
between pulses, stands in for a plain switched pump.

==========  =================================  ==================================
cp (V)      Steered pump, charge a cycle (fC)  Idle switches removed (fC)
==========  =================================  ==================================
0.5         -0.10                              +209
0.77        -0.50                              +168
1.2         -0.60                              +73
==========  =================================  ==================================

At 0.77 V the plain pump's 168 fC would need a standing error of 4.4 ns at
38.4 uA, a sixth of the reference period, and it moves by a factor of three
over the pump's range. The steered pump's half femtocoulomb is worth 13 ps.

The pump bench reads the up/down mismatch as 0.139, 0.139 and 0.164 % at
typical, slow and fast, and 1.02 % in the worst of 20 mismatch samples
(schematic, sign-off run of ``runs/ci.md``). Over the 199 ps reset overlap
(digital bench, typical) 0.139 % of 38.4 uA is 0.011 fC a cycle, about
0.3 ps of static error, and the worst sample about 2 ps. The loop's settling
run reads a static phase error of 32.5, 74.2 and 30.7 ps before trim (same
run), and 29.1, 76.4 and 26.7 ps on the extracted pump with the filter now
in ``circuits/``, settled at every corner. ``runs/loop.md`` splits the
typical and slow figures: the detector's up pulse is 43 and 57 ps longer
than its down pulse (1.65 and 2.3 fC), and the pump's switching adds about
0.5 and 3.9 fC. The switching
part is what grows at slow (125 C, 1.71 V), where the static error comes
within 4 ps of its 80 ps limit.

Banded ring with calibration
----------------------------

Gardner's oscillator has one gain and one free-running frequency. Ours is a
three-stage current-starved ring with a 3-bit capacitor bank, and each of its
eight bands has its own curve. The bands give the range that 0.8 to 1.08 GHz
needs at every corner (at slow the top band reaches 1.26 GHz and at fast the
lowest comes down to 0.63 GHz, vco bench), while each band's gain at the
lock point stays between about 280 and 610 MHz/V. One curve spanning what the
eight bands span at typical, 0.58 to 1.53 GHz over the pump's 0.5 to 1.2 V,
would have about 1.35 GHz/V, three times band 4's gain, and every millivolt
on vctrl would move the output three times as far.

The difference equations keep their form, with Kvco taken as the slope of the
chosen band's curve at the lock point. That slope differs with the band, the
lock point and the corner, and K (Icp Kvco R1 / N with Kvco in Hz/V) moves
with it and with the resistor's corner, so D(z) would differ at every corner
and N. The
calibration (``doc/logic.rst``) undoes this. The band search picks the band
whose frequency at vmid is nearest N times 40 MHz, which puts the lock point
inside the pump's range. The trim then measures Kvco Icp R1 through the
filter's own resistor and sets the pump code so that the product follows N.
K Ti then reads 0.204, 0.207 and 0.195 at typical, slow and fast, against
the design's 0.208, and it would stay there for any N. Only the filter's time
constants still move with the kit's corner (R1 C1 is 0.79 us at typical,
1.06 us at slow and 0.59 us at fast), and they leave the spread of 1.77 to
1.94 MHz and 0.84 to 1.33 dB in the table below.

.. list-table:: Bandwidth at N = 25 with the pump at code 30 and after trim (model)
   :header-rows: 1

   * - Corner
     - Kvco (MHz/V)
     - Code 30: bandwidth (MHz), peaking (dB)
     - Trimmed code
     - Trimmed: bandwidth (MHz), peaking (dB)
   * - typical
     - 457.3
     - 2.021, 0.99
     - 28
     - 1.874, 1.04
   * - slow
     - 312.8
     - 1.753, 0.90
     - 33
     - 1.944, 0.84
   * - fast
     - 550.6
     - 2.056, 1.20
     - 26
     - 1.771, 1.33

Across N the effect is larger. At typical with the code held, N = 20 gives
2.40 MHz and N = 27 gives 1.72 MHz, while a code scaled with N keeps
1.87 MHz at both. The trim's own error, mostly the one-count quantisation of
its 64-cycle windows, leaves 1.79 to 2.09 MHz and at most 1.07 dB over the
33 calibrations of the logic bench, which keeps the filter at its typical
values (``python -m benches.logic.run``). Against a limit of 21 times or more in loop
gain, none of this comes near instability.

The bands bring their own risk: the band picked at one end of the temperature
and supply range must still lock inside 0.5 to 1.2 V at the other. That holds
at typical (0.128 V of margin) and slow (0.051 V), but not at fast, where
N = 20 picks band 0 at -40 C and 1.89 V and locks at 0.486 V at 125 C and
1.71 V, 14 mV below the pump's range (model bench, ``runs/band_drift.md``).
This row stays unmet and on the pending list.
