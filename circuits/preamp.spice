* Batrel input amplifier
.subckt preamp vdd vss rf_p rf_n out_p out_n nbias pbias

* input bias, a pair device at its own current density over 0.3 V
mbp vbi pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 10 uA unit
mbd vbi vbi vbs vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/15 of one pair side
xrbs vbs vss vss sky130_fd_pr__res_high_po w=0.35 l=32 ; 30 kOhm, tail headroom
xcbi vbi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, quiet bias

* high-pass at 5 MHz with the 500 Ohm source
xcc_p rf_p g_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF coupling
xcc_n rf_n g_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
crf_p rf_p vss 200f ; coupling bottom plate, about 10%
crf_n rf_n vss 200f
xrb_p g_p vbi vss sky130_fd_pr__res_high_po w=0.35 l=12 ; 14 kOhm, corner near 5 MHz
xrb_n g_n vbi vss sky130_fd_pr__res_high_po w=0.35 l=12

* input pair, gm/Id about 7 for linear range
mi1 out_n g_p tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
mi2 out_p g_n tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* tail, 30 units of 10 uA
mt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* poly loads, gain a resistor ratio against the bias resistor
xrl_p vdd out_p vss sky130_fd_pr__res_high_po w=0.35 l=3 ; 3.5 kOhm, 12 dB with the pair gm
xrl_n vdd out_n vss sky130_fd_pr__res_high_po w=0.35 l=3

* load pole near 30 MHz
xcl out_p out_n sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 ; 365 fF differential, with the drawn array's 200 fF of preamp wiring a side
cwo_p out_p vss 30f ; wire to the array
cwo_n out_n vss 30f
.ends preamp
