* sacpll_cp in the form of a flat capacitance extraction, cut down to a few devices
.subckt sacpll_cp vdd vss up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias cp
X0 pdrain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
X1 cp upb pdrain vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
X2 cp dn ndrain vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
X3 ndrain vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
X4 replica vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
C0 cp vss 4.1f
C1 pdrain vss 2.35fF
C2 ndrain vss
+ 1.8e-15
C3 idle vss 0.75f $ under the buffer
C4 up cp 0.12f
.ends sacpll_cp
