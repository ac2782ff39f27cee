vco_drift bench: ring frequency drift at fixed vctrl after enable

* Band 4 and band 7 (every bank switch open) run at vctrl = vmid for 1.5 us after en.
* The frequency is averaged over 100 periods from 0.3 us and over the 100 periods that
* end at 1.5 us, since a crossing read to 0.5 ps over 50 periods is already 20 ppm. The ring gets a 10 uA stand-in for the bias block (which gives 10.0 to
* 10.5 uA at the three corners) because the bias cell would double the run time.
.param bit2=1 bit1=0 bit0=0
.param vmid={0.47*vdd}

vvco vdd_vco 0 {vdd}
vctl vctrl 0 {vmid}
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
cload vco 0 16f

.options method=trap

.control
set num_threads=1
save v(vco)
setplot const
let drifts = vector(2)
let fails = 0

* band 4, then band 7
let run = 0
while run < 2
  let b0 = run
  let b1 = run
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  * A 20 ps step scattered the reading by up to 54 ppm at fast between rings of equal drift,
  * and 10 ps read 2.6 ppm on the same ring.
  tran 10p 1.5003u 0 10p

  * 100 periods from 0.3 us after en, and the 100 that end at 1.5 us after en
  let ta = 0
  let tb = 0
  let tc = 0
  let td = 0
  meas tran ta when v(vco)=0.9 rise=1 td=0.30025u
  meas tran tb when v(vco)=0.9 rise=101 td=0.30025u
  meas tran td when v(vco)=0.9 rise=last
  let period = (tb - ta)/100
  let tstart = td - 100.5*period
  meas tran tc when v(vco)=0.9 rise=1 td=$&tstart
  let count = (td - tc)/period
  if ta <= 0 or tb <= ta or count < 99.5 or count > 100.5
    let fails = fails + 1
    let drifts[run] = 1e6
  else
    let f1 = 100/(tb - ta)
    let f2 = 100/(td - tc)
    let drifts[run] = abs(1e6*(f2 - f1)/f1)
    let fmhz = f1/1e6
    set rs = "$&run"
    echo f_run{$rs}_mhz = $&fmhz
  end
  let run = run + 1
end

let d4 = drifts[0]
let d7 = drifts[1]
let worst = vecmax(drifts)
if fails > 0
  let worst = 1e6
end
echo meas_failures = $&fails
echo drift_b4_ppm = $&d4
echo drift_bopen_ppm = $&d7
echo drift_ppm = $&worst
.endc

.end
