* sacpll loop filter: R1-C1 zero, C2 shunt, R3-C3 third pole
* Values from python -m model.design for the ring bench's band 4 at typical (446 MHz/V).
.subckt sacpll_lf cp c1 vctrl vss

* R1, 12.5 kOhm
xr1 cp c1 vss sky130_fd_pr__res_high_po w=1 l=37.20

* C1, 83.2 pF in 46 units
xc1_00 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_01 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_02 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_03 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_04 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_05 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_06 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_07 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_08 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_09 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_10 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_11 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_12 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_13 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_14 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_15 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_16 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_17 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_18 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_19 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_20 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_21 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_22 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_23 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_24 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_25 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_26 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_27 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_28 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_29 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_30 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_31 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_32 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_33 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_34 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_35 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_36 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_37 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_38 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_39 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_40 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_41 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_42 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_43 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_44 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92
xc1_45 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.92 l=29.92

* C2, 2.08 pF across the pump output
xc2_0 cp vss sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
xc2_1 cp vss sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65

* R3 and C3, third pole near 16 MHz
xr3 cp vctrl vss sky130_fd_pr__res_high_po w=1 l=29.62
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends sacpll_lf
