* Batrel chopper and dump pair
.subckt chopper vdd vss bus_p bus_n in_p in_n vcm dp dn integ

* straight when bus_p won
ms1 s1 dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ms2 straightb integ s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ms3 straightb dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ms4 straightb integ vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
ms5 straight straightb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ms6 straight straightb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* crossed when bus_n won
mc1 c1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mc2 crossb integ c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mc3 crossb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mc4 crossb integ vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mc5 cross crossb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
mc6 cross crossb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* dump on a guard sample, once either side has decided
md1 decidedb dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
md2 decidedb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
md3 d3 dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
md4 decidedb dn d3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
md5 dump decidedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
md6 dump integ vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
md7 d7 decidedb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
md8 dump integ d7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* switches, near vcm on both sides
* Low threshold because a standard 1 um nfet with both ends at vcm measured 80 kOhm at ss and 0 C,
* so bus P kept 40% of the pair at the end of ph2. Gates sit at 0 V while the chopper holds.
mw1 bus_p straight in_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 4.5 kOhm at ss, 0.7 ns on 150 fF
mw2 bus_n straight in_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
mw3 bus_p cross in_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
mw4 bus_n cross in_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
mw5 bus_p dump vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 9 kOhm at ss, empties bus P within a guard transfer
mw6 bus_n dump vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends chopper
