* sacpll phase-frequency detector, tri-state with a delayed reset

* One edge-set, reset-cleared state node. armed charges while clk is low and
* rst is low; state falls on the next clk rising edge and rises again on rst.
.subckt sacpll_pfd_flop vdd vss clk rst state
xpa1 ka clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ re-arms within a reference half period
xpa2 armed rst ka vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ re-arms within a reference half period
xna armed rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ part of the reset delay
xpb state armed vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ part of the reset delay
xnb1 state clk kb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge to output in two gate delays
xnb2 kb armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge to output in two gate delays
.ends sacpll_pfd_flop

* Output gating and complementary split. The output is en & (force_on | !state & !force_off).
* The true output takes a pass gate and one inverter and the complement two inverters,
* so that both see two stages and cross within 20 ps.
.subckt sacpll_pfd_drive vdd vss state en force_on force_off mid gateb
xnx1 pulse state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnx2 pulse force_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpx1 kx force_off vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xpx2 pulse state kx vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xpk state pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds state high while clk is low and pins its DC level
xng1 gate en kg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xng2 kg force_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xng3 kg pulse vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xpg1 gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, off in normal operation
xpg2 kf force_on vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ two in series
xpg3 gate pulse kf vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ two in series

* true phase, pass gate
xnt gate vdd mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stands in for one inverter delay
xpt gate vss mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stands in for one inverter delay

* complement phase, inverter
xnc1 gateb gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sized against the pass gate
xpc1 gateb gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ sized against the pass gate
.ends sacpll_pfd_drive

.subckt sacpll_pfd vdd vss ref div en force_up force_dn up upb dn dnb

* edge flops
xflopu vdd vss ref rst stateu sacpll_pfd_flop
xflopd vdd vss div rst stated sacpll_pfd_flop

* reset path, en low holds rst high
* The long-channel inverter sets the up/dn overlap. The digital bench puts it at 161 ps (fast)
* to 281 ps (slow) on the schematic, inside the 150 to 300 ps window at every corner.
xnr1 both stateu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnr2 both stated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpr1 kr stateu vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xpr2 both stated kr vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xnd1 d1 both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trimmed by L for the overlap
xpd1 d1 both vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.34 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trimmed by L for the overlap
xnn1 rst d1 kn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xnn2 kn en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xpn1 rst d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives four reset gates
xpn2 rst en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static

* output gating
xdriveu vdd vss stateu en force_up force_dn midu gatebu sacpll_pfd_drive
xdrived vdd vss stated en force_dn force_up midd gatebd sacpll_pfd_drive

* Output inverters. The pump loads up and upb with 12/0.35 lvt pfet gates, which hold
* their inversion charge through the first part of a rising edge, and dn and dnb with
* 10/0.15 nfet gates, which do so on a falling edge. The up pair gets stronger pfets and
* the dn pair stronger nfets, so that each pair crosses within 12 ps and up and dn rise
* within 13 ps of each other (schematic, digital bench with the pump as load).
xnou up midu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ up switch gate and wire
xpou up midu vdd vdd sky130_fd_pr__pfet_01v8 w=2.86 l=0.15 ad=0.8294 as=0.8294 pd=6.3 ps=6.3 $ rising edge into the pfet gate's inversion charge
xnoub upb gatebu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnou
xpoub upb gatebu vdd vdd sky130_fd_pr__pfet_01v8 w=2.86 l=0.15 ad=0.8294 as=0.8294 pd=6.3 ps=6.3 $ as xpou
xnod dn midd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ falling edge out of the nfet gate's inversion charge
xpod dn midd vdd vdd sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54 $ down switch gate and wire
xnodb dnb gatebd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xnod
xpodb dnb gatebd vdd vdd sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54 $ as xpod

.ends sacpll_pfd
