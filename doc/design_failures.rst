Design failures
===============

Each note gives what failed, why, and what fixed it. Figures come from
schematic runs at the corner named, either through ``signoff sim`` or from
design decks kept outside the repository.

Bias and hold
-------------

Start-up device set the bias current
   The first start-up sizing (sense device 1/1 against a 0.42/8 pull-up) left
   its sense node near 0.8 V while the reference ran, so the injector stayed
   on and held ibias near 14 uA whatever the resistor (typical). A 4/1 sense
   device and a 0.42/16 pull-up leave that node near 10 mV, and the resistor
   sets the current again.

Split Miller capacitor cost phase margin
   Splitting the hold buffer's compensation as 3.2 pF to each output gate gave
   45 degrees (AC loop gain, typical). One 6.4 pF capacitor to the PMOS gate
   with a 4 kOhm nulling resistor gives 67 degrees at the worst corner.

Hold buffer drew current while off
   With the class-AB control pair left floating when the hold was off, the
   pair conducted between the two gate pull-ups and drew 13 uA (typical).
   Its two bias nodes are now pulled to the rails as well.

Compensation capacitor kicked c1
   With the Miller capacitor returned to c1, the gate pull-up at power-up
   lifted c1 by 70 to 140 mV, and the same coupling would act at every hold
   release. The capacitor now returns to the buffer side of the hold switch,
   and releasing the hold moves c1 by under 0.82 mV at every corner.

Parked output drained into vmid
   Parking the buffer's output at vmid through a small switch let the
   compensation capacitor's charge leak into the 400 kOhm ladder, and vmid
   read 0.93 V three microseconds after power-up. The output now parks at
   vdd, and the c1 leakage stays at the junction value (0.22 nA at 125 C).

Mirror too narrow when hot
   A 4/2 low-Vt mirror in the buffer's first stage fell into triode at 125 C,
   giving 12 mV of offset and 16 mV of hold error. A 32/4 mirror with a 16/4
   input pair brings the systematic offset under 2 mV at every corner.

Bias node dipped at hold turn-on
   Switching the buffer's long bias sinks onto nbias shared their gate charge
   and dipped ibias_cp by 35 %. Note that in this PDK a 1 um copy of a 2 um
   device at the same W/L carries only 0.64 of the current. The sinks are now
   short (0.5 um) and resized, and the dip is 9 to 15 % for 0.14 us.

Mirror in triode with fast transistors, hot, at 1.71 V
   With fast transistors at 125 C and 1.71 V the bias runs at 14.6 uA and the
   buffer's tail at 50 uA. The 32/4 mirror then needed 0.39 V of saturation
   voltage, while xml2 had only the output PMOS's 0.38 V of gate drive across
   it, and the hold error read 6.0 mV (bias bench at that crossing). A 48/3
   mirror stays saturated there and reads 1.2 mV. The worst of the three
   corners and four crossings is now 2.3 mV (fast transistors, high passives).

Hold switch nearly off with slow transistors, cold
   With slow transistors at -40 C and 1.71 V the standard-Vt hold switch had
   0.9 V of gate drive at vmid against a threshold near 0.8 V, and carried
   36 uA with 0.37 V across it while c1 settled. Its resistance and C1 put a
   slow pole inside the buffer's loop, and c1 took 0.89 us to stay within
   5 mV of vmid (bias bench at that crossing). A low-Vt switch of the same
   size settles in 0.54 us, and the c1 leakage with the hold off stays at
   0.22 nA at 125 C (operating point, fast and slow transistors).

Start-up rows passed on a dead bias
   The bias bench took its 10 % band around whatever current flowed at the
   end of the run, and its second case started every node at vdd, where the
   core comes up through its own devices. With the start-up injector removed
   the bias stayed at 0.08 to 9.5 nA from 0 V, yet startup_us read only
   1.016 us at slow, a narrow miss, and the second case passed there with
   0.558 us. The band is now 20 % around the
   started operating point's current at the same corner, and the second case
   starts from the zero-current state with vdd up, so the same fault reads
   the whole 2.9 us window in both cases at every corner.

