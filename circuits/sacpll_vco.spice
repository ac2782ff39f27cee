* sacpll ring oscillator

.subckt sacpll_vco vdd vss vctrl band2 band1 band0 ibias en vco

* control current
* The floor from ibias keeps the ring running at vctrl = 0 V. xnv2i and its resistor
* add a current that is linear in vctrl from about 0.45 V up, so the gain is steady
* over 0.55 to 1.15 V. We rely on ibias rising with temperature (the bias block is a
* beta multiplier) to offset the ring slowing down when hot.
xnib ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode, long for mirror accuracy
xnfloor psum ibias vss vss sky130_fd_pr__nfet_01v8 w=18.5 l=1 ad=5.365 as=5.365 pd=37.58 ps=37.58 $ about 9x ibias, the floor
xnv2i psum vctrl vsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide so its gate-source drop barely moves with current
xrv2i vsrc vss vss sky130_fd_pr__res_high_po w=0.69 l=16.9 $ sets the gain, about 8.5 kOhm
xpsum psum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low drop, leaves headroom for xnv2i at 1.71 V

* starving bias
xpmir nbias psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 3/4 of the summed current
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1:4 with the nfet starving devices
xnpb pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of xnbias
xppb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:4 with the pfet starving devices

* ring
* Stage 1 is a nand, so en = 0 parks x1 high and the ring stops with vco high.
* Keep the starving devices narrow. With wide ones the ps and ns nodes store enough
* charge to let the ring drop into a small-swing mode well above its starved frequency
* at the fast corner with vctrl low, and vco then toggles erratically.
xps1 ps1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ narrow, so ps stores little charge
xpi1 x1 x3 ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt at its minimum length, switches early in the slew
xpen x1 en ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only holds x1 high when stopped
xni1 x1 x3 nen vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ minimum length, switches early in the slew
xnen nen en ns1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice xni1, in series with it
xns1 ns1 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ narrow, so ns stores little charge

xps2 ps2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ narrow, so ps stores little charge
xpi2 x2 x1 ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt at its minimum length, switches early in the slew
xni2 x2 x1 ns2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ minimum length, switches early in the slew
xns2 ns2 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ narrow, so ns stores little charge

xps3 ps3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ narrow, so ps stores little charge
xpi3 x3 x2 ps3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt at its minimum length, switches early in the slew
xni3 x3 x2 ns3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ minimum length, switches early in the slew
xns3 ns3 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ narrow, so ns stores little charge

* wire estimates
cwire_x1 x1 vss 5f $ wire estimate, bank routing
cwire_x2 x2 vss 5f $ wire estimate, bank routing
cwire_x3 x3 vss 2f $ wire estimate

* band decode
* nb2 = !band2, th1 = !(band1 | band0), th2 = !band1, th3 = !(band1 & band0)
xdn2 nb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xdp2 nb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xdn1a th1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xdn1b th1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xdp1a th1 band1 nor1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xdp1b nor1 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xdn2b th2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xdp2b th2 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xdn3a th3 band1 nand3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xdn3b nand3 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xdp3a th3 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xdp3b th3 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* band bank
* Band 7 has no capacitor in and band 0 has all of them. th1 to th3 add the upper
* bands' steps (xch), and nb2 adds xck plus a larger copy of the same steps (xcs)
* through com, so seven capacitors a node give eight bands with steps of 11 to 15 %
* (vco bench at typical, slow and fast, schematic). The bottom plate of an open
* capacitor floats, and its drain junction clamps the negative peak about 0.4 V
* below vss (band 7 at typical, schematic). com floats the same way in bands 4 to 7.

* bank on x1
xch1_x1 x1 hb1_x1 sky130_fd_pr__cap_mim_m3_1 w=2.44 l=2.44 $ upper bands' step
xsh1_x1 hb1_x1 th1 vss vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.3886 as=0.3886 pd=3.26 ps=3.26 $ about 10 ps with its capacitor
xch2_x1 x1 hb2_x1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ upper bands' step
xsh2_x1 hb2_x1 th2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ about 10 ps with its capacitor
xch3_x1 x1 hb3_x1 sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99 $ upper bands' step
xsh3_x1 hb3_x1 th3 vss vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ about 10 ps with its capacitor
xcs1_x1 x1 sb1_x1 sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66 $ lower bands' step, with xch1_x1
xss1_x1 sb1_x1 th1 com_x1 vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ about 10 ps with its capacitor
xcs2_x1 x1 sb2_x1 sky130_fd_pr__cap_mim_m3_1 w=3.19 l=3.19 $ lower bands' step, with xch2_x1
xss2_x1 sb2_x1 th2 com_x1 vss sky130_fd_pr__nfet_01v8 w=2.23 l=0.15 ad=0.6467 as=0.6467 pd=5.04 ps=5.04 $ about 10 ps with its capacitor
xcs3_x1 x1 sb3_x1 sky130_fd_pr__cap_mim_m3_1 w=2.77 l=2.77 $ lower bands' step, with xch3_x1
xss3_x1 sb3_x1 th3 com_x1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ about 10 ps with its capacitor
xck_x1 x1 com_x1 sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41 $ base of the lower bands
xsk_x1 com_x1 nb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drain, since com floats in the upper bands

* bank on x2
xch1_x2 x2 hb1_x2 sky130_fd_pr__cap_mim_m3_1 w=2.44 l=2.44 $ upper bands' step
xsh1_x2 hb1_x2 th1 vss vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.3886 as=0.3886 pd=3.26 ps=3.26 $ about 10 ps with its capacitor
xch2_x2 x2 hb2_x2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ upper bands' step
xsh2_x2 hb2_x2 th2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ about 10 ps with its capacitor
xch3_x2 x2 hb3_x2 sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99 $ upper bands' step
xsh3_x2 hb3_x2 th3 vss vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ about 10 ps with its capacitor
xcs1_x2 x2 sb1_x2 sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66 $ lower bands' step, with xch1_x2
xss1_x2 sb1_x2 th1 com_x2 vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ about 10 ps with its capacitor
xcs2_x2 x2 sb2_x2 sky130_fd_pr__cap_mim_m3_1 w=3.19 l=3.19 $ lower bands' step, with xch2_x2
xss2_x2 sb2_x2 th2 com_x2 vss sky130_fd_pr__nfet_01v8 w=2.23 l=0.15 ad=0.6467 as=0.6467 pd=5.04 ps=5.04 $ about 10 ps with its capacitor
xcs3_x2 x2 sb3_x2 sky130_fd_pr__cap_mim_m3_1 w=2.77 l=2.77 $ lower bands' step, with xch3_x2
xss3_x2 sb3_x2 th3 com_x2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ about 10 ps with its capacitor
xck_x2 x2 com_x2 sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41 $ base of the lower bands
xsk_x2 com_x2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drain, since com floats in the upper bands

* output buffer
xpo1 o1 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on x3
xno1 o1 x3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on x3
xpo2 vco o1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives divider and clock buffer
xno2 vco o1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives divider and clock buffer

.ends sacpll_vco
