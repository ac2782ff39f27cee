* sacpll ring oscillator

.subckt sacpll_vco vdd vss vctrl band2 band1 band0 ibias en vco

* control current
* Three currents sum at psum. xnv2i and its resistor give the slope in vctrl. The floor
* keeps the ring running at vctrl = 0 V and comes mostly from vdd through xnf2 and a
* resistor of the same kind, so it follows the resistor corner as the slope does and
* the gain holds its share across corners. The smaller part from ibias rises with
* temperature and keeps the upper bands, which are the least starved, from slowing
* down when hot.
xnib ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode, long for mirror accuracy
xnfloor psum ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 5x ibias
xnv2i psum vctrl vsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide so its gate-source drop barely moves with current
xrv2i vsrc vss vss sky130_fd_pr__res_high_po w=0.69 l=16.9 $ sets the gain, about 8.5 kOhm
xnf2 psum vdd vfl vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ floor from vdd, same type as xnv2i
xrf vfl vss vss sky130_fd_pr__res_high_po w=0.69 l=40 $ about 20 kOhm, near 60 uA of floor
xpsum psum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low drop, leaves headroom for xnv2i at 1.71 V

* starving bias
xpmir nbias psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.6 of the summed current
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:4 with the nfet starving devices, same length
xnpb pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xnbias
xppb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:4 with the pfet starving devices, same length

* ring
* Stage 1 is a nand, so en = 0 parks x1 high and the ring stops with vco high.
* The starving devices run at short length and a wide W/L, so they stay in saturation
* and the stage current sets the delay. Narrow long ones sat in triode, about 0.2 V across,
* and acted as resistors, which halved the gain when hot. Check full swing at vctrl 0 V
* and at vdd after any change here, because wide starving drains once let the ring drop
* into a small-swing mode at the fast corner.
xps1 ps1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ saturated at the stage current
xpi1 x1 x3 ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt at its minimum length, switches early in the slew
xpen x1 en ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only holds x1 high when stopped
xni1 x1 x3 nen vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ minimum length, switches early in the slew
xnen nen en ns1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice xni1, in series with it
xns1 ns1 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ saturated at the stage current

xps2 ps2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ saturated at the stage current
xpi2 x2 x1 ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt at its minimum length, switches early in the slew
xni2 x2 x1 ns2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ minimum length, switches early in the slew
xns2 ns2 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ saturated at the stage current

xps3 ps3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ saturated at the stage current
xpi3 x3 x2 ps3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt at its minimum length, switches early in the slew
xni3 x3 x2 ns3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ minimum length, switches early in the slew
xns3 ns3 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ saturated at the stage current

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
* through com, so seven capacitors a node give eight bands with steps of 7 to 13 %.
* Each open bottom plate, and com in bands 4 to 7, is tied to its ring node by a
* minimum PMOS gated like its switch (xb*). Left floating, a plate was charged through
* its switch's junction over microseconds and the ring crept by 0.1 %. With the PMOS
* the plate follows the node above |Vtp| and is lifted capacitively below it, so it
* never goes under vss and needs no bias of its own.