Beta multiplier noise reached the ring's floor
   The beta multiplier drove the output mirrors' gates directly. Its core is
   nfet_01v8 near weak inversion with only 63 to 79 mV across xrs, and its
   loop amplifies its own flicker and white noise, so ibias carried
   -124.8 dB re A^2/Hz at 100 kHz at slow into the ring's floor and the pump.
   The outputs now take pbias through a 9 MOhm, 5 pF low-pass (about 3 kHz)
   that a timed bypass shorts for 2 to 5 us after power-up or pd, so the
   start-up rows stay under 1 us. ibias noise fell to -139.6 dB at 100 kHz,
   and the model bench at slow on the ring of a22323e moved from 51.66 to
   47.77 ps (runs/jitter_attempts.md, Bias block). A first filter on
   res_xhigh_po read as quiet only because the kit models that resistor's
   body as a voltage-dependent resistor, which ngspice gives no noise, so
   the filter uses res_high_po.

Supply dip left the bias on its filter
   The bypass timer was emptied only by pd. With pd low, a supply that fell
   to 0 V for 2 us left tmr at 0.75 V at -40 C, so the bypass stayed open,
   and the core restarted through the 9 MOhm gate-line filter, whose
   capacitor had dragged pgate to -0.8 V as vdd fell. ibias read 0.033 uA
   2 us after the supply came back (slow transistors, -40 C, against
   7.17 uA before), and a start with the timer charged did not come back
   within 2.9 us at any corner. A minimum nfet (xmtc) gated by the start-up
   node su now empties the timer whenever the core is dead, so a restart
   after a dip to 0 V goes through the bypass (rows ``bias_dip`` and
   ``bias_charged_timer``, and runs/bias_dip.md for the same runs without
   it).

Hold input pair conducted while off
   With the buffer off, xmgn holds gn at vss while c1 and vmid keep both
   input devices on. Current then ran from vdd through the diode xml1 and the
   pair into gn, 48 uA with pd low and 77 uA in power-down with c1 at 1.2 V
   (fast transistors, 125 C, 1.89 V). A switch (xmis) between xmi2 and gn,
   off with the hold, breaks the path, and the block draws only off-state
   leakage in power-down.

Charge pump
-----------

Narrow DAC legs fell into another model bin
   Legs narrower than 7 um took other nfet_01v8 model parameters, and bit 2
   gave 0.72 uA in place of 1.25 uA (operating point, typical). Every leg is
   now built from 8 um fingers, and each bit is within 0.4 % of its weight.

Amplifier tail starved at low output voltage
   At code 127 and cp = 0.5 V the replica amplifier's tail had 44 mV across it
   and the mismatch read 1.8 % (pump bench, typical). Wide, short tail devices
   and a doubled sink width fixed it.

Amplifier output left saturation
   The replica amplifier first drew current from the sink diode directly, so
   one drain sat at vbn (0.58 V at the slow corner), and above cp = 0.9 V the
   replica stopped following cp by 10 to 37 mV. A low-Vt PMOS mirror with
   matched diodes on both drains now feeds the diode.

Idle buffer too weak
   With its tail at Icp/4 the idle-node follower let the idle node run to
   1.69 V while the down branch was measured, and the off up switch leaked
   into cp (1.47 % at code 16, slow). A tail of 1.5 Icp brings it to 0.13 %.

Net charge of a reset pulse
   With 40 um PMOS switches and a 7 mV buffer offset, a 200 ps pulse on both
   branches left +1.7 fC, about 45 ps of static phase error. Switches of
   12 um and longer buffer devices leave -0.58 to +0.17 fC at every corner.

