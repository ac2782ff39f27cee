sacpll divider bench, second deck: every divided cycle counted over N = 20 to 27

* benches/divider_bench.py gives top_period from the first deck
.csparam ttop = {top_period}
.csparam vsup = {vdd}

* supplies
vdiv vdd_div 0 {vdd}
vdrv vdd_drv 0 {vdd}
vload vdd_load 0 {vdd}

* clock source, three clocks in series of which only one moves at a time
vtop top_src 0 pulse(0 {vdd} 1 50p 50p 0.2n 0.5n 1)
vover over_src top_src pulse(0 {vdd} 1 50p 50p 0.2n 0.5n 1)
vlow low_src over_src pulse(0 {vdd} 1 50p 50p 0.2n 0.5n 1)
rsrc low_src drv_in 100

* copies of the ring's two output inverters, so that vco gets the ring's drive
xndrv1 drv_mid drv_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdrv1 drv_mid drv_in vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndrv2 vco drv_mid 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdrv2 vco drv_mid vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ratio bits from the logic, N = 16 + p, stepped by the control block
vp3 p3_src 0 pwl(0 0 1 0)
vp2 p2_src 0 pwl(0 {vdd} 1 {vdd})
vp1 p1_src 0 pwl(0 0 1 0)
vp0 p0_src 0 pwl(0 0 1 0)
rp3 p3_src p3 1k
rp2 p2_src p2 1k
rp1 p1_src p1 1k
rp0 p0_src p0 1k

xdiv vdd_div 0 vco p3 p2 p1 p0 div div4 sacpll_div

* loads as in the top level
xbuf vdd_load 0 vco clk_out sacpll_buf
cclk clk_out 0 0.5p
cwire_vco vco 0 10f

* the detector's div input buffer, as in sacpll_pfd
xndet det_mid div 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdet det_mid div vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xndet2 det_out det_mid 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xpdet2 det_out det_mid vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=9.58 ps=9.58
cwire_div div 0 20f

* wire to the logic and the counter's clock pin (estimate)
cwire_div4 div4 0 10f

.options method=trap

.control
set num_threads=1
save v(vco) v(div) v(vdd_div) i(vdiv)
setplot const
let fails = 0
let counted = 2
let settle = 1e-9
let edge = 50e-12
let nwin = 17
let wstart = vector(17)
let wend = vector(17)
let wn = vector(17)
let wseg = vector(17)
let tin = vector(3)

* Windows: N = 20 to 27 at the top speed and the same at 1.2 times it in the first run,
* then N = 27 at 0.2 GHz in the second, which gets a longer step limit. The cycle in which the
* bits change is mixed, and each cell swallows by its old bit or its new one, so it
* lasts at most 17 + (p_old | p_new) input cycles. A window holds that, 2 ns for the
* settling and the divider's delay, and the counted cycles. A run starts from the
* divider's DC state, taken as p_old = 15.
let tin[0] = ttop
let tin[1] = ttop/1.2
let tin[2] = 5e-9
let segstart = vector(3)
let pulses = vector(3)
let runstop = vector(2)
let t = 0.3e-9
let k = 0
let pold = 15
let seg = 0
while seg < 3
  let period = tin[seg]
  let n = 20
  if seg = 2
    let n = 27
    let runstop[0] = t
    let t = 0.3e-9
    let pold = 15
  end
  let segstart[seg] = t
  while n < 28
    let p = n - 16
    let bound = 17
    let weight = 1
    while weight < 16
      let either = floor(p/weight) - 2*floor(p/(2*weight))
      let before = floor(pold/weight) - 2*floor(pold/(2*weight))
      if before > either
        let either = before
      end
      let bound = bound + weight*either
      let weight = 2*weight
    end
    let wstart[k] = t
    let wn[k] = n
    let wseg[k] = seg
    let t = t + (ceil(2e-9/period) + bound + counted*n)*period
    let wend[k] = t
    let pold = p
    let k = k + 1
    let n = n + 1
  end
  let pulses[seg] = floor((t - segstart[seg])/period + 0.5)
  let seg = seg + 1
end
let runstop[1] = t

let worst = vector(3)
let cycles = vector(3)
let residue = vector(3)
let fin = vector(3)
let seg = 0
while seg < 3
  let worst[seg] = 0
  let cycles[seg] = 0
  let residue[seg] = 0
  let fin[seg] = 0
  let seg = seg + 1
end
let edges = vector(3)

