vco bench: tuning curves of every band with the bias block, gain, reach and overlap

* Each band gets one transient with vctrl stepped through nine points (0.3, 0.5, 0.55,
* 0.7, vmid, 1.0, 1.15, 1.2 V and vdd). The frequency is taken over five periods at the
* end of each window. tp bounds the band's period at 0.3 and 0.5 V over the corners and
* crossings, where slow transistors at -40 C are the slowest (the control transistor is
* still off at 0.5 V there).
.param bit2=0 bit1=0 bit0=0
.param tp=2.7n
.param vmid={0.47*vdd}
.param tw0={3n+6.5*tp} tw={1.5n+6.5*tp}

* supplies, the ring on its own so that its power can be read
vvco vdd_vco 0 {vdd}
vbias vdd_bias 0 {vdd}

* control voltage
vctl vctl_src 0 pwl(0 0.3 {tw0} 0.3 {tw0+20p} 0.5
+ {tw0+tw} 0.5 {tw0+tw+20p} 0.55 {tw0+2*tw} 0.55 {tw0+2*tw+20p} 0.7
+ {tw0+3*tw} 0.7 {tw0+3*tw+20p} {vmid} {tw0+4*tw} {vmid} {tw0+4*tw+20p} 1.0
+ {tw0+5*tw} 1.0 {tw0+5*tw+20p} 1.15 {tw0+6*tw} 1.15 {tw0+6*tw+20p} 1.2
+ {tw0+7*tw} 1.2 {tw0+7*tw+20p} {vdd})
rctl vctl_src vctrl 1k

* bias block, hold off, pump input loaded as in the loop
xbias vdd_bias 0 0 0 c1 ibias_cp ibias sacpll_bias
vc1 c1 0 {vmid}
xlcp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable and band bits
ven en_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
ren en_src en 1k
vb2 b2_src 0 {bit2*vdd}
vb1 b1_src 0 {bit1*vdd}
vb0 b0_src 0 {bit0*vdd}
rb2 b2_src band2 1k
rb1 b1_src band1 1k
rb0 b0_src band0 1k

xvco vdd_vco 0 vctrl band2 band1 band0 ibias en vco sacpll_vco

* Divider and clock buffer inputs with the top-level wire, as one capacitor. The ring's
* x3 sees them only through its output inverters, and the divider's edges would cost
* most of this bench's time (vco_top runs the divider).
cload vco 0 16f

.options method=trap

.control
set num_threads=1
setplot const
let npts = 9
let volts = vector(9)
let curves = vector(72)
let fails = 0

* band loop
let band = 0
while band < 8
  let b2 = floor(band/4)
  let b1 = floor(band/2) - 2*b2
  let b0 = band - 2*floor(band/2)
  * Band 0 at 0.3 V runs at 0.34 GHz with fast transistors at -40 C, 1.89 V and
  * resistors high, so the longest period taken is 3.3 ns.
  let tpb = 3.3e-9/(1.1^band)
  let tstep = tpb/100
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  alterparam tp = $&tpb
  reset
  let tw0 = 3e-9 + 6.5*tpb
  let tw = 1.5e-9 + 6.5*tpb
  let tstop = tw0 + 8*tw
  tran $&tstep $&tstop 0 $&tstep

  * five periods at the end of each window; a miss counts as a failure
  let point = 0
  while point < npts
    let tend = tw0 + point*tw
    let tbeg = tend - 6*tpb
    let ta = 0
    let tb = 0
    meas tran ta when v(vco)=0.9 rise=1 td=$&tbeg
    meas tran tb when v(vco)=0.9 rise=6 td=$&tbeg
    if tb > tend or ta <= 0 or tb <= ta
      let fails = fails + 1
    end
    let vpoint = 0
    meas tran vpoint find v(vctrl) at=$&tb
    let volts[point] = vpoint
    let slot = 8*point + band
    let curves[slot] = 5/(tb - ta)/1e9
    let point = point + 1
  end

  * ring power at vmid
  let tmid0 = tw0 + 3*tw
  let tmid1 = tw0 + 4*tw
  let ivco = 0
  let vsupply = 0
  meas tran ivco avg i(vvco) from=$&tmid0 to=$&tmid1
  meas tran vsupply avg v(vdd_vco) from=$&tmid0 to=$&tmid1
  let pwr = -ivco*vsupply*1e3
  set bs = "$&band"
  echo pwr_b{$bs}_mw = $&pwr
  let band = band + 1
end

* curves, then the figures of each band
let point = 0
while point < npts
  set ps = "$&point"
  let vp = volts[point]
  echo vctrl_p{$ps}_v = $&vp
  let point = point + 1
end
let flo = vector(8)
let fhi = vector(8)
let fmid = vector(8)
let band = 0
while band < 8
  set bs = "$&band"
  let point = 0
  while point < npts
    set ps = "$&point"
    let slot = 8*point + band
    let fp = curves[slot]
    echo f_b{$bs}_p{$ps}_ghz = $&fp
    let point = point + 1
  end
  let slot = 8 + band
  let f05 = curves[slot]
  let slot = 16 + band
  let lo = curves[slot]
  let slot = 32 + band
  let mid = curves[slot]
  let slot = 48 + band
  let hi = curves[slot]
  let slot = 56 + band
  let f12 = curves[slot]
  let kv = (hi - lo)/0.6*1e3
  let reach = 100*(hi/mid - 1)
  let reachdn = 100*(1 - lo/mid)
  if reachdn < reach
    let reach = reachdn
  end
  let flo[band] = f05
  let fhi[band] = f12
  let fmid[band] = mid
  echo f_b{$bs}_lo_ghz = $&lo
  echo f_b{$bs}_mid_ghz = $&mid
  echo f_b{$bs}_hi_ghz = $&hi
  echo kvco_b{$bs}_mhz_v = $&kv
  echo reach_b{$bs}_pct = $&reach
  let band = band + 1
end

* coverage, steps and the least overlap of neighbours, over 0.5 to 1.2 V
let fl = vecmin(flo)
let fh = vecmax(fhi)
let ov = 100
let stepmax = 0
let band = 0
while band < 7
  set bs = "$&band"
  let overlap = fhi[band] - flo[band+1]
  let narrow = fhi[band] - flo[band]
  let upper = fhi[band+1] - flo[band+1]
  if upper < narrow
    let narrow = upper
  end
  let share = 100*overlap/narrow
  if share < ov
    let ov = share
  end
  let bandstep = 100*(fmid[band+1]/fmid[band] - 1)
  echo step_b{$bs}_pct = $&bandstep
  if bandstep > stepmax
    let stepmax = bandstep
  end
  let band = band + 1
end

* a missed measurement fails every row
if fails > 0
  let fl = 99
  let fh = 0
  let ov = -100
end
echo meas_failures = $&fails
echo f_low_ghz = $&fl
echo f_high_ghz = $&fh
echo overlap_pct = $&ov
echo step_max_pct = $&stepmax
.endc

.end