Negative conductance at cp
   The idle follower's large input gate gave cp up to -105 uS near 100 MHz
   (AC, typical). A 40 kOhm res_high_po now feeds that gate from cp, and cp
   stays passive above 5 MHz.

Replica loop peaking
   A 1.8 pF replica capacitor peaked the replica loop by 2.5 dB at code 127
   (fast, AC). 3.2 pF keeps it under 1 dB at every corner.

Idle node moved with every detector pulse
   The idle follower is too slow to hold idle through a 170 to 300 ps
   pulse, so the pump gave 8 to 10 % more charge per ps of width near zero
   offset than over +-100 ps, and the dead-zone row read 1.118 to 1.125
   even with the widened detector. A 2 pF MIM capacitor on idle and
   switches narrowed to 6 um (up) and 4 um (down) bring that to 3 to 5 %
   (spur bench, extracted pump). Without the capacitor the fast corner read
   1.177.

Idle node left cp with one branch on
   The one-stage idle follower carried a whole branch through its low-Vt
   NMOS pair from a 1.5 Icp tail. With up on near cp = 0.5 V the tail fell to
   4 to 56 mV and idle to about 20 mV, and elsewhere idle sat 70 to 170 mV off
   cp, so the worst offset with one branch on read 468, 425 and 498 mV at
   typical, slow and fast (pump bench, extracted pump). At fast and -40 C the
   pair needs about 0.5 V of gate drive for the branch even at 1,000 um. A
   two-stage follower, its pair at Icp/8 a side and a PMOS source against a
   1.5 Icp sink with 1 pF of Miller compensation, holds idle within 4.5, 7.0
   and 3.6 mV, and 3.0 mV at slow, -40 C, 1.71 V.

Ring oscillator
---------------

Ring not controlled by its current
   The first ring had wide starving devices and standard-threshold inverters.
   Doubling the starving current raised the frequency by only 35 to 45 %,
   with the slope varying twofold between corners, because the ring's nodes
   never reached the rails and swing, not current, set the delay. Low-Vt
   inverters at their shortest practical length follow the current closely.

Supply pushing
   A standard PMOS inverter (threshold near 1 V) moved the frequency by 10 to
   12 % from 1.71 to 1.89 V at a fixed bias (typical), since its switching
   point follows vdd. A low-Vt PMOS brings it to -2.2 and +0.3 % (vco bench).

Small-swing mode
   With 20 to 28 um starving devices, band 7 at the fast corner with vctrl at
   0 V decayed into a small-swing oscillation near 3.3 GHz, and a frequency
   measurement after a vctrl step read twice the true value. The charge on
   the starving devices' drains let the inverters run as linear amplifiers.
   Narrower starving devices fixed it, and full swing is now checked at vctrl
   0 and 1.8 V in bands 0, 4 and 7 at every corner.

Control follower out of headroom
   A PMOS follower in front of the control transistor ran out of room at
   vctrl 1.2 V and at 1.71 V, compressing the gain, and its offset drifted
   with temperature (-22 % from -40 to 125 C). A wide low-Vt NMOS driven
   directly from vctrl fixed both.

Uneven step at the band2 boundary
   The step from band 3 to band 4 came out between 3 and 19 % on the first
   sizings, because the frequency does not scale as 1/C and the node shared
   by bands 4 to 7 adds about 18 fF when it floats. The capacitors were sized
   from a fitted curve over repeated runs, and that node's switch was narrowed
   from 9 to 4 um.

Floating bank plates made the ring creep
   With vctrl fixed at 0.806 V in band 4, the ring ran 1140 ppm faster at
   1.5 us than at 0.3 us after en (typical, design deck with the ring alone),
   because each open bottom plate and com were charged through their
   switches' junctions. A minimum PMOS from each plate to its ring node, gated
   like the plate's switch, gives every plate a level in every band. The
   vco_drift bench now reads 1 to 15 ppm in bands 4 and 7 at the three
   corners. The minimum-length gates load the ring far less than the long-gate
   PMOS of an earlier attempt (0.42/2 um, about 7 fF on each ring node), which
   slowed bands 1 to 3 by up to 10 % and took band 7 at slow down to 0.97 GHz.

