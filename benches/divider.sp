sacpll divider: division ratio at the top and bottom of its range

vdiv vdd_div 0 {vdd}
vdrv vdd_drv 0 {vdd}
vload vdd_load 0 {vdd}

* kit inverter for the clock driver
.subckt drive_inv vdd a y
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends drive_inv

* p = 9 (N = 25)
* 2.0 GHz for 200 cycles, then 0.2 GHz from 100 ns. The two sources are in series and
* only one moves at a time.
vhi hi_src 0 pulse(0 {vdd} 0 50p 50p 200p 500p 200)
vlo lo_src hi_src pulse(0 {vdd} 100n 50p 50p 2.45n 5n)
rvco lo_src vco_in 100
xdrvdiv1 vdd_drv vco_in vco_mid drive_inv
xdrvdiv2 vdd_drv vco_mid vco drive_inv
vp3 p3 0 {vdd}
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 {vdd}
xdiv vdd_div 0 vco p3 p2 p1 p0 div div4 sacpll_div

* next stages: the phase detector's div input and the counter's div4 input, plus wire
xndivload 0 div 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdivload vdd_load div vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_div div 0 20f
cwire_div4 div4 0 10f
* output buffer's input on the same ring node (estimate)
cvco_buf vco 0 4f

* ratios are counts, so a 25 ps step limit is enough
.tran 25p 650n

* division ratios; div4 averages 25/6 with p = 9
.meas tran div_hi trig v(div) val={0.5*vdd} rise=2 targ v(div) val={0.5*vdd} rise=6
.meas tran div4_hi trig v(div4) val={0.5*vdd} rise=7 targ v(div4) val={0.5*vdd} rise=13
.meas tran div_lo trig v(div) val={0.5*vdd} td=260n rise=1 targ v(div) val={0.5*vdd} td=260n rise=3
.meas tran div4_lo trig v(div4) val={0.5*vdd} td=260n rise=1 targ v(div4) val={0.5*vdd} td=260n rise=7
.meas tran div_ratio_hi param='div_hi/4/500p'
.meas tran div4_ratio_hi param='div4_hi/6/500p'
.meas tran div_ratio_lo param='div_lo/2/5n'
.meas tran div4_ratio_lo param='div4_lo/6/5n'
.meas tran div_current avg i(vdiv) from=20n to=95n
.meas tran div_power_mw param='-div_current*vdd*1e3'

.end
