* Batrel bias reference

.subckt bias vdd vss pd nbias pbias ready vcm th_p th_n

* Invert power-down
xpd_inv_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_inv_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short pfets leak 27 nA/um at ff 70 C

* Beta multiplier core
xcore_n1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit diode, 10 uA
xcore_n2_0 pcore ncore nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; K = 4 of four units
xcore_n2_1 pcore ncore nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; K = 4 of four units
xcore_n2_2 pcore ncore nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; K = 4 of four units
xcore_n2_3 pcore ncore nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; K = 4 of four units
xcore_r nr vss vss sky130_fd_pr__res_high_po w=0.35 l=8.2 ; sets gm of the unit to about 1/R
xcore_p2 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit diode, 10 uA
xcore_p1 ncore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit mirror

* Buffer the outputs so their load stays out of the loop
xout_n_feed nbias pcore vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit copy
xout_n_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit diode
xout_p_feed_0 pbias ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two unit copies to slew the heavier pbias load
xout_p_feed_1 pbias ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_p_diode_0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; two unit diodes
xout_p_diode_1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Clamp core and outputs in power-down
xclamp_ncore ncore pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_pcore pcore pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_nbias nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_pbias pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start the loop while the sense copy is idle
xstart_pull sense pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 2 uA, off in power-down
xstart_reset sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_sense sense ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; trips near a fifth of nominal
xstart_inject pcore sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls pcore down while sense is high

* Compare a half-unit copy with the resistor reference
xready_copy cmp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half unit, 5 uA
xready_r cmp vss vss sky130_fd_pr__res_high_po w=0.35 l=190 ; 190 kOhm, trips near 4 uA
xready_inv_n okb cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; threshold near 0.85 V
xready_inv_p okb cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_nor_pa nor_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_nor_pb ready okb nor_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_nor_na ready pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xready_nor_nb ready okb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Switch the ladder top
xladder_switch ladder_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; about 75 Ohm, long for low leakage

* Divide by 32 with identical units
xladder_1 ladder_top tap1 vss sky130_fd_pr__res_high_po w=1.41 l=2.71 ; 1 kOhm unit less the switch
xladder_2 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=3.05 ; 1 kOhm unit
xladder_3 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_4 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_5 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_6 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_7 tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_8 tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_9 tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_10 tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_11 tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_12 tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_13 tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_14 tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_15 tap14 th_p vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_16 th_p vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_17 vcm th_n vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_18 th_n tap18 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_19 tap18 tap19 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_20 tap19 tap20 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_21 tap20 tap21 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_22 tap21 tap22 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_23 tap22 tap23 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_24 tap23 tap24 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_25 tap24 tap25 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_26 tap25 tap26 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_27 tap26 tap27 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_28 tap27 tap28 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_29 tap28 tap29 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_30 tap29 tap30 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_31 tap30 tap31 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xladder_32 tap31 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.05

* Estimated wire loads
cwire_ncore ncore vss 5f
cwire_pcore pcore vss 5f
cwire_cmp cmp vss 10f

* Decouple the taps
* The bottom plates sit on vss, so their parasitic needs no capacitor of its own.
xdecap_vcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF
xdecap_thp th_p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF
xdecap_thn th_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF

.ends bias