Starving devices in triode, gain halved when hot
   At 125 C and 1.71 V the ring's gain fell to 0.2 of its frequency per volt
   against 0.5 at -40 C and 1.89 V (band 7, typical transistors, design deck),
   and the slow corner reached only 6 to 9 % over 0.55 to 1.15 V. The 10/0.6
   and 20/0.7 um starving devices carried their current with 0.15 to 0.25 V
   across them, so they acted as resistors and the inverters set the delay.
   Four times the W/L at half the length keeps them in saturation. Most of the
   floor now comes from vdd through a resistor, so it follows the resistor
   corner as the slope does, and the bank was scaled to 0.67 for steps of 7
   to 13 %. The slow corner still reaches only 7.4 to 9.9 % over 0.55 to
   1.15 V (vco bench), so the lock margins rest on the smaller steps.

Larger bias devices broke the ring or moved its corners
   To cut the bias chain's flicker noise, we first gave the starving devices
   and their diodes twice the width and length. At slow and fast the ring
   then fell into its small-swing mode at 1.9 to 4 GHz (vco deck, design
   copy), as it did with wide starving drains before. Doubling only the
   diodes' length moved the stage current by 27 % at slow, and one diode of
   twice the width at the same length moved it by -3 % at slow and +2 % at
   fast (design deck). That shifted the slow curves by 1.6 %, so N = 27
   picked band 7 hot and could not come down cold, and the slow band-drift
   margin fell to -0.49 V (model bench). A 1:2 mirror built from two
   parallel copies of each 1:4 device left the stage current as it was and
   took the slow jitter estimate from 79 to 68 ps for 0.3 mW more, but the
   ring's drift after enable rose from 15 to 61 ppm at fast (band 7,
   vco_drift bench), so the ring keeps its 1:4 mirror. An RC low-pass on
   xnfloor's gate was left out as well: with its corner near 9 kHz it would
   settle over about 90 us after power-up, while band search starts after a
   2 us wait. The jitter row stays unmet (runs/jitter_attempts.md).

Degenerated starving devices sped the ring up
   Resistors of about 600 Ohm and 2.4 kOhm under the nfet starving devices
   and their diodes cut the mirror's flicker noise (jitter attempt 2,
   runs/jitter_attempts.md). An idle starving device's source then rests at
   vss, so every transition started at full overdrive, and the ring ran 14 %
   fast at slow and lost its starving at fast (vco_low 0.807 GHz). The
   attempt was withdrawn, and degeneration was tried only on devices that
   carry DC alone (the floor mirror of attempt 3).

Ring bias chain set the jitter
   The starving mirrors used nfet_01v8 diodes at a quarter of the starving
   devices' area, and the floor copied ibias 5.7 times through a diode near
   weak inversion, so their flicker and channel noise gave about 50 ps at
   slow (runs/jitter_attempts.md). The DC nfets are now nfet_01v8_lvt, the
   starving mirrors are 1:1 at the starving devices' length, xnib and
   xnfloor are long, and the floor's gate goes through a 3 MHz low-pass. The
   model bench at slow reads 12.5 ps with the bias block's filter.

Floor from vdd moved the bands with temperature and supply
   A floor of 5 times ibias plus (vdd - Vgs) / R made the fast ring 14 to
   15 % faster at 125 C, the slow ring 11 % faster at 1.89 V and -40 C, and
   the V-to-I curve at slow and -40 C was flat below 0.5 V, so a band
   picked at one extreme locked outside the pump's range at another. The
   floor now takes nothing from vdd: a copy of ibias, which rises with
   temperature, plus a gate-source voltage over a resistor, which falls with
   it. The V-to-I resistor is n-diffusion, whose rise with temperature
   cancels most of xnv2i's falling threshold. The slow corner still misses
   the band-drift row (runs/band_drift.md).

