* sacpll bias: beta multiplier, vmid and the c1 hold buffer

.subckt sacpll_bias vdd vss pd hold_en c1 ibias_cp ibias_vco

* beta multiplier
xmp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt for headroom at 1.71 V, W/L of 2 as before at four times the area for flicker
xmp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as xmp1
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit, near weak inversion at 10 uA
xmn2 pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; four units
xrs nsrc vss vss sky130_fd_pr__res_high_po w=1 l=18.3 ; about 6.2 kOhm for 10 uA, 18.3 um gives back the 0.5 % that the longer pfets took

* gate line filter
* The outputs see pbias through a low-pass at 2.6 to 3.5 kHz, so the beta multiplier's noise
* reaches ibias only below it. The bypass shorts the resistor until the timer runs out,
* so the start-up does not wait on the filter, and pd or a dead core closes it again, so
* pgate follows pbias to vdd in power-down and a restart from a dead core goes through
* the bypass.
xrf1 pbias pr1 vss sky130_fd_pr__res_high_po w=0.35 l=1500 ; six units, about 9 MOhm in all
xrf2 pr1 pr2 vss sky130_fd_pr__res_high_po w=0.35 l=1500 ; same as xrf1
xrf3 pr2 pr3 vss sky130_fd_pr__res_high_po w=0.35 l=1500 ; same as xrf1
xrf4 pr3 pr4 vss sky130_fd_pr__res_high_po w=0.35 l=1500 ; same as xrf1
xrf5 pr4 pr5 vss sky130_fd_pr__res_high_po w=0.35 l=1500 ; same as xrf1
xrf6 pr5 pgate vss sky130_fd_pr__res_high_po w=0.35 l=1500 ; same as xrf1
xcf vdd pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; about 5 pF, inverted at every corner, more slows the start-up through the bypass
xmbn pbias byp pgate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, so opening moves ibias by under 0.1 %
xmbp pbias bypb pgate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls pgate down from vdd, where xmbn is weak

* bypass timer
* tmr charges from 0 V once pd is low and the core runs, and the bypass opens as tmr
* crosses the first inverter, 2.1 us (fast) to 5.1 us (slow) after power-up. The core
* has settled within 0.1 % by then, and only that residue is left to the filter.
* A supply that collapses with pd low leaves tmr charged, and the core would then restart
* through the 9 MOhm filter, so xmtc empties the timer while su is high, which happens
* only while the core is dead.
xmpt1 tm1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; three long devices in series, about 0.2 uA into xct
xmpt2 tm2 pd tm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as xmpt1
xmpt3 tmr pd tm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as xmpt1
xct tmr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF, linear so tmr does not jump through a depletion region
xmtr tmr pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xmtc tmr su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, empties 1 pF in tens of ns, su stays under 13 mV once started
xtin byp tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, little crossover current while tmr ramps
xtip byp tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, little crossover current while tmr ramps
xtbn bypb byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xtbp bypb byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum

* bias outputs
xmpc ibias_cp pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1:1 with xmp2, its own noise is most of what is left above 100 kHz
xmpv ibias_vco pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1:1 with xmp2, its own noise is most of what is left above 100 kHz

* start-up
* su sits high while nbias is dead, and xmsi then pulls pbias down until the loop carries current.
xmsp su pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, about 0.3 uA of pull-up
xmss su nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; outruns xmsp tenfold once nbias is up
xmsd su pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xmsi pbias su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, it only has to start the loop

* power-down
xipn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xipp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum
xmpd pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* vmid ladder, 0.47 vdd at about 4.5 uA
xrt vdd vmid vss sky130_fd_pr__res_high_po w=0.69 l=450 ; upper part, head and switch included in the ratio
xrb vmid vlo vss sky130_fd_pr__res_high_po w=0.69 l=398 ; lower part
xmlad vlo pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; under 1 kOhm against 400 kOhm
xcvm vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF against kickback from xmi2

* hold enable, forced off by pd
xnda hold_onb hold_en nd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; doubled for the stack
xndb nd pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; doubled for the stack
xnpa hold_onb hold_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum
xnpb hold_onb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum
xihn hold_on hold_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xihp hold_on hold_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum

* hold buffer bias
xmhp nbias hold_on nh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate line only, no current
xmhd nh hold_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xmbs vbp nh vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 ad=1.86 as=1.86 pd=13.38 ps=13.38 ; 7.5 uA, short like xmt
xmb3 pline pline vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.33 l=0.5 ad=0.97 as=0.97 pd=7.24 ps=7.24 ; one finger of xmop
xmb4 vbp vbp pline vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xmfp
xmb5 vbn pline vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.33 l=0.5 ad=0.97 as=0.97 pd=7.24 ps=7.24 ; 7.5 uA, copy of xmb3
xmb1 vbn vbn nmid vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of xmfn
xmb2 nmid nmid vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=0.5 ad=0.48 as=0.48 pd=3.92 ps=3.92 ; one finger of xmon

* hold buffer input stage
* xmi1 senses c1 on the filter side of xmsw, so the switch drops out of the hold error.
* With the buffer off, c1 and vmid still turn on xmi1 and xmi2 while xmgn holds gn low,
* which drew up to 78 uA through xml1 (fast, 125 C, c1 at 1.2 V), so xmis opens that path.
xmt tail nh vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.5 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; 30 uA, short so nbias dips little at turn-on
xmi1 mir c1 tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt for tail headroom, area for offset
xmi2 gi vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as xmi1
xmis gn hold_on gi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 35 mV at most across it while holding, in the high-impedance branch
xml1 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; wide so xml2 stays saturated at 125 C and 1.71 V, area for offset
xml2 gp mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; same as xml1

* class-AB control
xmfn gp vbn gn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 7.5 uA, half the stage current
xmfp gn vbp gp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 7.5 uA, half the stage current

* output stage
* Cc is taken from bout rather than c1, so pulling gp up at turn-off does not kick the filter.
xmop bout gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=12 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 12 fingers, about 70 uA idle, mA peaks
xmon bout gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 12 fingers, about 70 uA idle, mA peaks
xcc gp zc sky130_fd_pr__cap_mim_m3_1 w=56.5 l=56.5 ; 6.4 pF, 30 uA tail gives 4.7 V/us
xrz zc bout vss sky130_fd_pr__res_high_po w=1 l=12 ; about 4 kOhm, phase margin 67 deg or more

* hold switch
xmsw bout hold_on c1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low Vt, else it nearly turns off at vmid with ss at -40 C and 1.71 V

* off state
* bout is parked at vdd, which keeps xmsw reverse biased for c1 from 0.3 to 1.5 V.
xmgp gp hold_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xmgn gn hold_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xmvp vbp hold_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xmvn vbn hold_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xmpk bout hold_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

.ends sacpll_bias
