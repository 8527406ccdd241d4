* Batrel array unit
.subckt sc_unit vdd vss pre_p pre_n bus_p bus_n vcm w r ph1 ph1e ph2

* sample gate, active low
mg1a g1a w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mg1b sampb ph1 g1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mg1c sampb w vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mg1d sampb ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mg1e samp sampb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one nfet gate, edge timing uncritical
mg1f samp sampb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* plate-B clamp gate, opens first on ph1e
mg2a g2a w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mg2b clampb ph1e g2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mg2c clampb w vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mg2d clampb ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; sets the sampling edge, drives the clamp pfets
mg2e clamp clampb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 0.2 ns fall into the clamp nfets
mg2f clamp clampb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* transfer gate, both polarities
mg3a g3a r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mg3b sharb ph2 g3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mg3c sharb r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mg3d sharb ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mg3e share sharb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mg3f share sharb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* plate A sampling, a gate pair since the preamp swings 0.8 to 1.5 V
msa_p a_p sampb pre_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries the high side
msa_n a_n sampb pre_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mna_p a_p samp pre_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries the low side, where the pfet's body effect starves it
mna_n a_n samp pre_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* plate A short for the transfer
msh a_p sharb a_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; plates A sit near 1.2 V, so a pfet alone

* plate B clamp to vcm, a gate pair with a low-threshold nfet
* The clamp's resistance times Cs delays the sampling instant. A lone 0.5 um nfet at mid-rail let
* plate B follow the preamp by 100 mV and made that delay depend on vcm and the slope, so equal
* samples 16 periods apart did not cancel. The clamp's own charge is equal on both plates, and its
* gate sits at 0 V while the unit holds, so the low threshold costs no leakage.
mcl_p b_p clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; plate B within 3 mV of vcm at tt, 10 mV at ss
mcl_n b_n clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mclp_p b_p clampb vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; helps where vcm sits high at 1.9 V
mclp_n b_n clampb vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* plate B to bus P
* Low threshold because a standard nfet at 0.5 um nearly turns off when its side of bus P
* rises 0.1 V above vcm, and a wider one adds bus P capacitance in all 20 units. Its gate sits
* at 0 V while bus P moves, 0.8 V below both ends, so holding leakage is negligible.
mtr_p b_p share bus_p vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; shares within 12 ns, 0.5 fF on bus P
mtr_n b_n share bus_n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The nfet measured 690 kOhm with both ends 125 mV above vcm at ss and 0 C, so the rising side of
* bus P crept for 20 ns. A minimum low-threshold pfet beside it gives 35 kOhm there.
mtrp_p b_p sharb bus_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.3 fF more on bus P
mtrp_n b_n sharb bus_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sampling capacitors, 50 fF, plate B on the top plate
xcs_p b_p a_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_n b_n a_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends sc_unit
