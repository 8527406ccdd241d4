* Batrel clock generator
.subckt clockgen vdd vss clk16 pd nbias pbias ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk

* enable from power-down
mgen_n enable pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mgen_p enable pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* gate whole clock pulses only
xgate clk16 enable vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
mgi_n gclkb gclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mgi_p gclkb gclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ph1 side: nor on the final ph2, early tap for bottom-plate sampling
mn1a n1 gclkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mn1b n1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mp1a n1p gclkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
mp1b n1 ph2 n1p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
ma1n a1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ma1p a1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
mee_n ph1e a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mee_p ph1e a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long channels set the ph1e lead and the gaps, 1 ns or more at ff
ma2n a2 ph1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
ma2p a2 ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
ma3n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
ma3p a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
ma4n a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ma4p a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
mo1n ph1 a4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mo1p ph1 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
mb1n ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mb1p ph1b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ph2 side, the same chain length so both gaps match
mn2a n2 gclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mn2b n2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mp2a n2p gclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
mp2b n2 ph1 n2p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
mc1n c1 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mc1p c1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
mc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mc2p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
mc3n c3 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
mc3p c3 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
mc4n c4 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
mc4p c4 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
mc5n c5 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mc5p c5 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
mo2n ph2 c5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mo2p ph2 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
mb2n ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mb2p ph2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay gclk for the logic clock
* Six long-channel inverters set lclk's fall 4 ns or more after the strobe at every corner, so that
* the selects the logic moves on that edge never switch during a decision. The bias-starved delay
* that stood here moved 2.8 to 1 between ss and ff and let lclk fall on the strobe at tt and ff.
* nbias and pbias stay on the port list but no longer bias anything here.
mq1n q1 gclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
mq1p q1 gclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.7 ad=0.244 as=0.244 pd=2.26 ps=2.26
mq2n q2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
mq2p q2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.7 ad=0.244 as=0.244 pd=2.26 ps=2.26
mq3n q3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
mq3p q3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.7 ad=0.244 as=0.244 pd=2.26 ps=2.26
mq4n q4 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
mq4p q4 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.7 ad=0.244 as=0.244 pd=2.26 ps=2.26
mq5n q5 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
mq5p q5 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.7 ad=0.244 as=0.244 pd=2.26 ps=2.26
mq6n clkd q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
mq6p clkd q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.7 ad=0.244 as=0.244 pd=2.26 ps=2.26

* logic clock
ml1n l1 clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ml1p l1 clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ml2n lclk l1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ml2p lclk l1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* comparator timing from the ph2 edge
* A bias-starved quarter-period delay put the strobe 7.6 ns into ph2 at ff but 19 ns at ss, which
* left the chopper 9 ns to move the pair onto Cf. Five long-channel inverters vary only 1.4 to 1
* between ss and ff instead.
msd1n sd1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
msd1p sd1 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
msd2n sd2 sd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
msd2p sd2 sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
msd3n sd3 sd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
msd3p sd3 sd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
msd4n sd4 sd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
msd4p sd4 sd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
msd5n sdly sd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
msd5p sdly sd4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
ml3n l3 sdly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
ml3p l3 sdly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
ml4n late l3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
ml4p late l3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26

* comparator sampling in the first part of ph2
msa1 sa ph2 sa1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
msa2 sa1 sdly vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
msa3 sa ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
msa4 sa sdly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
msbn samp2 sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
msbp samp2 sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strobe from just after the input switches open to the end of ph2
mst1 strobe ph2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mst2 strobe late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mst3 st1 ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
mst4 strobe late st1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase wiring across the array
cw1 ph1 vss 40f
cw2 ph2 vss 40f
cw3 ph1e vss 40f
cw4 strobe vss 15f
.ends clockgen
