* sacpll top level: blocks and estimated wire loads
.subckt sacpll vdd vss ref_clk pd hold_en en ring_en force_up force_dn
+ band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ p3 p2 p1 p0 clk_out div div4

xbias vdd vss pd hold_en c1 ibias_cp ibias_vco sacpll_bias
xpfd vdd vss ref_clk div en force_up force_dn up upb dn dnb sacpll_pfd
xcp vdd vss up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias_cp cp sacpll_cp
xlf cp c1 vctrl vss sacpll_lf
xvco vdd vss vctrl band2 band1 band0 ibias_vco ring_en vco sacpll_vco
xdiv vdd vss vco p3 p2 p1 p0 div div4 sacpll_div
xbuf vdd vss vco clk_out sacpll_buf

* wire estimates, 0.2 fF/um of metal 2 over the floor plan
cwire_up up vss 4f
cwire_upb upb vss 4f
cwire_dn dn vss 4f
cwire_dnb dnb vss 4f
cwire_cp cp vss 20f
cwire_c1 c1 vss 30f
cwire_vctrl vctrl vss 20f
cwire_vco vco vss 10f
cwire_div div vss 20f
cwire_ibias_cp ibias_cp vss 20f
cwire_ibias_vco ibias_vco vss 20f

.ends sacpll
