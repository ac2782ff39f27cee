* Behavioural ring and divider: one oscillator at the divided rate
* The loop bench fits the model ring_div_curve (a d_osc table of the band's measured
* curve over N) and the parameters below at the corner, and places the model card in
* the deck. Only divided edges are made, so the run steps at the reference rate.
.subckt sacpll_ring_div vdd vss vctrl ibias div div4 clk_out

* control input, the ring's gate capacitance at vctrl
cin vctrl vss {ring_cin}

* bias load, a copy of the ring's input diode
xnib ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divided clock
* d_osc integrates f(vctrl) / N and ignores its own delays, so a buffer carries
* the divider's delay less half the bridge's ramp. The div edge then crosses
* vdd/2 one divider delay after the ring edge that it stands for.
aosc vctrl divided ring_div_curve
adelay divided delayed divider_delay
.model divider_delay d_buffer(rise_delay={ring_div_rise_delay} fall_delay={ring_div_fall_delay})
aout [delayed] [div] divided_out
.model divided_out dac_bridge(out_low=0 out_high={vdd} t_rise={ring_div_ramp_rise}
+ t_fall={ring_div_ramp_fall} input_load=1e-15)

* outputs the settling run leaves idle
rdiv4 div4 vss 1k
rclk_out clk_out vss 1k
.ends sacpll_ring_div
