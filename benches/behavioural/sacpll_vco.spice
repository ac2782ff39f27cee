* Behavioural ring: one band's curve, fitted to the ring bench at the corner
.subckt sacpll_vco vdd vss vctrl band2 band1 band0 ibias en vco
aosc vctrl ring_clock ring_curve
.model ring_curve d_osc(cntl_array=[{beh_v_lo} {beh_v_mid} {beh_v_hi}]
+ freq_array=[{beh_f_lo} {beh_f_mid} {beh_f_hi}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
aout [ring_clock] [vco] ring_out
.model ring_out dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)

* bias sink
rbias ibias vss 50k
.ends sacpll_vco
