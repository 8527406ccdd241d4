* StrongARM comparator with trim
.subckt cmp vdd vss in_p in_n vcm samp rst strobe t0 t1 t2 t3 t4 q qb dp dn

* Sample the inputs onto the gates
xsample_p in_p samp g_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; smallest switch, low injection
xsample_n in_n samp g_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset the gates to vcm
xreset_p vcm rst g_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; lvt, vcm at 1.7 V supply
xreset_n vcm rst g_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold the sampled gates up at the strobe
* The tail falls from about 0.45 V to ground as the strobe rises, and through
* the pair's gate-source capacitance it pulled the floating gates down by 0.3 V,
* so the pair sat near threshold and took over 10 ns to decide. A small
* capacitor from the strobe pushes the gates back up by about the same charge.
xboost_p g_p strobe sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 2 fF, matches the tail step through Cgs
xboost_n g_n strobe sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* Compare on the input pair
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; decides in 1 ns
xinput_p stage_p g_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 um2, offset sigma a few mV
xinput_n stage_n g_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Regenerate in the cross-coupled latch
xlatch_np latch_p latch_n stage_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_nn latch_n latch_p stage_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Precharge every internal node
xpre_lp latch_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_ln latch_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_sp stage_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_sn stage_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Invert the trim bits
xinv0_n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv0_p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1_n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1_p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2_n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2_p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv3_n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv3_p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv4_n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv4_p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Trim capacitors on the latch nodes
* Each is an NMOS gate on a latch node, a full capacitor while its channel sits
* at ground and nearly none while it sits at vdd. Every bit swaps a wide and a
* 0.42 um device between the two sides, so the node capacitance does not
* depend on the code and the step is set by the width difference alone (0.14 um
* a unit, since a whole 0.42 um device moves the flip point by about 2 mV).
* A set bit loads the n side, so a higher code lowers the flip point, the
* direction that the logic's search (a trial bit cleared on q high) needs.
* On the stage nodes the same capacitors also sped their side's latch node
* through charge sharing, and the slicer's auto-zero went the wrong way.
xtrim0_na t0b latch_n t0b vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.162 as=0.162 pd=1.7 ps=1.7 ; 0.14 um over the 0.42 um partner
xtrim0_nb t0 latch_n t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim0_pa t0 latch_p t0 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.162 as=0.162 pd=1.7 ps=1.7
xtrim0_pb t0b latch_p t0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim1_na t1b latch_n t1b vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim1_nb t1 latch_n t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim1_pa t1 latch_p t1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim1_pb t1b latch_p t1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim2_na t2b latch_n t2b vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54
xtrim2_nb t2 latch_n t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim2_pa t2 latch_p t2 vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54
xtrim2_pb t2b latch_p t2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim3_na t3b latch_n t3b vss sky130_fd_pr__nfet_01v8 w=1.54 l=0.15 ad=0.447 as=0.447 pd=3.66 ps=3.66
xtrim3_nb t3 latch_n t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim3_pa t3 latch_p t3 vss sky130_fd_pr__nfet_01v8 w=1.54 l=0.15 ad=0.447 as=0.447 pd=3.66 ps=3.66
xtrim3_pb t3b latch_p t3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim4_na t4b latch_n t4b vss sky130_fd_pr__nfet_01v8 w=2.66 l=0.15 ad=0.771 as=0.771 pd=5.9 ps=5.9
xtrim4_nb t4 latch_n t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim4_pa t4 latch_p t4 vss sky130_fd_pr__nfet_01v8 w=2.66 l=0.15 ad=0.771 as=0.771 pd=5.9 ps=5.9
xtrim4_pb t4b latch_p t4b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Buffer the latch nodes
* The latch nodes see only these matched inverters. Any other gate on them
* loads them by the last decision (a NAND latch, or a pulse gate whose inner
* node floats), which gave up to 10 mV of hysteresis in the slicer.
xbuf_pn set_p latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf_pp set_p latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf_nn set_n latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf_np set_n latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xback_pn back_p set_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xback_pp back_p set_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xback_nn back_n set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xback_np back_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Hold the decision in a NOR latch
xsr_qn1 q set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr_qn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr_qp1 sr_q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.84 ps=2.84
xsr_qp2 q qb sr_q vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.84 ps=2.84
xsr_qbn1 qb set_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr_qbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr_qbp1 sr_qb set_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.84 ps=2.84
xsr_qbp2 qb q sr_qb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.84 ps=2.84

* Drive the decision pulses
* dp needs set_p high and set_n low, and dn the reverse, so the two can never
* be high together even while the latch hangs.
xdp_p1 dp_mid back_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.5 ns rise into 30 fF
xdp_p2 dp set_n dp_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdp_n1 dp back_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp_n2 dp set_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_p1 dn_mid back_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn_p2 dn set_p dn_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn_n1 dn back_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_n2 dn set_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cmp
