pump bench: up/down current match over the output range

* supply, bias and drives
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vup up_s 0 {vdd}
vupb upb_s 0 0
vdn dn_s 0 0
vdnb dnb_s 0 {vdd}
rup up_s up 100
rupb upb_s upb 100
rdn dn_s dn 100
rdnb dnb_s dnb 100

* trim code 30 to start; alter moves it
vt6 t6_s 0 0
vt5 t5_s 0 0
vt4 t4_s 0 {vdd}
vt3 t3_s 0 {vdd}
vt2 t2_s 0 {vdd}
vt1 t1_s 0 {vdd}
vt0 t0_s 0 0
rt6 t6_s trim6 1k
rt5 t5_s trim5 1k
rt4 t4_s trim4 1k
rt3 t3_s trim3 1k
rt2 t2_s trim2 1k
rt1 t1_s trim1 1k
rt0 t0_s trim0 1k

* pump into its filter; a source holds cp so that the pump's current can be read
.include $ROOT/circuits/sacpll_lf.spice
xpump vdd 0 up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias cp sacpll_cp
xfilter cp c1 vctrl 0 sacpll_lf
vcp cp 0 0.846

.control
set num_threads=1
set worst = 0
set idle_worst = 0
set complete = 1

* the logic high level is the supply, read back from the source
op
let high = v(vdd)
set high = $&high

foreach code 16 30 127
  * trim bits from the code
  let rest = $code
  foreach bit 6 5 4 3 2 1 0
    let weight = 2^$bit
    if rest ge weight
      alter vt$bit dc = $high
      let rest = rest - weight
    else
      alter vt$bit dc = 0
    end
  end

  * up branch on, down branch idle
  alter vup dc = $high
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $high
  alter vcp dc = 0.846
  op
  let iup_ua = i(vcp) * 1e6
  set iup_ua = $&iup_ua
  dc vcp 0.5 1.2 0.05
  let iup = i(vcp)
  let idle_up = abs(v(xpump.idle) - v(cp)) * 1e3
  let tail_up = v(xpump.buf_tail) * 1e3
  set up_plot = $curplot

  * down branch on, up branch idle
  alter vup dc = 0
  alter vupb dc = $high
  alter vdn dc = $high
  alter vdnb dc = 0
  alter vcp dc = 0.846
  op
  let idn_ua = -i(vcp) * 1e6
  set idn_ua = $&idn_ua
  dc vcp 0.5 1.2 0.05
  let idn = -i(vcp)
  let idle_dn = abs(v(xpump.idle) - v(cp)) * 1e3

  * worst mismatch over the sweep, in percent of the mean
  let iup = {$up_plot}.iup
  let idle_up = {$up_plot}.idle_up
  let tail_up = {$up_plot}.tail_up
  if length(iup) = 15 and length(idn) = 15 and length(idle_up) = 15 and length(idle_dn) = 15 and length(tail_up) = 15
    let mismatch = vecmax(abs(200 * (iup - idn) / (iup + idn)))
    echo "mismatch{$code}_pct = $&mismatch"
    echo "iup{$code}_ua = $iup_ua"
    echo "idn{$code}_ua = $idn_ua"
    let worst = $worst
    if mismatch > worst
      set worst = $&mismatch
    end

    * idle against cp with one branch on, either branch
    let idle_up_mv = vecmax(idle_up)
    let idle_dn_mv = vecmax(idle_dn)
    let tail_mv = tail_up[0]
    echo "idle_up{$code}_mv = $&idle_up_mv"
    echo "idle_dn{$code}_mv = $&idle_dn_mv"
    echo "buf_tail{$code}_mv = $&tail_mv"
    let idle_worst = $idle_worst
    if idle_up_mv > idle_worst
      let idle_worst = idle_up_mv
    end
    if idle_dn_mv > idle_worst
      let idle_worst = idle_dn_mv
    end
    set idle_worst = $&idle_worst
  else
    echo "sweep at code $code is incomplete"
    set complete = 0
  end
  if $code = 30
    echo "icp30_ua = $iup_ua"
  end
end

* a short sweep gives no figure, so the row fails rather than passing on part of the range
if $complete = 1
  echo "mismatch_pct = $worst"
  echo "idle_offset_mv = $idle_worst"
end
.endc
.end
