vco_top bench: divider count at the ring's top frequency

* Band 7 with vctrl at vdd is the fastest the ring can run. The divider is set to N = 25,
* then N = 20, and the ring's rising edges are counted over two divided cycles after
* the first. The run length assumes a top period under 0.85 ns. The ring gets a 10 uA
* stand-in for the bias block (which gives 10.0 to 10.5 uA at the three corners), since
* the divider already makes this the bench's slowest deck.
.param bit3=1 bit2=0 bit1=0 bit0=1

* supplies
vvco vdd_vco 0 {vdd}
vload vdd 0 {vdd}
vctl vctrl 0 {vdd}

ibias vdd_vco ibias 10u

* enable, band 7
ven en_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
ren en_src en 1k
vband band_src 0 {vdd}
rb2 band_src band2 1k
rb1 band_src band1 1k
rb0 band_src band0 1k

xvco vdd_vco 0 vctrl band2 band1 band0 ibias en vco sacpll_vco

* divider and clock buffer as in the loop
vp3 p3 0 {bit3*vdd}
vp2 p2 0 {bit2*vdd}
vp1 p1 0 {bit1*vdd}
vp0 p0 0 {bit0*vdd}
xdiv vdd 0 vco p3 p2 p1 p0 div div4 sacpll_div
xbuf vdd 0 vco clk_out sacpll_buf
cclk clk_out 0 0.5p
cwire_vco vco 0 10f

.options method=trap

.control
set num_threads=1
save v(vco) v(div)
setplot const
let errors = vector(2)
let fails = 0
let ftop = 0

* N = 25 (p = 1001), then N = 20 (p = 0100)
let run = 0
while run < 2
  if run = 0
    let nset = 25
    alterparam bit3 = 1
    alterparam bit2 = 0
    alterparam bit0 = 1
  else
    let nset = 20
    alterparam bit3 = 0
    alterparam bit2 = 1
    alterparam bit0 = 0
  end
  reset
  let tstop = 3e-9 + 4.5*nset*0.85e-9
  tran 8p $&tstop 0 8p

  * ring rises between the 2nd and the 4th divided rise
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(div)=0.9 rise=2
  meas tran t2 when v(div)=0.9 rise=4
  let above = v(vco) gt 0.9
  let points = length(above)
  let now = above[1,points-1]
  let before = above[0,points-2]
  let stamp = time[1,points-1]
  let rises = (now - before) gt 0.5
  let inside = (stamp gt t1) * (stamp le t2)
  let count = floor(mean(rises*inside)*(points - 1) + 0.5)
  if t1 <= 0 or t2 <= t1
    let fails = fails + 1
    let errors[run] = 99
  else
    let errors[run] = abs(count/2 - nset)
  end
  set ns = "$&nset"
  let cycles = count/2
  echo ring_cycles_n{$ns} = $&cycles

  * top frequency from the ring's own edges over the same window
  if run = 0
    let ta = 0
    let tb = 0
    meas tran ta when v(vco)=0.9 rise=1 td=$&t1
    meas tran tb when v(vco)=0.9 rise=51 td=$&t1
    let ftop = 50/(tb - ta)/1e9
  end
  let run = run + 1
end

let errmax = vecmax(errors)
let e25 = errors[0]
let e20 = errors[1]
echo meas_failures = $&fails
echo div_top_error_n25 = $&e25
echo div_top_error_n20 = $&e20
echo div_top_error = $&errmax
echo f_top_ghz = $&ftop
.endc

.end
