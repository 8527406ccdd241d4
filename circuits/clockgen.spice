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

* quarter-period delay, current-starved so it follows the bias
* 10 uA into 80 fF gives about 7 ns a stage
md1s d1p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
md1p s1 gclk d1p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
md1n s1 gclk d1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
md1c d1n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
ms1n s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ms1p s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
md2s d2p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
md2p s2 s1b d2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
md2n s2 s1b d2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
md2c d2n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
ms2n clkd s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ms2p clkd s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* logic clock and a later copy for the strobe
ml1n l1 clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ml1p l1 clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ml2n lclk l1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ml2p lclk l1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
ml3n l3 lclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
ml3p l3 lclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
ml4n late l3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
ml4p late l3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26

* comparator sampling in the first half of ph2
msa1 sa ph2 sa1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
msa2 sa1 clkd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
msa3 sa ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
msa4 sa clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
msbn samp2 sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
msbp samp2 sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strobe in the second half of ph2, after the input switches open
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
