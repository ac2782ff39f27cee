sacpll digital blocks: phase detector and output buffer

* Each block has its own supply source so that its power can be read alone.
* Clock drivers and next stages sit on separate supplies.
vpfd vdd_pfd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vdrv vdd_drv 0 {vdd}

* kit inverter for the clock drivers
.subckt drive_inv vdd a y
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends drive_inv

*** Phase detector
* ref is 40 MHz from 2 ns. div rises with it, 100 ps late, 1 ns late, with it again
* and 1 ns early, then force_up, force_dn and en are exercised from 125 ns.
vref ref_src 0 pulse(0 {vdd} 2n 50p 50p 12.45n 25n 8)
vdivin div_src 0 pwl(0 0 2n 0 2.05n {vdd} 14.5n {vdd} 14.55n 0 27.1n 0 27.15n {vdd} 39.5n {vdd} 39.55n 0
+ 53n 0 53.05n {vdd} 64.5n {vdd} 64.55n 0 77n 0 77.05n {vdd} 89.5n {vdd} 89.55n 0
+ 101n 0 101.05n {vdd} 114.5n {vdd} 114.55n 0 128n 0 128.05n {vdd} 139.5n {vdd} 139.55n 0
+ 153n 0 153.05n {vdd} 164.5n {vdd} 164.55n 0 176n 0 176.05n {vdd} 189.5n {vdd} 189.55n 0)
rref ref_src ref 100
rdivin div_src pfd_div 100
vfu force_up 0 pwl(0 0 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd})
vfd force_dn 0 pwl(0 0 150n 0 150.1n {vdd} 175n {vdd} 175.1n 0)
ven en 0 pwl(0 {vdd} 175n {vdd} 175.1n 0)
xpfd vdd_pfd 0 ref pfd_div en force_up force_dn up upb dn dnb sacpll_pfd

* next stage: the pump at trim code 30, its output held at vmid, plus wire estimates
vload vdd_load 0 {vdd}
ibias_cp vdd_load ibias_cp 10u
vcp cp 0 {0.47*vdd}
xcp vdd_load 0 up upb dn dnb 0 0 vdd_load vdd_load vdd_load vdd_load 0 ibias_cp cp sacpll_cp
cwire_up up 0 4f
cwire_upb upb 0 4f
cwire_dn dn 0 4f
cwire_dnb dnb 0 4f

*** Output buffer at 1 GHz for 20 cycles
vbufin buf_src 0 pulse(0 {vdd} 0 50p 50p 450p 1n 20)
rbufin buf_src buf_in 100
xdrvbuf1 vdd_drv buf_in buf_mid drive_inv
xdrvbuf2 vdd_drv buf_mid buf_vco drive_inv
xbuf vdd_buf 0 buf_vco clk_out sacpll_buf
cload clk_out 0 0.5p

.tran 10p 200n

* reset pulse, taken where ref and div rise together
* The first cycle starts from the operating point and read long at -40 C in early runs,
* so the overlap is taken on the fourth.
.meas tran up_rise when v(up)={0.5*vdd} rise=4
.meas tran up_fall when v(up)={0.5*vdd} fall=4
.meas tran dn_rise when v(dn)={0.5*vdd} rise=4
.meas tran dn_fall when v(dn)={0.5*vdd} fall=4
.meas tran upb_fall when v(upb)={0.5*vdd} fall=4
.meas tran upb_rise when v(upb)={0.5*vdd} rise=4
.meas tran dnb_fall when v(dnb)={0.5*vdd} fall=4
.meas tran dnb_rise when v(dnb)={0.5*vdd} rise=4
.meas tran reset_ps param='(min(up_fall,dn_fall)-max(up_rise,dn_rise))*1e12'
.meas tran skew_ps param='max(max(abs(up_rise-upb_fall),abs(up_fall-upb_rise)),max(abs(dn_rise-dnb_fall),abs(dn_fall-dnb_rise)))*1e12'
.meas tran updn_ps param='abs(up_rise-dn_rise)*1e12'
.meas tran up_peak max v(up) from=77n to=78n
.meas tran dn_peak max v(dn) from=77n to=78n
.meas tran overlap_peak_pct param='min(up_peak,dn_peak)/vdd*100'

* pulse width against phase offset
.meas tran up_width_lead100 trig v(up) val={0.5*vdd} rise=2 targ v(up) val={0.5*vdd} fall=2
.meas tran up_width_lead1000 trig v(up) val={0.5*vdd} rise=3 targ v(up) val={0.5*vdd} fall=3
.meas tran dn_width_lead1000 trig v(dn) val={0.5*vdd} rise=5 targ v(dn) val={0.5*vdd} fall=5
.meas tran up_lead100_ps param='up_width_lead100*1e12'
.meas tran up_lead1000_ps param='up_width_lead1000*1e12'
.meas tran dn_lead1000_ps param='dn_width_lead1000*1e12'

* forced and disabled levels
.meas tran up_at_force_up find v(up) at=145n
.meas tran dn_at_force_up find v(dn) at=145n
.meas tran up_at_force_dn find v(up) at=170n
.meas tran dn_at_force_dn find v(dn) at=170n
.meas tran up_at_disable find v(up) at=195n
.meas tran dn_at_disable find v(dn) at=195n
.meas tran forced_on_v param='min(up_at_force_up,dn_at_force_dn)'
.meas tran forced_off_v param='max(max(dn_at_force_up,up_at_force_dn),max(up_at_disable,dn_at_disable))'

.meas tran pfd_current avg i(vpfd) from=2n to=102n
.meas tran pfd_power_mw param='-pfd_current*vdd*1e3'

* buffer edges, 20 to 80 %
.meas tran rise_time trig v(clk_out) val={0.2*vdd} rise=10 targ v(clk_out) val={0.8*vdd} rise=10
.meas tran fall_time trig v(clk_out) val={0.8*vdd} fall=10 targ v(clk_out) val={0.2*vdd} fall=10
.meas tran high trig v(clk_out) val={0.5*vdd} rise=10 targ v(clk_out) val={0.5*vdd} fall=10
.meas tran period trig v(clk_out) val={0.5*vdd} rise=10 targ v(clk_out) val={0.5*vdd} rise=11
.meas tran high_in trig v(buf_vco) val={0.5*vdd} rise=10 targ v(buf_vco) val={0.5*vdd} fall=10
.meas tran rise_ps param='rise_time*1e12'
.meas tran fall_ps param='fall_time*1e12'
.meas tran duty_pct param='high/period*100'
.meas tran duty_in_pct param='high_in/period*100'
.meas tran buf_current avg i(vbuf) from=5n to=15n
.meas tran buf_power_mw param='-buf_current*vdd*1e3'

.end
