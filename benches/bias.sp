* sacpll_bias testbench: start-up, bias currents, vmid and the c1 hold

* The first run ramps vdd from 0 V with every node at 0 V. The second starts
* with vdd up, the filter at vdd, and the cell's nodes where power-down leaves
* them, as if pd had just fallen: pbias at vdd, nbias and su at 0 V, vmid at
* vdd and the hold buffer off. The bias core then carries no current, and only
* the start-up can wake it.
.param second=0
.param vhigh={second*vdd}

* supply and controls
vdd vdd 0 pwl(0 {vhigh} 100n {vdd})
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
.ic v(c1pin)={vhigh} v(c1)={vhigh} v(cp)={vhigh} v(vctrl)={vhigh}
+ v(ibias_cp)=0 v(dcp)=0 v(ibias_vco)=0 v(dvc)=0
+ v(xdut.pbias)={vhigh} v(xdut.nbias)=0 v(xdut.nsrc)=0 v(xdut.su)=0
+ v(xdut.pdb)=0 v(xdut.vmid)={vhigh} v(xdut.vlo)={vhigh}
+ v(xdut.nd)=0 v(xdut.hold_onb)={vhigh} v(xdut.hold_on)=0
+ v(xdut.nh)=0 v(xdut.pline)={vhigh} v(xdut.vbp)={vhigh} v(xdut.vbn)=0
+ v(xdut.nmid)=0 v(xdut.tail)=0 v(xdut.mir)={vhigh} v(xdut.gp)={vhigh}
+ v(xdut.gn)=0 v(xdut.bout)={vhigh} v(xdut.zc)={vhigh}
+ v(xdut.pgate)={vhigh} v(xdut.pr1)={vhigh} v(xdut.pr2)={vhigh} v(xdut.pr3)={vhigh}
+ v(xdut.pr4)={vhigh} v(xdut.pr5)={vhigh} v(xdut.tmr)=0 v(xdut.byp)={vhigh} v(xdut.bypb)=0

* Steers the reference operating point to the started state. Only the
* operating point reads it, because both runs start with uic.
.nodeset v(xdut.nbias)=0.5 v(xdut.pbias)={vdd-0.8}

.control
set num_threads=1

* Start-up times run from t = 0 until ibias enters and stays within 20 % of
* the started current. ibias moves from 7.1 uA (slow at -40 C) to 14.6 uA
* (fast at 125 C and 1.71 V), too far from the typical 9.96 uA for one fixed
* value, so each run takes its reference from the started operating point at
* its own corner.
* A reference under 1 uA means that the operating point found the dead state
* too, and then every sample counts as outside.
* Settling times are the last sample outside the band within a window, so a
* signal that never settles reads the whole window. Hold times count from the
* hold_en edge at 3 us. The hold currents are measured only when c1 has passed
* 90 % of its swing. Otherwise their measures would fail and void the whole
* run, start-up figures included, and the missing figure fails its row.

* reference: the started operating point with vdd up
alterparam second=1
reset
op
let iref = i(vmcp)
let ibias_ref_ua = 1e6*iref
print ibias_ref_ua
set iref_started = "$&iref"
alterparam second=0
reset

* run 1: vdd ramps up in 100 ns, hold_en pulls c1 up from 0 V
tran 1n 8u uic
let n = vector(length(time))
let iref = $iref_started
let dead = iref lt 1u

meas tran ifinal find i(vmcp) at=2.9u
meas tran ivfinal find i(vmvc) at=2.9u
meas tran vmid find v(xdut.vmid) at=2.9u
let outside = (abs(i(vmcp) - iref) gt (0.2*iref)) or dead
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
let crossed = vecmax((time ge 3u) and (v(c1) gt level90))
if crossed > 0
  meas tran tup10 when v(c1)=$&level10 rise=1 from=3u
  meas tran tup90 when v(c1)=$&level90 rise=1 from=3u
  meas tran iup avg i(vsense) from=$&tup10 to=$&tup90
  let hold_current_up_ua = 1e6*iup
  print hold_current_up_ua
end

meas tran errplus find held at=6.45u
meas tran errminus find held at=7.95u
let hold_error_mv = 1e3*max(abs(errplus), abs(errminus))

let ibias_cp_ua = 1e6*ifinal
let ibias_vco_ua = 1e6*ivfinal
let vmid_v = vmid
print startup_us ibias_cp_ua ibias_vco_ua vmid_v power_mw
print hold_slew_up_us hold_error_mv

* run 2: vdd already up, bias dead, hold_en pulls c1 down from vdd
alterparam second=1
reset
tran 1n 5u uic
let n = vector(length(time))
let iref = $iref_started
let dead = iref lt 1u

meas tran ifinal2 find i(vmcp) at=2.9u
let outside = (abs(i(vmcp) - iref) gt (0.2*iref)) or dead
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
let crossed = vecmax((time ge 3u) and (v(c1) lt level90))
if crossed > 0
  meas tran tdn10 when v(c1)=$&level10 fall=1 from=3u
  meas tran tdn90 when v(c1)=$&level90 fall=1 from=3u
  meas tran idn avg i(vsense) from=$&tdn10 to=$&tdn90
  let hold_current_dn_ua = -1e6*idn
  print hold_current_dn_ua
end
print startup_vdd_us hold_slew_dn_us
.endc

.end