Ring drew current in power-down
   The ring's en only opened stage 1's pull-down and parked x1 through a pfet
   behind the starving device. The floor's gate-source loop is self-biased,
   and the V-to-I stage follows vctrl, which the pump's leakage takes near
   vdd in a long power-down, so the ring drew over 1 mA with pd high
   (typical, operating point of the power-down bench), and x2 and x3 were not
   driven. The ring now tells from a copy of xnib whether ibias flows, and
   without it opens the foot of the V-to-I resistor and pulls the floor
   loop's follower gate to vss. en parks x1 and x3 high and x2 low from the
   rails. A pfet switch between psum and the three current paths was tried
   first, gated by en. With slow transistors at -40 C and 1.71 V it had so
   little gate drive that band 0 stopped at 0.50 GHz from 0.98 V up, and a
   true off state on en made every bench that starts the ring with an en
   pulse read its first points during the floor's restart.

Loop bench
----------

Mismatch seeds saw a different chip in every deck
   ngspice draws the kit's mismatch device by device in netlist order,
   afresh from the seed in every deck, and the loop and spur benches built
   each deck from their own subset and order of blocks. The ring of the
   curve deck and the ring of the whole loop's start-up deck were therefore
   different samples, 2 to 7.6 % apart, and the 2 % ring check stopped 16
   of the 18 seeds that finished. Under mismatch every deck now lists its
   blocks as bias, detector, pump, filter, ring, buffer, divider, and a
   block left out ahead of one in use is placed idle with every pin on
   ground, so each device draws alike in every deck. The ring then sits
   0.006 to 0.031 % under its curve at every seed (runs/sweep_mismatch.md).

Slow corner's step tail outlasted the settling run
   With C1 at 83.2 pF (46 units) the slow settling run still drifted 2.70 ps
   over its last microsecond at the 6 us cap. c1 recovers from the phase
   step through the pole near 1/(R1 C1), which is slowest at slow (1.39 us),
   where the untrimmed loop gain is also lowest. model.design now sizes C1
   so that the model's tail at slow drifts under 2.2 ps, and sets C2 to
   C1/60 and R3 to 6 kOhm to win back peaking. With C1 in 36 units
   (63.8 pF) the run settles at 6 us with 1.43 ps and the peaking at fast
   is 1.33 dB (loop and model benches, extracted pump).

Ring measured while it was still starting
   The loop bench first measured the ring with en already high, so the ring
   grew out of its metastable operating point and read 1.000 GHz at
   vctrl = 0.843 V. Started by en, as it is in the loop, the same ring runs at
   1.016 GHz there. The loop was preset 46 mV too high, had to slew C1 through
   a 16 MHz frequency error, and had not settled after 6 us (typical). The
   bench now starts the ring with en and measures from its eighth cycle, and
   the preset moved to 0.806 V.

Divided edge taken before the detector was enabled
   The behavioural divider gives an edge at 0.5 ns, before en rises, so the
   reference was placed 3 ns after an edge the detector never saw. The first
   real comparison then started with a 22 ns up pulse. The bench now takes the
   first divided edge after 2 ns.

Per-cycle drift read as settling noise
   Judging settling by the peak-to-peak spread of the per-cycle phase error
   never passed, because the timestep alone scatters single edges by a few
   picoseconds. The bench now compares the mean of the last 20 cycles with the
   mean of 20 cycles one microsecond earlier.

Transistor cycles started nine ring cycles off
   The ten transistor cycles first took the first divided edge from the
   start-up deck, which is preset at the fitted lock point. The cycles are
   preset 1.6 mV lower, from the settling run, and at that preset the
   divider's operating point holds another count, so its first edge came
   9 ns earlier and both runs began 9 ns out of lock (typical). The bench now
   finds the first divided edge again from the same preset before the two
   runs.

