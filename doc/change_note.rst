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
block simulations of the schematics at that corner (no layout is extracted):
the pump current at the code that calibration chose, the ring's gain at the
lock point of the chosen band, and the filter values as the kit gives them
there. The typical and slow rows come from
``signoff sim signoff/sacpll.toml model --corner typical`` (and ``slow``) on
the working tree at commit b2e140e, with its blocks and benches as
committed, and the fast row from the same command in a clean clone of that
commit. The figures are typed into the script, and
``--log CORNER=PATH`` reads them from a new run's ``command.log`` instead.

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
     - 83.19
     - 2.079
     - 10.00
     - 1.000
   * - slow
     - 5
     - 33
     - 44.59
     - 312.8
     - 14.87
     - 93.34
     - 2.338
     - 11.93
     - 1.124
   * - fast
     - 2
     - 26
     - 33.88
     - 550.6
     - 10.45
     - 73.57
     - 1.835
     - 8.387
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
Kvco and N at typical, K Ti is 0.204 against a limit of 1.98, so the loop gain
could rise 9.7 times. At the limit the continuous open loop crosses unity at
0.315 of the reference (about 1/pi), against 0.033 in the design.

Shunt capacitor C2
------------------

In Gardner's filter the pump's current flows straight through R1, so vctrl
jumps by Icp R1 for the length of every pulse: 0.45 V at typical, worth
about 200 MHz of ring frequency, at every reference edge. The detector's
reset overlap and the switch edges land on the ring in the same way. C2
(C1/40, 2.08 pF at typical) takes the pulse's charge Q instead, and cp moves
by Q/C2 (0.5 mV for a 1 fC pulse).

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
with tau_p = R1 C1 C2 / (C1 + C2) = 25.3 ns, about one period, so 0.63 of the
kick lands in the cycle of the error and the rest later. In z this is a pole
at exp(-Ti / tau_p) = 0.37.

That delay costs phase near the crossover, so peaking rises (0.71 to
0.79 dB at typical) and rises faster with gain: 1.5 dB is reached at 4.1
times the design gain, against 5.3 times for Gardner's loop. The stability
limit, though, moves out from 9.7 to 21.9 times. Gardner's loop goes unstable
at z = -1 because its whole proportional kick acts within one period, and C2
filters exactly that kick. The sampling also matters less: the continuous
approximation misses Gardner's bandwidth by 12 % (1.45 against 1.65 MHz) and
ours with C2 by 3 % (1.73 against 1.78 MHz).

Third pole R3-C3
----------------

R3-C3 (10 kOhm and 1 pF at typical, a pole near 16 MHz) takes the 40 MHz
ripple that is left on cp down by a further 8.6 dB before the ring, and keeps
the ring's control input (33 to 35 fF) and its kickback off the pump's
output. It adds a third state, v_ctrl, to the same matrix update, and the
filter's poles in z become 0.017 and 0.54. Only 0.36 of the proportional kick
now reaches vctrl within its own cycle.

The filter was sized by ``python -m model.design`` with C2 and R3-C3 in
place, for 2.0 MHz and 0.9 dB. At typical its limit is a complex pair that
leaves the unit circle at 0.27 of the reference (10.6 MHz) rather than at
z = -1, and the crossover there is 0.26 of the reference, against Gardner's
0.32. At slow the pair leaves at 7.5 MHz, and at fast, where C2 and C3 are
smallest, the loop goes back to breaking at z = -1.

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
     - 1.648
     - 0.71
     - 1.453, 0.68
     - 9.7, at 20 MHz
     - 5.3
     - 1.00
   * - with C2
     - 1.783
     - 0.79
     - 1.731, 0.79
     - 21.9, at 20 MHz
     - 4.1
     - 0.63
   * - with C2 and R3-C3 (sacpll)
     - 1.957
     - 0.91
     - 1.947, 0.91
     - 24.4, at 10.6 MHz
     - 2.2
     - 0.36

.. list-table:: sacpll at the other corners after trim, N = 25 (model)
   :header-rows: 1

   * - Corner
     - Bandwidth (MHz)
     - Peaking (dB)
     - Stability limit
     - Gain for 1.5 dB peaking
     - Gardner's loop, same parts: limit
   * - slow
     - 1.998
     - 0.79
     - 17.2, at 7.5 MHz
     - 1.6
     - 9.6
   * - fast
     - 1.818
     - 1.14
     - 37.3, at 20 MHz
     - 3.0
     - 10.1

.. image:: change_note_loops.png
   :alt: Closed-loop response of the three loops at typical, and peaking against loop gain up to each loop's limit

The left plot is the closed loop of each step at typical. The right one is
peaking against loop gain, up to nine tenths of each loop's limit (dotted).
In sacpll the stability limit is 17 times the loop gain or more at every
corner. What bounds the gain is the specification's bandwidth of 1.5 to
2.5 MHz, which allows -22 % to +26 % at typical and -16 % to +26 % over the
three corners, and then peaking, which reaches 1.5 dB at 1.6 times the gain
at slow.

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
run), and ``runs/loop.md`` splits the typical and slow figures: the
detector's up pulse is 43 and 57 ps longer than its down pulse (1.65 and
2.3 fC), and the pump's switching adds about 0.5 and 3.9 fC. The switching
part is what grows at slow (125 C, 1.71 V), where the static error comes
within 6 ps of its 80 ps limit.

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
constants still move with the kit's corner (R1 C1 is 1.04 us at typical,
1.39 us at slow and 0.77 us at fast), and they leave the spread of 1.82 to
2.00 MHz and 0.79 to 1.14 dB in the table below.

.. list-table:: Bandwidth at N = 25 with the pump at code 30 and after trim (model)
   :header-rows: 1

   * - Corner
     - Kvco (MHz/V)
     - Code 30: bandwidth (MHz), peaking (dB)
     - Trimmed code
     - Trimmed: bandwidth (MHz), peaking (dB)
   * - typical
     - 457.3
     - 2.106, 0.88
     - 28
     - 1.957, 0.91
   * - slow
     - 312.8
     - 1.820, 0.82
     - 33
     - 1.998, 0.79
   * - fast
     - 550.6
     - 2.125, 1.04
     - 26
     - 1.818, 1.14

Across N the effect is larger. At typical with the code held, N = 20 gives
2.47 MHz and N = 27 gives 1.80 MHz, while a code scaled with N keeps
1.96 MHz at both. The trim's own error, mostly the one-count quantisation of
its 64-cycle windows, leaves 1.69 to 2.34 MHz and at most 0.99 dB over every
calibration of the logic bench. Against a limit of 17 times or more in loop
gain, none of this comes near instability.

The bands bring their own risk: the band picked at one end of the temperature
and supply range must still lock inside 0.5 to 1.2 V at the other. That holds
at typical (0.128 V of margin) and slow (0.051 V), but not at fast, where
N = 20 picks band 0 at -40 C and 1.89 V and locks at 0.486 V at 125 C and
1.71 V, 14 mV below the pump's range (model bench, ``runs/band_drift.md``).
This row stays unmet and on the pending list.
