* Behavioural output buffer
.subckt sacpll_buf vdd vss vco clk_out
ebuf drive vss vco vss 1
rout drive clk_out 50
.ends sacpll_buf
