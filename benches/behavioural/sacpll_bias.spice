* Behavioural bias: fixed currents, hold path absent
.subckt sacpll_bias vdd vss pd hold_en c1 ibias_cp ibias_vco
icp vdd ibias_cp 10u
ivco vdd ibias_vco 10u
.ends sacpll_bias