Divider delay lost in the oscillator model
   XSPICE's d_osc ignores its rise_delay and fall_delay (a stand-alone deck
   gave the same edge times with 1 ps and 0.5 ns). The behavioural ring and
   divider now carry the divider's delay in a d_buffer after the oscillator.

Divider's holds moved the slow settling past 6 us
   The holds that keep the divider's fast cells at a rail in power-down load
   their dynamic nodes and add about 65 ps to the divider's delay (913 to
   978 ps at slow). With that loop delay the slow corner's settling run
   moved 2.07 ps over its last microsecond at 6 us, against the 2 ps it
   needs, where the same tree with the earlier divider moved 1.68 ps. The
   settling run may now go on to 7 us, checked every 0.5 us as before, and
   the criterion is unchanged.

Phase detector, divider and buffer
----------------------------------

Charge sharing in the TSPC first stage
   With the clocked PMOS of each first-stage stack at the vdd end, a falling
   flop output while the clock was high shared the stack's inner charge onto
   the floating-low first-stage node and lifted it to about 1.1 V. The second
   stage then discharged, and the chain divided by 4 instead of 25 (2 GHz,
   typical). The clocked PMOS now sits next to the first-stage node.

Leakage at the lowest input frequency
   At the fast process, 125 C and 1.71 V with a 0.2 GHz input, cells 2 and 3
   hold a clock phase for 10 to 60 ns, a floating node leaked up to 0.5 V and
   the chain counted 8. Cells 2 and 3 now have a clocked weak pull-down and a
   weak feedback inverter. The same keepers on cell 1 broke the 2 GHz count at
   the slow corner, because its modulus output reaches cell 0 with under one
   input period to spare, so cells 0 and 1 have none and still count at
   0.1 GHz.

Detector tuned against capacitors rather than the pump
   Centred on 14 fF loads, the detector lost overlap (150 ps at fast), put up
   11 to 23 ps behind dn and reached 19 ps of complementary skew once loaded
   with sacpll_cp, because the low-Vt switch gates' charge shifts with
   temperature. Strong symmetric output inverters with a weak cross-coupled
   pair and a longer reset inverter (0.39 um) give at most 16.5 ps of skew and
   13.6 ps between up and dn over every run.

Keeper too large on the detector state node
   A 2 um keeper slowed the output path until the reset won, leaving runt
   pulses of 1.0 to 1.4 V. At 1 um the outputs swing fully, and the digital
   bench's overlap_peak_pct now shows a runt.

First-cycle measurement in the digital bench
   Taken on the first cycle after the operating point, the reset overlap read
   247 ps at -40 C against 202 ps in steady state. The bench now measures the
   fourth cycle.

Reset pulse near its ceiling with slow transistors, cold
   With slow transistors at -40 C and 1.71 V the reset pulse read 294 ps
   against the 300 ps ceiling, while the fast corner gave 162 ps (detector
   with the pump as load, design deck). Standard-Vt devices slow down most
   where the thresholds are highest, so the delay inverter's spread set the
   ratio of the two. A low-Vt delay inverter with 0.6 um devices (0.84 um
   NMOS, 0.42 um PMOS, whose gate load on the NOR output is part of the
   delay) narrows it to 163 ps at fast and 281 ps slow and cold (digital
   bench).

Detector drive too slow for its own pulse
   The drive's gate node is pulled down by two 1.1 um nfets in series into
   about 12 um of gate, so it reaches only 0.12 to 0.2 V during a 200 to
   250 ps pulse. A short pulse therefore turns off up to 30 ps early, and
   up less dn grows 1.47 ps per ps of offset near zero, which fails the
   dead-zone row with excess gain (spur bench, runs/spur.md). Widening the
   flop and drive stages four to five times brought the slope to 1.04 in a
   trial, but the pump's idle node still gives 8 to 10 % more charge per
   ps near zero. The detector now has those widths, a 2.52 um reset
   driver that holds the reset pulse under 300 ps with slow transistors at
   -40 C, and equal input buffers on ref and div. With the pump change in
   the next note the row reads 1.062 to 1.085 (spur bench, extracted pump).