let run = 0
while run < 2
  let tstop = runstop[run]

  * clocks, each parked past the end of the run it has no part in
  let seg = 0
  while seg < 3
    let period = tin[seg]
    let high = period/2 - edge
    let start = segstart[seg]
    let count = pulses[seg]
    if (seg = 2 and run = 0) or (seg < 2 and run = 1)
      let start = 1
      let count = 1
    end
    if seg = 0
      alter @vtop[pulse] = [ 0 $&vsup $&start $&edge $&edge $&high $&period $&count ]
    end
    if seg = 1
      alter @vover[pulse] = [ 0 $&vsup $&start $&edge $&edge $&high $&period $&count ]
    end
    if seg = 2
      alter @vlow[pulse] = [ 0 $&vsup $&start $&edge $&edge $&high $&period $&count ]
    end
    let seg = seg + 1
  end

  * ratio bits, changed at each window's start with 100 ps edges
  let kfirst = 0
  let klast = 16
  if run = 1
    let kfirst = 16
    let klast = 17
  end
  let weight = 1
  while weight < 16
    let levels = vector(4*(klast - kfirst))
    let p = wn[kfirst] - 16
    let level = vsup*(floor(p/weight) - 2*floor(p/(2*weight)))
    let levels[0] = 0
    let levels[1] = level
    let slot = 2
    let k = kfirst + 1
    while k < klast
      let p = wn[k] - 16
      let levels[slot] = wstart[k]
      let levels[slot+1] = level
      let level = vsup*(floor(p/weight) - 2*floor(p/(2*weight)))
      let levels[slot+2] = wstart[k] + 100e-12
      let levels[slot+3] = level
      let slot = slot + 4
      let k = k + 1
    end
    let levels[slot] = tstop + 1e-9
    let levels[slot+1] = level
    if weight = 1
      alter @vp0[pwl] = levels
    end
    if weight = 2
      alter @vp1[pwl] = levels
    end
    if weight = 4
      alter @vp2[pwl] = levels
    end
    if weight = 8
      alter @vp3[pwl] = levels
    end
    let weight = 2*weight
  end

  if run = 0
    tran 20p $&tstop 0 20p
  else
    tran 100p $&tstop 0 100p
  end

  * Each counted cycle is its length in input periods, rounded. Counting input edges
  * between the divided edges would flip by one wherever the divider's delay sits near
  * a whole input period, so the rounding residue is printed instead, and a residue
  * over a quarter period fails the run. A window with too few divided edges fails it.
  let half = vsup/2
  let above = v(div) gt half
  let points = length(above)
  let rises = (above[1,points-1] - above[0,points-2]) gt 0.5
  let stamp = time[1,points-1]
  let k = kfirst
  while k < klast
    let n = wn[k]
    let seg = wseg[k]
    set sname = top
    if seg = 1
      set sname = over
    end
    if seg = 2
      set sname = low
    end
    set nname = "$&n"
    let tfrom = wstart[k] + settle
    let tuntil = wend[k]
    let inside = (stamp gt tfrom)*(stamp le tuntil)
    let found = floor(mean(rises*inside)*(points - 1) + 0.5)
    let edges[0] = 0
    let edges[1] = 0
    let edges[2] = 0
    if found > counted
      let j = 0
      while j <= counted
        let nth = j + 1
        let te = 0
        meas tran te when v(div)=$&half rise=$&nth td=$&tfrom
        let edges[j] = te
        let j = j + 1
      end
    end
    if edges[counted] <= tfrom or edges[counted] > tuntil
      let fails = fails + 1
      let worst[seg] = 99
      echo edges_found_{$sname}_n{$nname} = $&found
    else
      let tfirst = edges[0]
      let ti1 = 0
      let ti2 = 0
      meas tran ti1 when v(vco)=$&half rise=1 td=$&tfirst
      meas tran ti2 when v(vco)=$&half rise=21 td=$&tfirst
      let tper = (ti2 - ti1)/20
      if ti1 <= 0 or ti2 <= ti1
        let fails = fails + 1
        let tper = 1
      end
      let fin[seg] = 1e-9/tper
      let j = 0
      while j < counted
        let ratio = (edges[j+1] - edges[j])/tper
        let tally = floor(ratio + 0.5)
        let miss = abs(tally - n)
        let off = abs(ratio - tally)
        if off > 0.25
          let fails = fails + 1
          let miss = 99
        end
        if miss > worst[seg]
          let worst[seg] = miss
        end
        if off > residue[seg]
          let residue[seg] = off
        end
        let cycles[seg] = cycles[seg] + 1
        let cyc = j + 1
        set cname = "$&cyc"
        echo count_{$sname}_n{$nname}_{$cname} = $&tally
        let j = j + 1
      end
    end

    * divider power at the top speed, N = 25
    if seg = 0 and n = 25
      let idiv = 0
      meas tran idiv avg i(vdiv) from=$&tfrom to=$&tuntil
      let div_power_mw = -1e3*idiv*vsup
      echo div_power_mw = $&div_power_mw
    end
    let k = k + 1
  end
  let run = run + 1
end

* a failed measurement fails every row
if fails > 0
  let worst[0] = 99
  let worst[1] = 99
  let worst[2] = 99
end
let e0 = worst[0]
let e1 = worst[1]
let e2 = worst[2]
let c0 = cycles[0]
let c1 = cycles[1]
let c2 = cycles[2]
let r0 = residue[0]
let r1 = residue[1]
let r2 = residue[2]
let f0 = fin[0]
let f1 = fin[1]
let f2 = fin[2]
echo meas_failures = $&fails
echo f_in_top_ghz = $&f0
echo f_in_over_ghz = $&f1
echo f_in_low_ghz = $&f2
echo cycles_top = $&c0
echo cycles_over = $&c1
echo cycles_low = $&c2
echo residue_top = $&r0
echo residue_over = $&r1
echo residue_low = $&r2
echo count_error_top = $&e0
echo count_error_over = $&e1
echo count_error_low = $&e2
.endc

.end
