integrator common-mode settling from enable

vsup vdd 0 {vdd}

* Bias references, current steps on at 10 ns
iref_n vdd nbias pulse(0 10u 10n 1n 1n 1 2)
xrefn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref_p pbias 0 pulse(0 10u 10n 1n 1n 1 2)
xrefp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Common-mode reference, 20 kOhm Thevenin
rcm1 vdd vcm 40k
rcm2 vcm 0 40k
ccm vcm 0 2p

* Clock phases at 16 MHz and reset, 50 Ohm and 1 ns edges
vph1 ph1s 0 pulse(0 {vdd} 1n 1n 1n 28n 62.5n)
vph1b ph1bs 0 pulse({vdd} 0 1n 1n 1n 28n 62.5n)
vph2 ph2s 0 pulse(0 {vdd} 32.25n 1n 1n 28n 62.5n)
vph2b ph2bs 0 pulse({vdd} 0 32.25n 1n 1n 28n 62.5n)
vrst irsts 0 pulse({vdd} 0 200n 1n 1n 10u 20u)
vrstb irstbs 0 pulse(0 {vdd} 200n 1n 1n 10u 20u)
rph1 ph1s ph1 50
rph1b ph1bs ph1b 50
rph2 ph2s ph2 50
rph2b ph2bs ph2b 50
rrst irsts irst 50
rrstb irstbs irstb 50

* Integrator with chopper, bus and slicer loads
xint vdd 0 in_p in_n out_p out_n vcm nbias pbias irst irstb ph1 ph1b ph2 ph2b integrator
csp in_p 0 100f
csn in_n 0 100f
cbusp in_p 0 60f
cbusn in_n 0 60f
clp out_p 0 125f
cln out_n 0 125f

.save v(out_p) v(out_n) v(vcm)
.control
tran 0.1n 2u
echo "transient done"
let cm_error = abs((v(out_p)+v(out_n))/2 - v(vcm))
meas tran cm_error_end find cm_error at=1.99u
meas tran t_settle when cm_error=0.01 cross=last
let settle_ns = (t_settle - 10n)*1e9
let cm_error_end_mv = cm_error_end*1e3
print settle_ns cm_error_end_mv

* input offset, read while the reset holds the OTA at unity gain
let output = v(out_p) - v(out_n)
meas tran offset avg output from=137.5n to=200n
let offset_mv = offset*1e3
print offset_mv
.endc
.end
