* sacpll charge pump, replica-matched current steering

.subckt sacpll_cp vdd vss up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias cp

* bias input and trim DAC
* Every DAC device is built of 8 um fingers and is at least 8 um wide in total. Narrower
* devices fall into other model bins, and the binary ratios no longer hold.
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=256 l=1 nf=32 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 32 units take the 10 uA, so a unit is 0.3125 uA
xleg0 leg0 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit
xleg1 leg1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 units
xleg2 leg2 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 units
xleg3 leg3 ibias vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 8 units
xleg4 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 16 units
xleg5 leg5 ibias vss vss sky130_fd_pr__nfet_01v8 w=256 l=1 nf=32 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 32 units
xleg6 leg6 ibias vss vss sky130_fd_pr__nfet_01v8 w=512 l=1 nf=64 ad=148.48 as=148.48 pd=1024.58 ps=1024.58 $ 64 units
xbit0 vbp trim0 leg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain-side switch, its drop only moves the leg's drain
xbit1 vbp trim1 leg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xbit2 vbp trim2 leg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xbit3 vbp trim3 leg3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xbit4 vbp trim4 leg4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xbit5 vbp trim5 leg5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider for the larger leg current
xbit6 vbp trim6 leg6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider for the larger leg current

* PMOS reference and its copies
xpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ Icp/4 from the DAC
xpfeed vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=4 nf=7 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ 7/16 Icp, the sink diode's Icp/2 less the amplifier's mean output
xptail vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ Icp/8 for both tails

* output current sources and their replica
* Source and sink have large gates (1280 and 320 um2) because code 16 runs them at the
* lowest overdrive, where matching is worst.
xpsrc pdrain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=4 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ Icp, wide enough to stay saturated at code 127 with cp at 1.2 V and a 1.71 V supply
xprep rep_pdrain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=4 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ equal to the source, a scaled replica matches worse
xnsnk ndrain vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ Icp, wide enough to stay saturated at code 127 with cp at 0.5 V
xnrep rep_ndrain vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ equal to the sink
xndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ half the sink, so the vbn pole stays above the replica loop's crossover

* steering switches
* Narrow switches keep the pump's charge a cycle linear near zero phase offset, where wider
* ones added to the excess gain there. The up switches stop at 6 um, because at 4.2 um code
* 127 with cp at 1.2 V read 2.3 % mismatch at the slow corner.
xupon cp upb pdrain vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low Vt for cp up to 1.2 V
xupidle idle up pdrain vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twin of the up switch
xdnon cp dn ndrain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop still small at code 127 with cp at 0.5 V
xdnidle idle dnb ndrain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of the down switch
xprepsw replica vss rep_pdrain vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copies the up switch's drop
xnrepsw replica vdd rep_ndrain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the down switch's drop

* tail bias
xtaildiode vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ Icp/8, the reference of the tails and the follower's sink
xamptail amp_tail vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ Icp/8
xbuftail buf_tail vtail vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ Icp/4, the follower's first stage only
xbufsink idle vtail vss vss sky130_fd_pr__nfet_01v8 w=480 l=1 nf=96 ad=139.2 as=139.2 pd=960.58 ps=960.58 $ 1.5 Icp, so the output stage can sink or source a whole branch

* replica amplifier
* The replica's midpoint is held at cp by trimming the sink diode's current. Its own drop
* and both switch drops then match the branch that is on, whatever cp is.
xampin amp_load replica amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ low Vt and wide, works down to cp 0.5 V
xampref amp_dummy cp_sense amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ twin of the input
xampload amp_load amp_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low Vt leaves room for the pair with cp at 1.2 V
xampout vbn amp_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ feeds the sink diode, trim range +-Icp/16
xampdummy amp_dummy amp_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gives the reference side the same drain voltage
xrepcap replica vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF dominant pole, sized for the fastest loop at code 127

* cp sense for the buffer and the amplifier's reference
* The follower's input lags, which gave cp a negative conductance at high frequency. This
* resistor keeps cp passive there and hides both gates from it. Neither input needs speed,
* because cp moves slowly.
xsenseres cp cp_sense vss sky130_fd_pr__res_high_po w=0.69 l=84 $ about 40 kOhm

* idle-node follower
* Two stages, so the branch current is carried by the output stage and not by the pair's
* tail. A one-stage follower with its tail at 1.5 Icp needed most of the tail on one side to
* carry a branch. It left idle 70 to 170 mV off cp, and near ground with up on at cp 0.5 V.
xbufin buf_out cp_sense buf_tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=58 as=58 pd=400.58 ps=400.58 $ wide for its Icp/8, so the tail still conducts at cp 0.5 V and -40 C
xbufout buf_load idle buf_tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=58 as=58 pd=400.58 ps=400.58 $ twin of the input
xbufload buf_load buf_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small, so the mirror pole sits well above the follower's bandwidth
xbufmirror buf_out buf_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of the load
xbufsrc idle buf_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 12 times the load for 12 times its current, so the pair balances with both branches idle
xbufcomp buf_out idle sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller, as 0.5 pF rang longer at code 16

* The follower is too slow to hold idle through a detector pulse. Without this capacitor idle
* moved with every pulse, and the pump gave more charge per picosecond near zero phase offset
* than over +-100 ps. The follower now only restores idle between reference edges.
xidlecap idle vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, more gave no further gain

* Wiring capacitance comes from the extracted layout (layout/sacpll_cp.py), so the
* schematic carries no wire estimates.

.ends sacpll_cp