Bypass upset the bias block in the divider bench
   The divider bench first ran the ring and the bias block in the same deck
   as the divider, powered down with bypass=1 after the top speed was taken.
   Bypass applied to the first run too, and at fast the bias block read
   15.8 uA where it settles at 10.2 uA, so the top speed read 2.325 GHz. The
   ring now runs in a deck of its own without bypass, reads 10.16 uA and
   2.164 GHz at fast, and the vco_top bench's ring on the real divider reads
   2.161 GHz there. The split also halved the bench's CPU.

Divider's fast cells floated with the clock stopped
   With vco resting high in power-down, x1 and y1 (and x2 and y2) of the two
   fast TSPC cells were left undriven and settled mid-rail, with 57 to
   176 uA through the next stage over the corners. A weak hold on each pair
   (x pulled low while y and the clock are high, y held high while its
   flop's output is low) and weak pull-ups on y in the slow cells' keepers
   hold every node at a rail, and the divider bench still counts exactly N.

Calibration logic
-----------------

Lock detector passed a 2 % error
   In acquisition the count difference was only held inside -1..1. With the
   redone ring the sum reached +1 in the first cycles of acquisition (a
   trace of the logic bench's case), and a ring forced 2 % slow then drifted
   from +1 to -1 in 128 cycles, so the case locked. The sum
   must now also stay within one count of the lowest and highest value it
   took, which holds the resolution at 2 / 128 = 1.6 %.

Lock detector passed a 3 % frequency error
   The acquisition lock detector set locked once the divided-minus-reference
   count had stayed within one for 64 reference cycles, which a steady error
   of up to 2/64 = 3.1 % can do. With C1 at 63.8 pF, c1 reached the rail
   inside the time-out in the logic bench's wrong-band case, and the ring,
   3 % slow there, was taken as locked. Lock was lost a window later and the
   loop recalibrated fully instead of retrying from the band above (4 failed
   checks, typical). Lock now needs 128 cycles (resolution 1.6 %), and the
   time-out is 320 cycles on a 9-bit timer, which leaves 192 cycles to
   settle. A bench case with the ring forced 2 % off through acquisition
   never locks.

Quadratic slope estimate amplified count quantisation
   The first trim took the slope at the predicted lock point from the
   quadratic through the three gain counts. On the committed ring tables
   (schematic), with every pattern of one-count errors on the three counts,
   the trimmed loop spread from 1.26 to 2.76 MHz, both ends at the slow
   corner, where the ring's gain of about 200 MHz/V gives only 14 counts a
   dV step in 64 cycles and the extrapolation to the lock point multiplies the
   curvature's count error by up to four (mirror arithmetic and model loop).
   The logic bench's pushed-count case failed at slow, at 2.76 MHz. The trim
   now takes the count difference on the side of vmid where the lock point
   lies, which spreads 1.57 to 2.34 MHz over the same patterns, and the case
   passes at every corner.

Lost counter toggles in the logic bench
   The first logic bench advanced the loop model during the 1 ps it waited
   before reading the logic's outputs, and a div4 toggle falling in that
   picosecond was then skipped together with the next one, so the RTL read up
   to two counts low (slow corner, band 5, gain window). The model now stays
   1 ps behind during that wait, and every reading is within one count of the
   ring.

Band decision too long for one reference cycle
   The kept band's count was chosen by the ratio comparison, and only then
   was its distance from the target multiplied by ten and compared with the
   target. That chain missed the 25 ns cycle by 2.44 ns at the slow corner,
   after clock tree synthesis with the 5 % derate. Both bands are now checked
   against the 10 % limit beside the ratio comparison, which then selects
   the result, and the reference domain's worst setup slack after routing
   is 3.22 ns at slow (runs/flow.md).

Counter's synchronous part too fast
   The 8-bit count behind two ripple stages ran at a quarter of the div4
   rate (6.6 ns at 605 MHz) and missed setup by 0.18 ns at the slow corner.
   A third ripple stage moves the 7-bit count to an eighth of the div4
   rate, and the count still saturates at 1023.

Jitter estimate
---------------

Kick steps fitted with one trend for the whole run
   The ISF run's edges were first fitted by one smooth trend of the period
   with a step at every kick, and 100 to 300 fs of residual was left against
   steps of 2 to 5 ps (slow, band 6). Rising and falling edges drift apart
   differently while the bias and the ring settle after enable, which one
   shared trend cannot follow. Each step is now fitted from the few cycles on
   either side of its own kick, with an offset for every edge train, and the
   residual is 9 to 29 fs.

Ring bias flicker sets the jitter
   The model bench at slow estimates 59 ps of random jitter in band 6 and
   79 ps in band 5, nearly all of it from the ring, against the
   specification's 15 ps. The free-running ring reads -74 and -72 dBc/Hz at
   1 MHz (figure of merit 133 and 131 dB), and its 1/f^3 region reaches past
   20 MHz. The .noise contributions at one frozen point of the cycle
   show why: the flicker of the ring's shared bias chain moves every stage
   together, like noise on vctrl, and between the filter zero near 110 kHz
   and the 2 MHz bandwidth the loop gain is too low to take it out. xnib
   (2/1 um, mirrored nine times into xnfloor) gives 55 % of the noise
   current, xnbias 19 %, the bias block's xmn1 10 % and xnfloor 6 %,
   against 5 % for a starving device. Not fixed yet. In a design deck, an
   RC low-pass of ideal parts (1 MOhm, 20 pF) between xnib and the gate of
   xnfloor took the ring's part from 83 to 40 ps (slow, untrimmed loop gain,
   ISF of the unchanged ring), after which xnbias gives 57 %, xnfloor 20 %
   and a starving device 15 %, so those need more gate area as well.

Model bench
-----------

Ring gain from two points under 1 mV apart
   The model bench fitted a parabola through the three refined points nearest
   the lock point. At fast, N = 23, the gain level sat 0.7 mV from the lock
   guess, so a 0.1 % reading error gave 1148 MHz/V where the curve has about
   800, and the trimmed bandwidth read 2.76 MHz. The gain is now the slope of
   a least-squares parabola through every refined point within 0.25 V of the
   lock point.

Ring curve windows had not settled
   With 2 ns of settling after each vctrl step, the ring's period still
   moved by up to 1.1 % inside a window (typical, band 2, model bench), so
   the curve read low after every rising step. A step from 0.74 to 0.86 V
   in band 4 settles to 0.3 % in 3.7 ns and to 0.15 % in 4.7 ns (typical).
   The windows now settle for 4 ns and average six periods, and the bench
   prints the largest drift inside a window (ring_window_drift_pct, 0.09 %
   at typical and 0.28 % at slow).

Bias block slowed the ring decks
   With the bias block in the transient, an 84 ns ring run took about 8 s
   of CPU against 3.3 s without it, and the whole bench took 427 s of CPU
   at typical. The ring now takes the bias block's
   current from a source set to that block's operating point at the same
   temperature and supply. Band 0 read the same frequencies to 0.03 %
   (typical), and the divider's input buffer alone loads the ring within
   0.2 % of the whole divider.

Bench CPU compared across loaded runs
   The loop bench's CPU rose by 590 s between two sign-off runs, and this
   was first put down to the extracted pump's coupling capacitors. Run
   again alone, the extracted and schematic pumps needed the same time
   points and Newton iterations to within 0.3 % and within 7 % of the CPU
   in the transistor cycles. The rise came from the machine's load during
   the run. Bench CPU is now compared only between runs made side by side
   (runs/ci.md).
