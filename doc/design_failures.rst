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

Loop bench
----------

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

Ring frequency creeps after start-up
   In lock at typical, vctrl falls by about 4 mV over 5 us and the phase
   error keeps drifting (3.7 ps over the last microsecond at 6 us), so the
   loop run never meets the 2 ps settling criterion. The ring alone at a fixed
   vctrl shows the cause: in band 4 it runs at 1.0028, 1.0038 and 1.0044 GHz
   at 0.4, 1.4 and 2.9 us after en (typical, design deck), while band 2 moves
   a quarter as much. Band 4 leaves the largest network of bottom plates
   floating (com and the plates behind it), whose level is set only by
   junction rectification and leakage. Not fixed yet: the plates need a
   defined level when their switch is open, and the ring must then be
   checked again at every corner.
   A first attempt held each open plate at the average of its ring node
   through a 0.42/2 um PMOS gated by the band decode. The PMOS gates added
   about 7 fF each to the ring nodes, bands 1 to 3 slowed by up to 10 %, and
   band 7 at the slow corner fell to 0.97 GHz, so the vco rows failed at slow
   and fast (vco bench). The attempt was withdrawn.
