* Batrel integrator

.subckt integrator vdd vss in_p in_n out_p out_n vcm nbias pbias irst irstb ph1 ph1b ph2 ph2b

* Cascode gate biases
xbn1 vbp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA unit
xbp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; folding node about 0.3 V below vdd
xbp2 vbn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 10 uA unit
xbn2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink drain about 0.2 V

* Tail
xtail0 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA units
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair
xinp0 fold_n in_p tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; gm/Id about 19, offset
xinp1 fold_n in_p tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp2 fold_n in_p tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp3 fold_n in_p tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn0 fold_p in_n tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn1 fold_p in_n tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn2 fold_p in_n tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn3 fold_p in_n tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Folding sources
xtopp0 fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; long for offset, W/L of the unit
xtopp1 fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtopp2 fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtopp3 fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtopp4 fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtopp5 fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtopn0 fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtopn1 fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtopn2 fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtopn3 fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtopn4 fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtopn5 fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Cascodes
xpcp out_p vbp fold_p vdd sky130_fd_pr__pfet_01v8 w=40 l=0.45 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; folding pole and gain
xpcn out_n vbp fold_n vdd sky130_fd_pr__pfet_01v8 w=40 l=0.45 ad=11.6 as=11.6 pd=80.58 ps=80.58
xncp out_p vbn sink_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.45 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; Vdsat 80 mV for the low swing
xncn out_n vbn sink_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.45 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Sinks under common-mode control
xsinkp0 sink_p cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for offset
xsinkp1 sink_p cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkp2 sink_p cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkp3 sink_p cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkn0 sink_n cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkn1 sink_n cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkn2 sink_n cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkn3 sink_n cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Replica half at half scale for the CMFB reference
* The reference for the sinks comes from a copy of one side, tail and input devices included, so that
* the output common mode does not move with channel-length modulation of the mirrors.
xrtop0 rfold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrtop1 rfold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrtop2 rfold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrin0 rfold vcm rtail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; holds the tail share at the main tail voltage
xrin1 rfold vcm rtail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrtail rtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail share of one side
xrpc rout vbp rfold vdd sky130_fd_pr__pfet_01v8 w=20 l=0.45 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrnc rout vbn rsink vss sky130_fd_pr__nfet_01v8 w=8 l=0.45 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsink0 rsink rout vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsink1 rsink rout vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Integrating capacitors, bottom plates on the outputs
xcfp in_p out_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF
xcfn in_n out_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
cbfp out_n vss 40f
cbfn out_p vss 40f

* Reset switches
xrsnp in_p irst out_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low Vt for mid-rail at 1.7 V
xrspp in_p irstb out_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsnn in_n irst out_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrspn in_n irstb out_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Switched-capacitor common-mode feedback
xccp cmc out_p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 ; 60 fF
xccn cmc out_n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
cbcp out_p vss 6f
cbcn out_n vss 6f
xcsp sb_p sa_p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 ; equal to the sensing caps
cbsp sa_p vss 6f
xs1anp sa_p ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 60 fF settles in a few ns
xs1app sa_p ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1bnp sb_p ph1 rout vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as the ph2 switch so that their charges cancel
xs2anp sa_p ph2 out_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2app sa_p ph2b out_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2bnp sb_p ph2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsn sb_n sa_n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
cbsn sa_n vss 6f
xs1ann sa_n ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1apn sa_n ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1bnn sb_n ph1 rout vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2ann sa_n ph2 out_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2apn sa_n ph2b out_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2bnn sb_n ph2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
cwip in_p vss 5f
cwin in_n vss 5f

.ends integrator
