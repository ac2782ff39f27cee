* Behavioural divider: counts ring edges, N from the loop deck
.subckt sacpll_div vdd vss vco p3 p2 p1 p0 div div4
ain [vco] [clock] div_in
.model div_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
adivn clock div_n count_n
.model count_n d_fdiv(div_factor={beh_n} high_cycles={floor(beh_n/2)} i_count=0
+ rise_delay=1e-12 fall_delay=1e-12)
adiv4 clock div_4 count_4
.model count_4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
aout [div_n div_4] [div div4] div_out
.model div_out dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.ends sacpll_div
