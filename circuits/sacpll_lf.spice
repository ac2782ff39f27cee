* sacpll loop filter: R1-C1 zero, C2 shunt, R3-C3 third pole
* R1 from python -m model.design for the ring bench's band 3 at typical (614.4 MHz/V),
* the value that the pump trim is built on. C1, C2 and R3 from python -m model.design --corners.
.subckt sacpll_lf cp c1 vctrl vss

* R1, 9.05 kOhm
xr1 cp c1 vss sky130_fd_pr__res_high_po w=1 l=26.68

* C1, 90.2 pF in 50 units
* The largest C1 whose slow-corner tail after a phase step, at code 30, settles
* inside the loop bench's 6 us; fast peaking after trim stays under 1.5 dB.
xc1_00 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_01 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_02 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_03 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_04 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_05 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_06 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_07 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_08 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_09 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_10 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_11 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_12 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_13 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_14 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_15 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_16 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_17 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_18 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_19 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_20 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_21 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_22 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_23 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_24 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_25 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_26 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_27 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_28 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_29 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_30 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_31 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_32 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_33 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_34 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_35 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_36 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_37 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_38 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_39 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_40 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_41 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_42 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_43 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_44 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_45 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_46 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_47 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_48 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88
xc1_49 c1 vss sky130_fd_pr__cap_mim_m3_1 w=29.88 l=29.88

* C2, 1.50 pF across the pump output, C1 / 60
xc2 cp vss sky130_fd_pr__cap_mim_m3_1 w=27.27 l=27.27

* R3 and C3, third pole near 27 MHz
xr3 cp vctrl vss sky130_fd_pr__res_high_po w=1 l=17.30
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends sacpll_lf
