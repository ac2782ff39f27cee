* Fingers as Magic writes them, for tests/test_merge_fingers.py
.subckt pair vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=1
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=2
X3 vdd in out vdd sky130_fd_pr__pfet_01v8_lvt ad=1.459k pd=2 as=0.5 ps=3
+ w=4 l=0.35
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=3 pd=10 as=1 ps=4 w=8 l=1
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=2 ps=6 w=8 l=1
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 in out 1.5e-15
.ends pair
