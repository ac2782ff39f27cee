* sacpll phase-frequency detector, tri-state with a delayed reset

* One edge-set, reset-cleared state node. armed charges while clk is low and
* rst is low; state falls on the next clk rising edge and rises again on rst.
.subckt sacpll_pfd_flop vdd vss clk rst state
xpa1 ka clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ re-arms within a reference half period
xpa2 armed rst ka vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ re-arms within a reference half period
xna armed rst vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ part of the reset delay
xpb state armed vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ part of the reset delay
xnb1 state clk kb vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ edge to output in two gate delays
xnb2 kb armed vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ edge to output in two gate delays
.ends sacpll_pfd_flop

* Output gating and drive. out = en & (force_on | !state & !force_off), and outb is its
* complement. The true output takes a pass gate and one inverter and the complement two
* inverters, so that both see two stages.
.subckt sacpll_pfd_drive vdd vss state en force_on force_off out outb

* The state gating and gate stages are sized for the dead zone. At a quarter to a fifth of
* these widths the gate node had not settled by the end of a short pulse, so the output width
* grew faster than the phase offset near zero. Half as wide again was also worse.

* state gating
xnx1 pulse state vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ parallel pull-down
xnx2 pulse force_off vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ parallel pull-down
xpx1 kx force_off vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ two in series
xpx2 pulse state kx vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ two in series
xpk state pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds state high while clk is low and pins its DC level

* enable and force
xng1 gate en kg vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ two in series into the split stage
xng2 kg force_on vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ two in series into the split stage
xng3 kg pulse vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ two in series into the split stage
xpg1 gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ static, off in normal operation
xpg2 kf force_on vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ two in series into the split stage
xpg3 gate pulse kf vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ two in series into the split stage

* true output, pass gate then inverter
xnt gate vdd mid vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.3886 as=0.3886 pd=3.26 ps=3.26 $ stands in for one inverter delay
xpt gate vss mid vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.15 ad=0.5858 as=0.5858 pd=4.62 ps=4.62 $ stands in for one inverter delay
xno out mid vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong, so the pump gate's nonlinear charge moves the edge little
xpo out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ strong, so the pump gate's nonlinear charge moves the edge little

* complement, two inverters
xnc1 gateb gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized against the pass gate
xpc1 gateb gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ sized against the pass gate
xnc2 outb gateb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xno
xpc2 outb gateb vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ as xpo

* Weak cross-coupled pair on the outputs. It pulls the two crossings together where the
* pump's switch gates load a rising and a falling edge differently.
xxn1 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, must lose to xno and xnc2
xxp1 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, must lose to xpo and xpc2
xxn2 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, must lose to xno and xnc2
xxp2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, must lose to xpo and xpc2
.ends sacpll_pfd_drive

* Input buffer, two inverters. ref and div get the same one, so both flops are clocked by
* edges of the same shape whatever the reference and the divider deliver.
.subckt sacpll_pfd_input vdd vss in out
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=9.58 ps=9.58
.ends sacpll_pfd_input

.subckt sacpll_pfd vdd vss ref div en force_up force_dn up upb dn dnb

* input buffers
xinu vdd vss ref refi sacpll_pfd_input
xind vdd vss div divi sacpll_pfd_input

* edge flops
xflopu vdd vss refi rst stateu sacpll_pfd_flop
xflopd vdd vss divi rst stated sacpll_pfd_flop

* reset path, en low holds rst high
* The delay inverter sets the up/dn overlap. With the drawn pump as load the digital bench
* puts it at 172 ps (fast) to 272 ps (slow), and at 281 ps with slow transistors at -40 C.
xnr1 both stateu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnr2 both stated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpr1 kr stateu vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xpr2 both stated kr vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xnd1 d1 both vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low Vt, so the overlap spreads less over the corners
xpd1 d1 both vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its gate load on both sets part of the delay
xnn1 rst d1 kn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xnn2 kn en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xpn1 rst d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the four widened reset gates
xpn2 rst en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static

* output drivers
xdriveu vdd vss stateu en force_up force_dn up upb sacpll_pfd_drive
xdrived vdd vss stated en force_dn force_up dn dnb sacpll_pfd_drive

.ends sacpll_pfd
