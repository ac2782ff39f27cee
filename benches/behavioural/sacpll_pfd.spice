* Behavioural tri-state PFD with a 200 ps reset delay
.subckt sacpll_pfd vdd vss ref div en force_up force_dn up upb dn dnb
ain [ref div en] [ref_d div_d en_d] pfd_in
.model pfd_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
ahigh high tie_high
.model tie_high d_pullup

* flip-flops, reset when both are up or when disabled
aup high ref_d null reset up_d upb_d pfd_ff
adn high div_d null reset dn_d dnb_d pfd_ff
.model pfd_ff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=20e-12 fall_delay=20e-12)
aboth [up_d dn_d] both reset_and
.model reset_and d_and(rise_delay=200e-12 fall_delay=20e-12)
aoff en_d off_d en_inv
.model en_inv d_inverter(rise_delay=20e-12 fall_delay=20e-12)
areset [both off_d] reset reset_or
.model reset_or d_or(rise_delay=1e-12 fall_delay=1e-12)

aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12)
.ends sacpll_pfd
