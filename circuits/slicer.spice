* Batrel slicer
.include cmp.spice
.subckt slicer vdd vss int_p int_n th_p th_n vcm ph1 ph1e ph2 strobe trk slc az t0 t1 t2 t3 t4 q qb

* track the integrator in the tracking period's ph1
xmk1 k1 trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk2 trackb ph1 k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk3 trackb trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk4 trackb ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk5 track trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk6 track trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* move to the threshold taps in the compare period's ph2, for the whole of an auto-zero period, and between compares
* The bottom plates stay on the taps while the top plates are reset between compares, so that the
* next track steps them only by the integrator's distance from the threshold. Left floating, they
* kept the last decision's charge, and at ss the step it gave at the next track did not decay
* through the comparator's reset path within ph1e.
* comp = (slc and ph2) or az or not (slc or trk or az)
xmc1 c1 slc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc2 compb ph2 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc7 compb az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc9 compb busy_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc3 c3 slc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmc4 c3 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmc8 c8 az c3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmc10 compb busy_b c8 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; long, off and leaking in power-down
xmc5 comp compb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc6 comp compb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* top plates held at vcm except from the ph1e fall through the compare
* An auto-zero period runs exactly like a compare with the bottom plates left on the taps, so that
* the trim sees the same floating top plates and the same kick from the strobe as a decision.
* rst = not (slc or trk or az) or ((trk or az) and ph1e)
xmr1 r1 trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr19 r1 az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr2 early_b ph1e r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr3 r3 trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmr20 early_b az r3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmr4 early_b ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr5 busy_b slc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr6 busy_b trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr11 busy_b az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr7 r7 slc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmr8 r8 trk r7 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmr12 busy_b az r8 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmr9 busy busy_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr10 busy busy_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmr13 rst early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr14 rst busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr16 rst early_b r16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr17 r16 busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr21 early early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr22 early early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, off and leaking in power-down

* strobe only when slicing or auto-zeroing
xms1 strobeb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms2 strobeb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xms3 idle slc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms4 idle az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms5 s5 slc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xms6 idle az s5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xms7 fire idle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xms8 fire strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xms9 s9 idle vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xms10 fire strobeb s9 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* bottom plates: integrator while tracking, threshold taps while comparing
xmbt1 int_p track bot_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low Vt, standard ones near 100 kOhm at mid-rail at ss
xmbt2 int_p trackb bot_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbt3 int_n track bot_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbt4 int_n trackb bot_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc1 th_p comp bot_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbc2 th_p compb bot_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc3 th_n comp bot_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbc4 th_n compb bot_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling capacitors, crossed at the top so q = 1 means int above the threshold
xcs_p top_n bot_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF, kT/C 0.3 mV
xcs_n top_p bot_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cbp_p bot_p vss 10f ; bottom-plate parasitic
cbp_n bot_n vss 10f

* reset the top plates straight to vcm while tracking and auto-zeroing
* The comparator's own reset reaches them only through its always-on sample switch, two low-Vt nfets
* in series that sit near cut-off at ss and 1.7 V. That path alone left 3 mV on the top plates at the
* ph1e fall after a track 20 mV from the threshold.
xmtr1 top_p early vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtr2 top_p early_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtr3 top_n early vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtr4 top_n early_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

xcomp vdd vss top_p top_n vcm vdd rst fire t0 t1 t2 t3 t4 q qb dp_unused dn_unused cmp
cdp dp_unused vss 2f
cdn dn_unused vss 2f
.ends slicer
