vco bench: band frequencies, gain and overlap

* Each band gets one transient, with vctrl stepped through 0.5, 0.55, 0.846, 1.15
* and 1.2 V. A window holds one step and the frequency is taken over five periods at
* its end. tp bounds the band's slowest period, at 0.5 V and the slow corner.
.param bit2=0 bit1=0 bit0=0
.param tp=2.4n
.param tw0={3n+6.5*tp} tw={1.5n+6.5*tp}

* supplies, the ring on its own so that its power can be read
vvco vdd_vco 0 {vdd}
vload vdd 0 {vdd}

* control voltage
vctl vctl_src 0 pwl(0 0.5 {tw0} 0.5 {tw0+20p} 0.55 {tw0+tw} 0.55 {tw0+tw+20p} 0.846
+ {tw0+2*tw} 0.846 {tw0+2*tw+20p} 1.15 {tw0+3*tw} 1.15 {tw0+3*tw+20p} 1.2)
rctl vctl_src vctrl 1k

* bias block stand-in
ibias vdd_vco ibias 10u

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

* loads: divider at N = 25, clock buffer into 0.5 pF, top-level wire estimate
vp3 p3 0 {vdd}
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 {vdd}
xdiv vdd 0 vco p3 p2 p1 p0 div div4 sacpll_div
xbuf vdd 0 vco clk_out sacpll_buf
cclk clk_out 0 0.5p
cwire_vco vco 0 10f

.options method=trap

.control
set num_threads=1
setplot const
let flo = vector(8)
let fhi = vector(8)
let fails = 0

* band loop
let band = 0
while band < 8
  let b2 = floor(band/4)
  let b1 = floor(band/2) - 2*b2
  let b0 = band - 2*floor(band/2)
  let tpb = 2.4e-9/(1.14^band)
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  alterparam tp = $&tpb
  reset
  let tw0 = 3e-9 + 6.5*tpb
  let tw = 1.5e-9 + 6.5*tpb
  let tstop = tw0 + 4*tw
  tran 9p $&tstop 0 9p

  * five periods at the end of each window; a miss counts as a failure
  let f = vector(5)
  let step = 0
  while step < 5
    let tend = tw0 + step*tw
    let tbeg = tend - 6*tpb
    let ta = 0
    let tb = 0
    meas tran ta when v(vco)=0.9 rise=1 td=$&tbeg
    meas tran tb when v(vco)=0.9 rise=6 td=$&tbeg
    if tb > tend or ta <= 0
      let fails = fails + 1
    end
    let f[step] = 5/(tb - ta)/1e9
    let step = step + 1
  end

  * ring power at vmid
  let tmid0 = tw0 + tw
  let tmid1 = tw0 + 2*tw
  let ivco = 0
  let vsupply = 0
  meas tran ivco avg i(vvco) from=$&tmid0 to=$&tmid1
  meas tran vsupply avg v(vdd_vco) from=$&tmid0 to=$&tmid1
  if vsupply <= 0
    let fails = fails + 1
  end
  let pwr = -ivco*vsupply*1e3

  let flo[band] = f[0]
  let fhi[band] = f[4]
  let lo = f[1]
  let mid = f[2]
  let hi = f[3]
  let kv = (f[3] - f[1])/0.6*1e3
  set bs = "$&band"
  echo f_b{$bs}_lo_ghz = $&lo
  echo f_b{$bs}_mid_ghz = $&mid
  echo f_b{$bs}_hi_ghz = $&hi
  echo kvco_b{$bs}_mhz_v = $&kv
  echo pwr_b{$bs}_mw = $&pwr
  let band = band + 1
end

* coverage and the least overlap of neighbours, over 0.5 to 1.2 V
setplot const
let fl = vecmin(flo)
let fh = vecmax(fhi)
let ov = 100
let band = 0
while band < 7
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
.endc

.end
