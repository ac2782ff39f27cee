* sacpll output clock buffer
.subckt sacpll_buf vdd vss vco clk_out

* stage 1, small so the ring node sees about 3 fF
xn1 n1 vco vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ input load
xp1 n1 vco vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ p/n ratio for a mid-rail threshold

* stage 2
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ taper 3.4
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=2 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ taper 3.4

* stage 3
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper 3.4
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ taper 3.4

* output stage into 0.5 pF
* The digital bench gives 43 to 81 ps edges and 51.3 to 51.9 % duty at 1 GHz over the
* corners and crossings (schematic), for 2.2 to 2.8 mW.
xn4 clk_out n3 vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 nf=6 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ 20-80 % edges under 100 ps into 0.5 pF
xp4 clk_out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ rise matched to the fall edge

.ends sacpll_buf
