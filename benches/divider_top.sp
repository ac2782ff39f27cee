sacpll divider bench, first deck: the ring's top speed

* supplies
vdd vdd_ring 0 {vdd}

* bias block, hold off, pump input loaded as in the loop
xbias vdd_ring 0 0 0 c1 ibias_cp ibias_out sacpll_bias
vc1 c1 0 {0.47*vdd}
xlcp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsib ibias_out ibias 0

* ring at its top speed, band 7 and vctrl at vdd
vctl vctl_src 0 {vdd}
rctl vctl_src vctrl 1k
vband band_src 0 {vdd}
rb2 band_src band2 1k
rb1 band_src band1 1k
rb0 band_src band0 1k
ven en_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
ren en_src en 1k
xvco vdd_ring 0 vctrl band2 band1 band0 ibias en ring_out sacpll_vco

* Divider and clock buffer inputs with the top-level wire, as one capacitor, as in the
* vco bench. The ring's x3 sees them only through its output inverters.
cring_out ring_out 0 16f

.options method=trap

.control
set num_threads=1
save v(ring_out) v(vdd_ring) i(vsib)
tran 10p 15n
let vsup = mean(v(vdd_ring))
let half = vsup/2
meas tran ta when v(ring_out)=$&half rise=8
meas tran tb when v(ring_out)=$&half rise=18
let ttop = (tb - ta)/10
let ftop = 1e-9/ttop
meas tran ibias_ua avg i(vsib) from=$&ta to=$&tb
let ibias_ua = 1e6*ibias_ua
echo f_top_ghz = $&ftop
echo ring_ibias_ua = $&ibias_ua
.endc

.end