* bank on x1
xch1_x1 x1 hb1_x1 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 $ upper bands' step
xsh1_x1 hb1_x1 th1 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ about 10 ps with its capacitor
xch2_x1 x1 hb2_x1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ upper bands' step
xsh2_x1 hb2_x1 th2 vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ about 10 ps with its capacitor
xch3_x1 x1 hb3_x1 sky130_fd_pr__cap_mim_m3_1 w=1.63 l=1.63 $ upper bands' step
xsh3_x1 hb3_x1 th3 vss vss sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8 $ about 10 ps with its capacitor
xcs1_x1 x1 sb1_x1 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ lower bands' step, with xch1_x1
xss1_x1 sb1_x1 th1 com_x1 vss sky130_fd_pr__nfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ about 10 ps with its capacitor
xcs2_x1 x1 sb2_x1 sky130_fd_pr__cap_mim_m3_1 w=2.61 l=2.61 $ lower bands' step, with xch2_x1
xss2_x1 sb2_x1 th2 com_x1 vss sky130_fd_pr__nfet_01v8 w=1.49 l=0.15 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ about 10 ps with its capacitor
xcs3_x1 x1 sb3_x1 sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27 $ lower bands' step, with xch3_x1
xss3_x1 sb3_x1 th3 com_x1 vss sky130_fd_pr__nfet_01v8 w=1.14 l=0.15 ad=0.3306 as=0.3306 pd=2.86 ps=2.86 $ about 10 ps with its capacitor
xck_x1 x1 com_x1 sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 $ base of the lower bands
xsk_x1 com_x1 nb2 vss vss sky130_fd_pr__nfet_01v8 w=2.68 l=0.15 ad=0.7772 as=0.7772 pd=5.94 ps=5.94 $ small drain, since com floats in the upper bands
xbh1_x1 x1 th1 hb1_x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate follows x1 while open
xbh2_x1 x1 th2 hb2_x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate follows x1 while open
xbh3_x1 x1 th3 hb3_x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate follows x1 while open
xbs1_x1 x1 th1 sb1_x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate follows x1 while open
xbs2_x1 x1 th2 sb2_x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate follows x1 while open
xbs3_x1 x1 th3 sb3_x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate follows x1 while open
xbk_x1 x1 nb2 com_x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ com follows x1 while open

* bank on x2
xch1_x2 x2 hb1_x2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 $ upper bands' step
xsh1_x2 hb1_x2 th1 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ about 10 ps with its capacitor
xch2_x2 x2 hb2_x2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ upper bands' step
xsh2_x2 hb2_x2 th2 vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ about 10 ps with its capacitor
xch3_x2 x2 hb3_x2 sky130_fd_pr__cap_mim_m3_1 w=1.63 l=1.63 $ upper bands' step
xsh3_x2 hb3_x2 th3 vss vss sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8 $ about 10 ps with its capacitor
xcs1_x2 x2 sb1_x2 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ lower bands' step, with xch1_x2
xss1_x2 sb1_x2 th1 com_x2 vss sky130_fd_pr__nfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ about 10 ps with its capacitor
xcs2_x2 x2 sb2_x2 sky130_fd_pr__cap_mim_m3_1 w=2.61 l=2.61 $ lower bands' step, with xch2_x2
xss2_x2 sb2_x2 th2 com_x2 vss sky130_fd_pr__nfet_01v8 w=1.49 l=0.15 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ about 10 ps with its capacitor
xcs3_x2 x2 sb3_x2 sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27 $ lower bands' step, with xch3_x2
xss3_x2 sb3_x2 th3 com_x2 vss sky130_fd_pr__nfet_01v8 w=1.14 l=0.15 ad=0.3306 as=0.3306 pd=2.86 ps=2.86 $ about 10 ps with its capacitor
xck_x2 x2 com_x2 sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 $ base of the lower bands
xsk_x2 com_x2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=2.68 l=0.15 ad=0.7772 as=0.7772 pd=5.94 ps=5.94 $ small drain, since com floats in the upper bands
xbh1_x2 x2 th1 hb1_x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate follows x2 while open
xbh2_x2 x2 th2 hb2_x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate follows x2 while open
xbh3_x2 x2 th3 hb3_x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate follows x2 while open
xbs1_x2 x2 th1 sb1_x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate follows x2 while open
xbs2_x2 x2 th2 sb2_x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate follows x2 while open
xbs3_x2 x2 th3 sb3_x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate follows x2 while open
xbk_x2 x2 nb2 com_x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ com follows x2 while open

* output buffer
xpo1 o1 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on x3
xno1 o1 x3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on x3
xpo2 vco o1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives divider and clock buffer
xno2 vco o1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives divider and clock buffer

.ends sacpll_vco
