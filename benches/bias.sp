* sacpll_bias testbench: start-up, bias currents, vmid and the c1 hold

* The first run starts from all nodes at 0 V, the second from all nodes at vdd.
.param second=0
.param vinit={second*vdd}
.param vstart={second*vdd}

* supply and controls
vdd vdd 0 pwl(0 {vstart} 100n {vdd})
vss vss 0 0
vpd pd_drive 0 0
rpd pd_drive pd 1k
vhold hold_drive 0 pwl(0 0 3u 0 3.05u {vdd})
rhold hold_drive hold_en 1k

xdut vdd vss pd hold_en c1pin ibias_cp ibias_vco sacpll_bias

* loop filter
* vsense carries the current that the cell pushes into the filter.
vsense c1pin c1 0
xlf cp c1 vctrl vss sacpll_lf

* pump and ring bias inputs
vmcp ibias_cp dcp 0
xlcp dcp dcp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmvc ibias_vco dvc 0
xlvc dvc dvc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Current forced through R1 while c1 is held, as in the gain measurement.
* It starts at 5 us, where the second run ends.
iforce 0 cp pwl(0 0 5u 0 5.05u 60u 6.5u 60u 6.55u -60u 8u -60u)

* start state
.ic v(c1pin)={vinit} v(c1)={vinit} v(cp)={vinit} v(vctrl)={vinit}
+ v(ibias_cp)={vinit} v(dcp)={vinit} v(ibias_vco)={vinit} v(dvc)={vinit}
+ v(xdut.pbias)={vinit} v(xdut.nbias)={vinit} v(xdut.nsrc)={vinit} v(xdut.su)={vinit}
+ v(xdut.pdb)={vinit} v(xdut.vmid)={vinit} v(xdut.vlo)={vinit}
+ v(xdut.nd)={vinit} v(xdut.hold_onb)={vinit} v(xdut.hold_on)={vinit}
+ v(xdut.nh)={vinit} v(xdut.pline)={vinit} v(xdut.vbp)={vinit} v(xdut.vbn)={vinit}
+ v(xdut.nmid)={vinit} v(xdut.tail)={vinit} v(xdut.mir)={vinit} v(xdut.gp)={vinit}
+ v(xdut.gn)={vinit} v(xdut.bout)={vinit} v(xdut.zc)={vinit}

.control
set num_threads=1

* Settling times are the last sample outside the band within a window, so a
* signal that never settles reads the whole window. Hold times count from the
* hold_en edge at 3 us, start-up times from t = 0.

* run 1: vdd ramps up in 100 ns, hold_en pulls c1 up from 0 V
tran 1n 8u uic
let n = vector(length(time))

meas tran ifinal find i(vmcp) at=2.9u
meas tran ivfinal find i(vmvc) at=2.9u
meas tran vmid find v(xdut.vmid) at=2.9u
let outside = abs(i(vmcp) - ifinal) gt (0.1*ifinal)
let window = time le 2.9u
let startup_us = 1e6*time[vecmax(outside*window*n)]

meas tran ivdd avg i(vdd) from=2u to=2.9u
meas tran vddrail find v(vdd) at=2.9u
let power_mw = -1e3*ivdd*vddrail

meas tran c1start find v(c1) at=3u
let held = v(c1) - v(xdut.vmid)
let outside = abs(held) gt 5m
let window = (time ge 3u) and (time le 4.95u)
let hold_slew_up_us = 1e6*time[vecmax(outside*window*n)] - 3
let level10 = c1start + 0.1*(vmid - c1start)
let level90 = c1start + 0.9*(vmid - c1start)
meas tran tup10 when v(c1)=$&level10 rise=1 from=3u
meas tran tup90 when v(c1)=$&level90 rise=1 from=3u
meas tran iup avg i(vsense) from=$&tup10 to=$&tup90
let hold_current_up_ua = 1e6*iup

meas tran errplus find held at=6.45u
meas tran errminus find held at=7.95u
let hold_error_mv = 1e3*max(abs(errplus), abs(errminus))

let ibias_cp_ua = 1e6*ifinal
let ibias_vco_ua = 1e6*ivfinal
let vmid_v = vmid
print startup_us ibias_cp_ua ibias_vco_ua vmid_v power_mw
print hold_slew_up_us hold_current_up_ua hold_error_mv

* run 2: vdd already up, hold_en pulls c1 down from vdd
alterparam second=1
reset
tran 1n 5u uic
let n = vector(length(time))

meas tran ifinal2 find i(vmcp) at=2.9u
let outside = abs(i(vmcp) - ifinal2) gt (0.1*ifinal2)
let window = time le 2.9u
let startup_vdd_us = 1e6*time[vecmax(outside*window*n)]

meas tran vmid2 find v(xdut.vmid) at=2.9u
meas tran c1start2 find v(c1) at=3u
let held = v(c1) - v(xdut.vmid)
let outside = abs(held) gt 5m
let window = (time ge 3u) and (time le 4.95u)
let hold_slew_dn_us = 1e6*time[vecmax(outside*window*n)] - 3
let level10 = c1start2 + 0.1*(vmid2 - c1start2)
let level90 = c1start2 + 0.9*(vmid2 - c1start2)
meas tran tdn10 when v(c1)=$&level10 fall=1 from=3u
meas tran tdn90 when v(c1)=$&level90 fall=1 from=3u
meas tran idn avg i(vsense) from=$&tdn10 to=$&tdn90
let hold_current_dn_ua = -1e6*idn
print startup_vdd_us hold_slew_dn_us hold_current_dn_ua
.endc

.end
